tf deck of the tia: small-signal transfer from Iph to out
* ============================================================================
* tf_out.sp  small-signal transfer from Iph to out at one photocurrent
* ============================================================================
.include benches/tia/fixture.inc
.options reltol=1e-6 vntol=1n

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia
Iph   in 0 DC {iph}

.control
tf v(out) Iph
let tf_ohm = transfer_function
echo "tf_ohm = $&tf_ohm"
.endc
.end
