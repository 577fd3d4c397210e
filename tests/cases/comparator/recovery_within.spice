* ============================================================================
* recovery_within.spice  stand-in comparator falling 2.49 ns after overdrive
* ============================================================================
.include tests/cases/comparator/standin.inc
.subckt comparator inp inn out vdd vss
Xmodel inp inn out vdd vss standin delay_a=2.49n delay_b=2.49n delay_fast=2.49n
.ends comparator
