ac_high bench of the tia: peaking in compression
* ============================================================================
* ac_high.sp  small-signal transimpedance at 5 mA photocurrent
* ============================================================================
.param iph = 5m
.include benches/tia/ac_body.inc
.end
