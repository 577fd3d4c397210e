* ============================================================================
* too_slow.spice  stand-in comparator slower than the 20 ns pulse
* ============================================================================
.include tests/cases/comparator/standin.inc
.subckt comparator inp inn out vdd vss
Xmodel inp inn out vdd vss standin delay_a=25n delay_b=25n delay_fast=25n
.ends comparator
