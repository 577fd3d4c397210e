* ============================================================================
* dc_no_cell.spice  stand-in with no tia subcircuit
* ============================================================================
.subckt other in out vdd vss
R0  vdd out 200
.ends other
