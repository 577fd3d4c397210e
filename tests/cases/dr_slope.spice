* ============================================================================
* dr_slope.spice  stand-in tia limited by its slope at 3.0 mA
* ============================================================================
* As dr_headroom, but out rises 100 ohm a mA to 3 mA and 5 ohm above, so
* the central difference at 3.025 mA is 5 ohm and 3.0 mA is the last point
* that holds.
.subckt tia in out vdd vss
Vsense in    vss  0.5
Fcopy  x     vss  Vsense 1
R0     x     vss  100
C0     x     vss  15.915p
Bout   out   vss  V = 0.2 + pwl(v(x), 0, 0, 0.3, 0.3, 1.0, 0.335)
.ends tia
