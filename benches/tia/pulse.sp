pulse bench of the tia: shape of the output during and after a light pulse
* ============================================================================
* pulse.sp  100 ns light pulse of amplitude amp, 0.2 ns edges
* ============================================================================
.param amp = 5m
.include benches/tia/fixture.inc

* KLU factors the extracted cell's matrix in about a third of the time of
* the default sparse solver, with the same time points and figures. ngspice
* runs no noise analysis with it, so the noise and dr benches keep the default.
.options klu

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia

* rises at 5 ns, falls at 105.2 ns, then 100 ns of recovery
Iph   in 0 PULSE(1u {amp} 5n 0.2n 0.2n 100n 1)

.control
tran 10p 205n 0 10p
let supply = v(vdd)
meas tran base      find v(out) at=4.9n
meas tran top       find v(out) at=105n
meas tran rise_low  min  v(out) from=5n     to=25n
meas tran rise_high max  v(out) from=5n     to=105n
meas tran ring_high max  v(out) from=85n    to=105n
meas tran ring_low  min  v(out) from=85n    to=105n
meas tran fall_high max  v(out) from=105.2n to=125n
meas tran fall_low  min  v(out) from=105.2n to=205n
let margin = supply / 2 - abs(v(out) - supply / 2)
let drift  = abs(v(out) - base)
meas tran rail_low  min  margin from=0      to=205n
meas tran late_max  max  drift  from=125n   to=205n

let step = top - base
let dip_pct       = 100 * (base - rise_low) / step
let overshoot_pct = 100 * (rise_high - top) / step
let lift_pct      = 100 * (fall_high - top) / step
let undershoot_pct = 100 * (base - fall_low) / step
let ring_pct      = 100 * (ring_high - ring_low) / step
let recovery_pct  = 100 * late_max / step
let rail_mv       = 1000 * rail_low
let step_mv = 1000 * step
echo "step_mv = $&step_mv"
echo "dip_pct = $&dip_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "lift_pct = $&lift_pct"
echo "undershoot_pct = $&undershoot_pct"
echo "ring_pct = $&ring_pct"
echo "recovery_pct = $&recovery_pct"
echo "rail_mv = $&rail_mv"
.endc
.end
