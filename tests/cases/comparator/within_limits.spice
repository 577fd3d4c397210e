* ============================================================================
* within_limits.spice  stand-in comparator just within every limit
* ============================================================================
* -2.95 mV offset, 1.49 ns delays, 0.99 ns dispersion, 79.5 fF, 0.495 mA,
* 99 mV low and 1101 mV high
.include tests/cases/comparator/standin.inc
.subckt comparator inp inn out vdd vss
Xmodel inp inn out vdd vss standin vos=-2.95m delay_a=1.49n delay_b=1.49n delay_fast=0.5n cin=79.5f rsupply=2424.24 low=99m high=1.101
.ends comparator
