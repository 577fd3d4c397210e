dc bench of the tia: least slope and headroom from 1 uA to 5 mA
* ============================================================================
* dc.sp  stepped DC transfer, 1 uA to 5 mA
* ============================================================================
.include benches/tia/fixture.inc

* KLU factors the extracted cell's matrix in about a third of the time of
* the default sparse solver, with the same figures. ngspice
* runs no noise analysis with it, so the noise and dr benches keep the default.
.options klu

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia
Iph   in 0 DC 1u

.control
* ----------------------------------------------------------------------------
* Grid
* ----------------------------------------------------------------------------
* 20 points a decade from 1 uA to 1 mA, then 25 uA steps to 5 mA. One more
* point on each side lets every grid point take a central difference.
let decade_points = 62
let linear_points = 161
let count = decade_points + linear_points
let current = vector(count)
let k = 0
while k < decade_points
  let current[k] = 1e-6 * 10 ^ ((k - 1) / 20)
  let k = k + 1
end
while k < count
  let current[k] = 1e-3 + 25e-6 * (k - decade_points + 1)
  let k = k + 1
end
.endc
.include benches/tia/dc_sweep.inc
.end
