dc bench whose deck sets no grid
* ============================================================================
* dc_no_grid.sp  the dc sweep with no current vector
* ============================================================================
Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia
Iph   in 0 DC 1u
.include benches/tia/dc_sweep.inc
.end
