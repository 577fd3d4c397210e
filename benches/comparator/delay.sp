delay bench of the comparator: delays at 10 mV and 500 mV overdrive
* ============================================================================
* delay.sp  pulses of 10 and 500 mV overdrive
* ============================================================================
.include benches/comparator/fixture.inc

Vdd    vdd 0 {vdd}
Xdut   inp inn out vdd 0 comparator

* inp is Vinp's level plus two pulses in series, both at zero during the
* sweeps: 30 mV from 5 ns, then 520 mV from 45 ns, each 20 ns long with
* 0.2 ns edges
Vinp   inp   small DC {vth}
Vsmall small large PULSE(0 30m 5n 0.2n 0.2n 20n 1)
Vlarge large 0     PULSE(0 520m 45n 0.2n 0.2n 20n 1)

.include benches/comparator/trip.inc

.control
let start = trip - 20m
alter Vinp dc = $&start

* The 10 ps step ceiling resolves a 0.3 ns delay to 10 ps or better.
tran 10p 70n 0 10p

* ----------------------------------------------------------------------------
* Crossings
* ----------------------------------------------------------------------------
* Each output crossing is looked for only between its own input crossing and
* the next one, so an output that moved early or never moves fails the measure.
* A failed measure leaves its name at -1, and the run stops there.
let in_up        = -1
let in_down      = -1
let in_up_large  = -1
let in_end_large = -1
let out_up       = -1
let out_down     = -1
let out_up_large = -1
meas tran in_up        when v(inp)=$&trip rise=1
meas tran in_down      when v(inp)=$&trip fall=1
meas tran in_up_large  when v(inp)=$&trip rise=2
meas tran in_end_large when v(inp)=$&trip fall=2
meas tran out_up       when v(out)=$&half rise=1 from=$&in_up       to=$&in_down
meas tran out_down     when v(out)=$&half fall=1 from=$&in_down     to=$&in_up_large
meas tran out_up_large when v(out)=$&half rise=1 from=$&in_up_large to=$&in_end_large
let missed = (in_up lt 0) or (in_down lt 0) or (in_up_large lt 0) or (in_end_large lt 0)
let missed = missed or (out_up lt 0) or (out_down lt 0) or (out_up_large lt 0)
if missed
  echo "Error: out does not cross vdd/2 between the crossings of inp"
  quit 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let tpd_ns        = (out_up - in_up) * 1e9
let tpf_ns        = (out_down - in_down) * 1e9
let tpd_500_ns    = (out_up_large - in_up_large) * 1e9
let dispersion_ns = tpd_ns - tpd_500_ns
echo "tpd_ns = $&tpd_ns"
echo "tpf_ns = $&tpf_ns"
echo "tpd_500_ns = $&tpd_500_ns"
echo "dispersion_ns = $&dispersion_ns"
.endc
.end
