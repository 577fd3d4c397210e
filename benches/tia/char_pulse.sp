characterisation of the tia: output during and after four light pulses
* ============================================================================
* char_pulse.sp  100 ns pulses of 10 uA, 100 uA, 1 mA and 5 mA
* ============================================================================
.param amp = 10u
.include benches/tia/fixture.inc

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia
Iph   in 0 PULSE(1u {amp} 5n 0.2n 0.2n 100n 1)

.control
let amplitudes = vector(4)
let amplitudes[0] = 10e-6
let amplitudes[1] = 100e-6
let amplitudes[2] = 1e-3
let amplitudes[3] = 5e-3
let k = 0
while k < 4
  let step = amplitudes[k]
  alterparam amp = $&step
  reset
  tran 50p 205n 0 50p
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Output of the four runs, one plot each
* ----------------------------------------------------------------------------
wrdata char_pulse.txt tran1.v(out) tran2.v(out) tran3.v(out) tran4.v(out)
setplot tran4
meas tran base find v(out) at=4.9n
meas tran top  find v(out) at=105n
let step_5ma_mv = 1000 * (top - base)
echo "step_5ma_mv = $&step_5ma_mv"
.endc
.end
