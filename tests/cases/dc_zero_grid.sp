dc bench on a grid whose linear run starts at 0 A
* ============================================================================
* dc_zero_grid.sp  the dc sweep on a linear run from 0 A
* ============================================================================
Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia
Iph   in 0 DC 1u

.control
* 0 to 0.4 mA in 0.1 mA steps, then a lone point that closes the grid
let current = vector(6)
let current[0] = 0
let current[1] = 1.0e-4
let current[2] = 2.0e-4
let current[3] = 3.0e-4
let current[4] = 4.0e-4
let current[5] = 1e-3
.endc
.include benches/tia/dc_sweep.inc
.end
