* ============================================================================
* ac_body.inc  small-signal transimpedance at photocurrent iph
* ============================================================================
.include benches/tia/fixture.inc

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia

* photocurrent leaves in, so out rises with light
Iph   in 0 DC {iph} AC 1

.control
ac dec 50 100k 10G
let zt = db(v(out))
meas ac zt_1mhz find zt at=1e6
let zt_3db = zt_1mhz - 3
meas ac f_3db when zt=zt_3db fall=1
meas ac zt_max max zt
let zt_dbohm = zt_1mhz
let bw_mhz   = f_3db / 1e6
let peak_db  = zt_max - zt_1mhz
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "peak_db = $&peak_db"
.endc
