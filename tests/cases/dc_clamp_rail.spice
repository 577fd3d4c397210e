* ============================================================================
* dc_clamp_rail.spice  stand-in tia, slope least at the first point
* ============================================================================
* out falls 200 ohm a mA from vdd until the diode from vdd clamps it, so the
* steepest (least) slope is at 1 uA and the shallowest near 5 mA.
.subckt tia in out vdd vss
R0  vdd out 200
D0  vdd out dtest
R1  out in  1m
.ends tia
.model dtest d is=1e-14 n=1
