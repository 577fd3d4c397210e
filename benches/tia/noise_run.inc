* ============================================================================
* noise_run.inc  input-referred noise to the -3 dB point of the run
* ============================================================================
.control
ac dec 50 100k 10G
let zt = db(v(out))
meas ac zt_1mhz find zt at=1e6
let zt_3db = zt_1mhz - 3
meas ac f_3db when zt=zt_3db fall=1
let bw_mhz = f_3db / 1e6
set f_stop = "$&f_3db"
echo "bw_mhz = $&bw_mhz"

noise v(out) Iph dec 200 10k $f_stop
setplot noise2
let in_rms_na = inoise_total * 1e9
set noise_rms = "$&inoise_total"
echo "in_rms_na = $&in_rms_na"
.endc
