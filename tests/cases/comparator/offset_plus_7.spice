* ============================================================================
* offset_plus_7.spice  stand-in comparator tripping 7 mV above inn
* ============================================================================
.include tests/cases/comparator/standin.inc
.subckt comparator inp inn out vdd vss
Xmodel inp inn out vdd vss standin vos=7m
.ends comparator
