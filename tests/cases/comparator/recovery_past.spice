* ============================================================================
* recovery_past.spice  stand-in comparator falling 2.51 ns after overdrive
* ============================================================================
.include tests/cases/comparator/standin.inc
.subckt comparator inp inn out vdd vss
Xmodel inp inn out vdd vss standin delay_a=2.51n delay_b=2.51n delay_fast=2.51n
.ends comparator
