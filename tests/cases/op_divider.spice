* ============================================================================
* op_divider.spice  stand-in tia of resistors alone
* ============================================================================
* 1.2 kohm and 4 kohm from vdd to vss draw 1.3 mA; out sits at 0.4 V and in
* at 0.3 V.
.subckt tia in out vdd vss
R1  vdd   out  800
R2  out   vss  400
R3  vdd   in   3k
R4  in    vss  1k
.ends tia
