* ============================================================================
* cin_network.spice  stand-in tia of capacitors and an inverting gain
* ============================================================================
* 0.2 pF to vss and 0.1 pF across an inverting gain of 10: with out held the
* bench must see 0.3 pF of cell, where an open out would show 1.3 pF.
.subckt tia in out vdd vss
Rin   in    vss  10k
Cin   in    vss  0.2p
Cf    in    out  0.1p
Eamp  drive vss  in vss -10
Rout  drive out  100
Cout  out   vss  1p
.ends tia
