* ============================================================================
* levels_rising.spice  stand-in comparator whose levels rise with inp
* ============================================================================
* low level 30 mV at inp = 0.3 V and 36 mV at 0.36 V; high level 1075 mV at
* 0.4 V and 1150 mV at 1.15 V
.include tests/cases/comparator/standin.inc
.subckt comparator inp inn out vdd vss
Xmodel inp inn out vdd vss standin low=30m low_tilt=0.1 high=1.15 high_tilt=0.1
.ends comparator
