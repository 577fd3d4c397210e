* ============================================================================
* no_cell.spice  netlist without a comparator subcircuit
* ============================================================================
.subckt other inp inn out vdd vss
Rsupply vdd vss 4.8k
.ends other
