dc bench on a grid of lone points, a geometric run and a linear run
* ============================================================================
* dc_mixed_grid.sp  the dc sweep on a grid of every kind of run
* ============================================================================
Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia
Iph   in 0 DC 1u

.control
* A lone point at 1 uA, 10 to 80 uA in a ratio of 2, 0.1 to 0.3 mA in
* 50 uA steps, then two lone points that close the grid
let current = vector(12)
let current[0]  = 1e-6
let current[1]  = 1e-5
let current[2]  = 2e-5
let current[3]  = 4e-5
let current[4]  = 8e-5
let current[5]  = 1.0e-4
let current[6]  = 1.5e-4
let current[7]  = 2.0e-4
let current[8]  = 2.5e-4
let current[9]  = 3.0e-4
let current[10] = 7e-4
let current[11] = 1e-3
.endc
.include benches/tia/dc_sweep.inc
.end
