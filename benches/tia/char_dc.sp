characterisation of the tia: DC transfer and supply from 1 uA to 10 mA
* ============================================================================
* char_dc.sp  DC transfer, 20 points a decade, for the datasheet
* ============================================================================
.include benches/tia/fixture.inc

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia
Iph   in 0 DC 1u

.options reltol=1e-6 vntol=1n
.control
let count = 81
let current = vector(count)
let output = vector(count)
let supply = vector(count)
let k = 0
while k < count
  let current[k] = 1e-6 * 10 ^ (k / 20)
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
let k = 0
while k < count
  let step = current[k]
  alter Iph dc = $&step
  op
  let const.output[k] = v(out)
  let const.supply[k] = -i(Vdd)
  destroy
  let k = k + 1
end
setplot const
setscale current
wrdata char_dc.txt output supply

* ----------------------------------------------------------------------------
* Supply at rest and with 5 mA of light
* ----------------------------------------------------------------------------
let vout_10ma_v = output[count - 1]
echo "vout_10ma_v = $&vout_10ma_v"
alter Iph dc = 0
op
let idd_rest_ma = -i(Vdd) * 1e3
echo "idd_rest_ma = $&idd_rest_ma"
alter Iph dc = 5m
op
let idd_5ma_ma = -i(Vdd) * 1e3
let vout_5ma_v = v(out)
echo "idd_5ma_ma = $&idd_5ma_ma"
echo "vout_5ma_v = $&vout_5ma_v"
.endc
.end
