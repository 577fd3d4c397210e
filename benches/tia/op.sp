op bench of the tia: quiescent supply current and levels
* ============================================================================
* op.sp  quiescent operating point, no photocurrent
* ============================================================================
.include benches/tia/fixture.inc

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia

.control
op
let idd_ma = -i(Vdd) * 1e3
let vout_v = v(out)
let vin_v  = v(in)
echo "idd_ma = $&idd_ma"
echo "vout_v = $&vout_v"
echo "vin_v = $&vin_v"
.endc
.end
