* ============================================================================
* fixture.inc  stated load and threshold of the comparator
* ============================================================================
* converter input and its wiring at out
.param c_load_cmp = 20f
Cload out 0 {c_load_cmp}

* threshold from the receiver
Vinn  inn 0 {vth}
