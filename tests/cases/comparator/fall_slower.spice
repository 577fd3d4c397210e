* ============================================================================
* fall_slower.spice  stand-in comparator, falling delay above rising
* ============================================================================
* rises after 0.7 ns and falls after 1.3 ns at 10 mV; rises after 1.0 ns at 500 mV
.include tests/cases/comparator/standin.inc
.subckt comparator inp inn out vdd vss
Xmodel inp inn out vdd vss standin delay_a=0.7n delay_b=1.3n join=0 delay_fast=1.0n
.ends comparator
