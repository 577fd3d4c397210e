* ============================================================================
* offset_minus_70.spice  stand-in comparator tripping 70 mV below inn
* ============================================================================
* the size of offset that one input device at half its width gives
.include tests/cases/comparator/standin.inc
.subckt comparator inp inn out vdd vss
Xmodel inp inn out vdd vss standin vos=-70m
.ends comparator
