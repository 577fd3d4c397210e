* ============================================================================
* past_limits.spice  stand-in comparator just past every limit
* ============================================================================
* 3.05 mV offset, 1.51 ns delays, 1.01 ns dispersion, 80.5 fF, 0.505 mA,
* 101 mV low and 1099 mV high
.include tests/cases/comparator/standin.inc
.subckt comparator inp inn out vdd vss
Xmodel inp inn out vdd vss standin vos=3.05m delay_a=1.51n delay_b=1.51n delay_fast=0.5n cin=80.5f rsupply=2376.24 low=101m high=1.099
.ends comparator
