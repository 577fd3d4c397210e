* ============================================================================
* pulse_low.spice  stand-in tia with a second-order response
* ============================================================================
* The photocurrent, sensed through Vsense, drives 40 ohm behind a series L and
* C (zeta 0.5, 500 MHz); out copies the capacitor voltage and sits 0.1 V above vss.
.subckt tia in out vdd vss
Vsense in    vss  0.5
Fcopy  x     vss  Vsense 1
R0     x     vss  40
L0     x     y    12.73n
C0     y     vss  7.958p
Eout   out   out_b y   vss 1
Vbase  out_b vss  0.1
.ends tia
