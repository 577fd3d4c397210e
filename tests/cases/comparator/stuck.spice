* ============================================================================
* stuck.spice  stand-in comparator whose out never leaves 0.3 V
* ============================================================================
.include tests/cases/comparator/standin.inc
.subckt comparator inp inn out vdd vss
Xmodel inp inn out vdd vss standin low=0.3 high=0.3
.ends comparator
