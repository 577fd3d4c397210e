oppoint deck: small-signal parameters of the tia devices at tt
* ============================================================================
* oppoint.sp  device parameters at 1 uA and 5 mA, typical corner
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../netlist/tia.spice
.include ../../benches/tia/fixture.inc

Vdd   vdd 0 1.2
Xdut  in out vdd 0 tia
Iph   in 0 DC 1u

.control
set num_threads=1
foreach current 1u 5m
  alter Iph dc = $current
  op
  echo "photocurrent $current"
  echo "  nodes in=$&v(in) out=$&v(out) n1=$&v(xdut.n1) p1=$&v(xdut.p1) vbn=$&v(xdut.vbn) vctl=$&v(xdut.vctl)"
  echo "  supply current $&i(Vdd) A (negative: drawn from vdd)"
  show n.xdut.xmn1.nsg13_lv_nmos n.xdut.xmn2.nsg13_lv_nmos n.xdut.xmcomp.nsg13_lv_nmos : ids gm gds gmb cgs cgsol cgd cgdol vth vgs vds vsb
  show n.xdut.xmp1.nsg13_lv_pmos n.xdut.xmp2.nsg13_lv_pmos : ids gm gds gmb cgs cgsol cgd cgdol vth vgs vds vsb
  destroy
end
.endc
.end
