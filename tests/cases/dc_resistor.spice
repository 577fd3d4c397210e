* ============================================================================
* dc_resistor.spice  stand-in tia, out 1 kohm below vdd
* ============================================================================
.subckt tia in out vdd vss
R0  vdd in  1k
R1  in  out 1
.ends tia
