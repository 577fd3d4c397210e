op bench of the comparator: supply current and output levels
* ============================================================================
* op.sp  operating points at four levels of inp
* ============================================================================
.include benches/comparator/fixture.inc

Vdd   vdd 0 {vdd}
Vinp  inp 0 DC {vth}
Xdut  inp inn out vdd 0 comparator

.control
let vth_v     = @vinn[dc]
let low_near  = vth_v - 20m
let high_near = vth_v + 20m
let idd       = 0
let out_low   = vector(2)
let out_high  = vector(2)

* ----------------------------------------------------------------------------
* Operating points
* ----------------------------------------------------------------------------
alter Vinp dc = 0.3
op
let const.out_low[0] = v(out)

alter Vinp dc = $&low_near
op
let const.out_low[1] = v(out)
let const.idd = -i(Vdd)

alter Vinp dc = $&high_near
op
let const.out_high[0] = v(out)

alter Vinp dc = 1.15
op
let const.out_high[1] = v(out)
setplot const

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let vol = out_low[0]
if out_low[1] > vol
  let vol = out_low[1]
end
let voh = out_high[0]
if out_high[1] < voh
  let voh = out_high[1]
end
let idd_ma = idd * 1e3
let vol_mv = vol * 1e3
let voh_mv = voh * 1e3
echo "idd_ma = $&idd_ma"
echo "vol_mv = $&vol_mv"
echo "voh_mv = $&voh_mv"
.endc
.end
