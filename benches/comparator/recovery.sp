recovery bench of the comparator: falling delay after long overdrive
* ============================================================================
* recovery.sp  100 ns pulse of 500 mV overdrive
* ============================================================================
.include benches/comparator/fixture.inc

Vdd   vdd 0 {vdd}
Xdut  inp inn out vdd 0 comparator

* inp is Vinp's level plus a pulse at zero during the sweeps: 520 mV from
* 5 ns for 100 ns with 0.2 ns edges, back to 20 mV below the trip point
Vinp  inp  over DC {vth}
Vover over 0    PULSE(0 520m 5n 0.2n 0.2n 100n 1)

.include benches/comparator/trip.inc

.control
let start = trip - 20m
alter Vinp dc = $&start

* The 10 ps step ceiling resolves a 0.3 ns delay to 10 ps or better.
tran 10p 120n 0 10p

* ----------------------------------------------------------------------------
* Crossings
* ----------------------------------------------------------------------------
* The output must be high at the end of the pulse and fall after inp does.
* A failed measure leaves its name at -1, and the run stops there.
let in_down   = -1
let out_level = -1
let out_down  = -1
meas tran in_down   when v(inp)=$&trip fall=1
meas tran out_level find v(out) at=$&in_down
meas tran out_down  when v(out)=$&half fall=1 from=$&in_down
if out_level < half
  echo "Error: out is below vdd/2 when inp falls through the trip point"
  quit 1
end
if out_down < 0
  echo "Error: out does not fall through vdd/2 after the pulse"
  quit 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let tpf_ns = (out_down - in_down) * 1e9
echo "tpf_ns = $&tpf_ns"
.endc
.end
