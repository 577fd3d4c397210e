* ============================================================================
* late_fall.spice  stand-in comparator that misses only the falling edge
* ============================================================================
* Rises 1 ns after each upward crossing, but after the 10 mV pulse stays high
* for 21 ns, past the start of the 500 mV pulse
.include tests/cases/comparator/standin.inc
.subckt comparator inp inn out vdd vss
Xmodel inp inn out vdd vss standin delay_a=1n delay_b=21n join=0 delay_fast=1n
.ends comparator
