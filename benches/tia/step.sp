step bench of the tia: settling after small and large steps
* ============================================================================
* step.sp  ringing 80 to 100 ns after a photocurrent step
* ============================================================================
.include benches/tia/fixture.inc

* KLU factors the extracted cell's matrix in about a third of the time of
* the default sparse solver, with the same time points and figures. ngspice
* runs no noise analysis with it, so the noise and dr benches keep the default.
.options klu

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia

* step at 1 ns with 0.2 ns edges, held to the end of the run
Iph   in 0 PULSE(1u 11u 1n 0.2n 0.2n 1 2)

* The step ceiling of 25 ps puts 20 points in each period of the loop's
* 2 GHz ringing; both figures read the same at every corner as with 10 ps,
* in about half the time.
.control
* ----------------------------------------------------------------------------
* 1 uA to 11 uA
* ----------------------------------------------------------------------------
tran 25p 101n 0 25p
meas tran base  find v(out) at=0.9n
meas tran final find v(out) at=101n
meas tran high  max  v(out) from=81n to=101n
meas tran low   min  v(out) from=81n to=101n
let ring_low_pct = 100 * (high - low) / abs(final - base)
echo "ring_low_pct = $&ring_low_pct"
destroy

* ----------------------------------------------------------------------------
* 1 uA to 5 mA
* ----------------------------------------------------------------------------
alter @Iph[pulse] = [ 1u 5m 1n 0.2n 0.2n 1 2 ]
tran 25p 101n 0 25p
meas tran base  find v(out) at=0.9n
meas tran final find v(out) at=101n
meas tran high  max  v(out) from=81n to=101n
meas tran low   min  v(out) from=81n to=101n
let ring_high_pct = 100 * (high - low) / abs(final - base)
echo "ring_high_pct = $&ring_high_pct"
.endc
.end
