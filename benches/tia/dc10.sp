dc10 bench of the tia: least slope and headroom from 5 mA to 10 mA
* ============================================================================
* dc10.sp  stepped DC transfer, 5 mA to 10 mA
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
* 50 uA steps from 5 mA to 10 mA, with one more point on each side for the
* central differences.
let count = 103
let current = vector(count)
let k = 0
while k < count
  let current[k] = 4.95e-3 + 50e-6 * k
  let k = k + 1
end
.endc
.include benches/tia/dc_sweep.inc
.end
