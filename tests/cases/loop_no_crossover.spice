* ============================================================================
* loop_no_crossover.spice  stand-in tia whose loop gain stays below 0 dB
* ============================================================================
* T(0) = 0.5 x 1 x 1 = 0.5, so |T| never reaches 1.
.subckt tia in out vdd vss
G1  b   0  in 0  0.5m
R1  b   0  1k
C1  b   0  15.9155p
G2  c   0  b  0  1m
R2  c   0  1k
G3  out 0  c  0  1m
R3  out 0  1k
Rf  out in 1k
.ends tia
