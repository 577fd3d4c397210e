noise bench of the tia: input-referred noise to the -3 dB point
* ============================================================================
* noise.sp  input-referred noise current at 1 uA photocurrent
* ============================================================================
.include benches/tia/fixture.inc

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia
Iph   in 0 DC 1u AC 1

.include benches/tia/noise_run.inc
.end
