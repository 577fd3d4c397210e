characterisation of the tia: input-referred noise density at 1 uA
* ============================================================================
* char_noise.sp  input noise current density from 10 kHz to 10 GHz
* ============================================================================
.include benches/tia/fixture.inc

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia
Iph   in 0 DC 1u AC 1

.control
noise v(out) Iph dec 20 1e4 1e10
setplot noise1
let density = inoise_spectrum * 1e12
wrdata char_noise.txt density
* 1 MHz and 100 MHz are points 40 and 80 of the sweep
let in_1mhz_pa = density[40]
let in_100mhz_pa = density[80]
echo "in_1mhz_pa = $&in_1mhz_pa"
echo "in_100mhz_pa = $&in_100mhz_pa"
.endc
.end
