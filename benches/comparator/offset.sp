offset bench of the comparator: trip point against the threshold
* ============================================================================
* offset.sp  trip point less vth, signed and as a magnitude
* ============================================================================
.include benches/comparator/fixture.inc

Vdd   vdd 0 {vdd}
Vinp  inp 0 DC {vth}
Xdut  inp inn out vdd 0 comparator

.include benches/comparator/trip.inc

.control
let vos_mv     = (trip - vth_v) * 1e3
let vos_abs_mv = abs(vos_mv)
let trip_v     = trip
echo "trip_v = $&trip_v"
echo "vos_mv = $&vos_mv"
echo "vos_abs_mv = $&vos_abs_mv"
.endc
.end
