* ============================================================================
* rise_slower.spice  stand-in comparator, rising delay above falling
* ============================================================================
* rises after 1.2 ns and falls after 0.8 ns at 10 mV; rises after 0.9 ns at 500 mV
.include tests/cases/comparator/standin.inc
.subckt comparator inp inn out vdd vss
Xmodel inp inn out vdd vss standin delay_a=1.2n delay_b=0.8n join=1 delay_fast=0.9n
.ends comparator
