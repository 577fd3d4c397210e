characterisation of the tia: transimpedance and phase at nine photocurrents
* ============================================================================
* char_ac.sp  |Zt| and phase from 100 kHz to 10 GHz, 1 uA to 5 mA
* ============================================================================
.include benches/tia/fixture.inc

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia
Iph   in 0 DC 1u AC 1

.control
let currents = vector(9)
let currents[0] = 1e-6
let currents[1] = 1e-5
let currents[2] = 5e-5
let currents[3] = 1e-4
let currents[4] = 2e-4
let currents[5] = 5e-4
let currents[6] = 1e-3
let currents[7] = 2e-3
let currents[8] = 5e-3
let k = 0
while k < 9
  let step = currents[k]
  alter Iph dc = $&step
  ac dec 20 1e5 1e10
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Magnitude and phase of the nine runs, one plot each
* ----------------------------------------------------------------------------
wrdata char_ac.txt db(ac1.v(out)) db(ac2.v(out)) db(ac3.v(out)) db(ac4.v(out)) db(ac5.v(out)) db(ac6.v(out)) db(ac7.v(out)) db(ac8.v(out)) db(ac9.v(out))
wrdata char_phase.txt cph(ac1.v(out)) cph(ac2.v(out)) cph(ac3.v(out)) cph(ac4.v(out)) cph(ac5.v(out)) cph(ac6.v(out)) cph(ac7.v(out)) cph(ac8.v(out)) cph(ac9.v(out))
* 1 MHz is point 20 of each run
let zt_1u_dbohm = db(ac1.v(out)[20])
let zt_5m_dbohm = db(ac9.v(out)[20])
echo "zt_1u_dbohm = $&zt_1u_dbohm"
echo "zt_5m_dbohm = $&zt_5m_dbohm"
.endc
.end
