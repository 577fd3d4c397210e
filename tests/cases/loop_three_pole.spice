* ============================================================================
* loop_three_pole.spice  stand-in tia whose loop has three equal poles
* ============================================================================
* T(0) = 0.5 x 1 x 5 = 2.5 with three poles at 10 MHz: R1 C1, R2 C2, and
* (R3 + Rf) Ca, since Ca at in loads the output through Rf.
.subckt tia in out vdd vss
G1  b   0  in 0  0.5m
R1  b   0  1k
C1  b   0  15.9155p
G2  c   0  b  0  1m
R2  c   0  1k
C2  c   0  15.9155p
G3  out 0  c  0  5m
R3  out 0  1k
Rf  out in 1k
Ca  in  0  7.95775p
.ends tia
