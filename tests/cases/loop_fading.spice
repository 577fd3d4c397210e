* ============================================================================
* loop_fading.spice  stand-in tia whose loop gain fades at 10 mA
* ============================================================================
* The photocurrent leaves in through Rb, and M1's drain current, sensed by
* Vsense, comes back to out and through G2 out of in. T(0) is about 4 from
* 1 uA to 1 mA and 1.8 at 5 mA, with poles near 10 MHz at out and 1.1 GHz
* at in; at 10 mA in sits below 0.2 V, M1 is off and T(0) is about -50 dB.
.subckt tia in out vdd vss
Rb      vdd in  100
XM1     d   in  vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Vsense  vdd d   0
F1      vss out Vsense 1
Rx      out vss 1k
Cx      out vss 16p
G2      in  vss out vss 10m
.ends tia
