* ============================================================================
* loop_held_low.spice  stand-in tia below 0 dB with a held-gates rise
* ============================================================================
* M1 stands for the input gates: its gm of about 0.2 mS into 100 ohm keeps
* the loop gain below 0 dB at every photocurrent. With its gate held, the
* photocurrent sees the fixture's 1.41 pF at in, Rs and L1 to out, and R1
* with Co and the fixture's 100 fF at out, which rise 2.00 dB above the
* 1 MHz value on the check's grid; M1's own capacitances add a little.
.subckt tia in out vdd vss
XM1 out in  vss vss sg13_lv_nmos w=1u l=1u ng=1
Rs  in  m   50
L1  m   out 50n
Co  out vss 1p
R1  vdd out 100
.ends tia
