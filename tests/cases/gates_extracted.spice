* ============================================================================
* gates_extracted.spice  stand-in in the form of an extracted tia
* ============================================================================
* Two NMOS and one PMOS finger with their gates on pieces of in, a follower
* with its source on in, and a gate on a net whose name only starts with in.
.subckt tia in out vdd vss
X0 n1__a_1t1 in__label0xt3 vss__label3xt1 vss__label3xt1 sg13_lv_nmos w=10u l=0.25u
X1 n1__a_1t2 in__label0xt4 vss__label3xt2 vss__label3xt2 sg13_lv_nmos w=10u l=0.25u
X2 p1__a_2t1 in vdd__label1xt1 vdd__label1xt1 sg13_lv_pmos w=10u l=0.25u
X3 vdd__label1xt2 out__label2xt1 in__label0xt5 vss__label3xt3 sg13_lv_nmos w=10u l=0.13u
X4 out__label2xt2 inner vss__label3xt4 vss__label3xt4 sg13_lv_nmos w=10u l=0.13u
R0 in__label0xt3 in__label0xt4 0.5
R1 in__label0xt4 in 0.5
R2 in__label0xt5 in 0.5
.ends tia
