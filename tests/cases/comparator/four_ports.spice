* ============================================================================
* four_ports.spice  comparator subcircuit that lacks its vss port
* ============================================================================
.subckt comparator inp inn out vdd
Rsupply vdd out 4.8k
.ends comparator
