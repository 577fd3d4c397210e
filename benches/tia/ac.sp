ac bench of the tia: transimpedance, bandwidth and peaking
* ============================================================================
* ac.sp  small-signal transimpedance at 1 uA photocurrent
* ============================================================================
.param iph = 1u
.include benches/tia/ac_body.inc
.end
