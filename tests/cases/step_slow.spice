* ============================================================================
* step_slow.spice  stand-in tia with a 20 ns first-order response
* ============================================================================
* 100 ohm with 200 pF. 80 to 100 ns after a step the output still moves by
* exp(-4) - exp(-5) = 1.158 % of the step, over 1 - exp(-5) of it reached.
.subckt tia in out vdd vss
Vsense in    vss  0.5
Fcopy  x     vss  Vsense 1
R0     x     vss  100
C0     x     vss  200p
Eout   out   out_b x vss 1
Vbase  out_b vss  0.3
.ends tia
