* ============================================================================
* pulse_wrong.spice  stand-in tia that first moves the wrong way
* ============================================================================
* A slow first-order path (40 ohm, 5 ns) minus a fast high-pass path (20 ohm,
* 0.1 ns, buffered). Behind a 0.2 ns edge the high-pass reaches 0.4323 of 0.1 V while
* the slow path has risen 4 mV, so out moves 19.6 % of the 0.2 V step the
* wrong way at each edge.
.subckt tia in out vdd vss
Vsense in    vss  0.5
Fslow  x     vss  Vsense 1
R0     x     vss  40
C0     x     vss  125p
Ffast  a     vss  Vsense 1
Ra     a     vss  20
Ebuf   b     vss  a vss 1
Cd     b     z    1p
Rd     z     vss  100
Eout   out   out_b x z 1
Vbase  out_b vss  0.5
.ends tia
