* ============================================================================
* dr_headroom.spice  stand-in tia limited by headroom at 9.45 mA
* ============================================================================
* 100 ohm with 15.92 pF gives a 100 MHz pole and input noise of 4kT/100 ohm.
* out = 0.2025 V + 100 ohm x Iph leaves 50 mV to vdd at 9.475 mA, so the last
* grid point that holds is 9.45 mA.
.subckt tia in out vdd vss
Vsense in    vss  0.5
Fcopy  x     vss  Vsense 1
R0     x     vss  100
C0     x     vss  15.915p
Bout   out   vss  V = 0.2025 + v(x)
.ends tia
