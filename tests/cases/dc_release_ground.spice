* ============================================================================
* dc_release_ground.spice  stand-in tia, slope least at the last point
* ============================================================================
* A diode to vss carries 2.5 mA at rest; the photocurrent takes it over, so the
* slope steepens to -200 ohm once the diode is off and out ends near 0.2 V.
.subckt tia in out vdd vss
R0  vdd out 200
D0  out vss dtest
R1  out in  1m
.ends tia
.model dtest d is=1e-14 n=1
