proxy gain and coupling time of the tia at 5 mA
* ============================================================================
* proxy_gain.sp  gain from in to out and Mcomp's Cgs over gm at 5 mA
* ============================================================================
.include benches/tia/fixture.inc

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia
Iph   in 0 DC 5m AC 1

.control
op
let cgs = @n.xdut.xmcomp.nsg13_lv_nmos[cgs] + @n.xdut.xmcomp.nsg13_lv_nmos[cgsol]
let gm  = @n.xdut.xmn1.nsg13_lv_nmos[gm] + @n.xdut.xmp1.nsg13_lv_pmos[gm]
let tau_ps = 1e12 * cgs / gm
echo "tau_ps = $&tau_ps"
ac lin 1 1k 1k
let proxy = mag(v(out)) / mag(v(in))
echo "proxy = $&proxy"
.endc
.end
