* ============================================================================
* inverted.spice  stand-in comparator whose out falls as inp rises
* ============================================================================
.include tests/cases/comparator/standin.inc
.subckt comparator inp inn out vdd vss
Xmodel inp inn out vdd vss standin low=1.2 high=0
.ends comparator
