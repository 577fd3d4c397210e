* ============================================================================
* loop_two_pole.spice  stand-in tia whose loop has two poles
* ============================================================================
* Three inverting transconductors in a ring; T(0) = 10 x 10 x 1 = 100 with
* poles at 1 MHz (R1 C1) and 50 MHz (R2 C2). Rf feeds a control input,
* which draws no current.
.subckt tia in out vdd vss
G1  b   0  in 0  1m
R1  b   0  10k
C1  b   0  15.9155p
G2  c   0  b  0  1m
R2  c   0  10k
C2  c   0  0.318310p
G3  out 0  c  0  1m
R3  out 0  1k
Rf  out in 1k
.ends tia
