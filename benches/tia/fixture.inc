* ============================================================================
* fixture.inc  stated loads of the tia at in and out
* ============================================================================
* photodiode, pad ESD devices and pad metal at in; bench elements only
.param c_pd   = 1.00p
.param c_esd  = 0.26p
.param c_pad  = 0.15p
Cpd   in  0 {c_pd}
Cesd  in  0 {c_esd}
Cpad  in  0 {c_pad}

* largest load at out: comparator input and its wiring
.param c_load = 100f
Cload out 0 {c_load}
