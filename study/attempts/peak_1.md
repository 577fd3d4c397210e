<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->
# Attempt record: peaking attempt 1: Mcc of about 580 fF at out

- Sizing: `study/attempts/peak_1.sizing`.
- Run outside CI: `signoff run signoff/tia.toml`, then `make check-stability`, in a copy of commit 9d5981f whose `sizer/tia.sizing` was this sizing, after `make netlist layout`; the sizer's own output and `lef/tia.lef` were left as committed, so the rebuilt check is fail.
- Verdict: FAIL.

| check | status | items |
|---|---|---|
| lock | n/a | 0 of 0 passed |
| drc | pass | 1 of 1 passed |
| lvs | pass | 1 of 1 passed |
| pex | pass | 1 of 1 passed |
| lef | pass | 3 of 3 passed |
| spec | fail | 22 of 27 passed |
| rebuilt | fail | 0 of 2 passed |
| goals | n/a | 0 of 0 passed |
| faults | open | 4 of 5 passed |

## Rows

| row | status | worst figure |
|---|---|---|
| gain | pass | 64.3023 dBohm (at least 56) at ss_rbcs; 5 values from 64.302 to 65.976 |
| bandwidth | pass | 327.698 MHz (at least 150) at ff_rwcs; 5 values from 327.7 to 370.58 |
| noise | pass | 89.9055 nA (at most 200) at ss_rbcs; 5 values from 73.31 to 89.906 |
| overload | pass | 11.568 ohm (at least 10) at ss_rbcs; 5 values from 11.568 to 14.801 |
| headroom | pass | 153.111 mV (at least 50) at ss_rwcs; 5 values from 153.11 to 275.17 |
| supply | pass | 1.94497 mA (at most 2.5) at ff_rbcs; 5 values from 0.94086 to 1.945 |
| area | pass | 2221.779 um2 (at most 2500) at the bounding box of tia |
| settling_low | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| settling_high | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| gain_mismatch | pass | 65.0981 dBohm (at least 56) at tt sample 30; 30 values from 65.098 to 65.381 |
| bandwidth_mismatch | pass | 350.475 MHz (at least 150) at tt sample 26; 30 values from 350.48 to 359.93 |
| noise_mismatch | pass | 82.7279 nA (at most 200) at tt sample 15; 30 values from 80.028 to 82.728 |
| overload_mismatch | pass | 13.7517 ohm (at least 10) at tt sample 1; 30 values from 13.752 to 13.884 |
| headroom_mismatch | pass | 210.263 mV (at least 50) at tt sample 11; 30 values from 210.26 to 214.42 |
| supply_mismatch | pass | 1.40002 mA (at most 2.5) at tt sample 19; 30 values from 1.3824 to 1.4 |
| overload_cold | fail | 8.95727 ohm (at least 10) at ss_rbcs temp=-40; 2 values from 8.9573 to 9.1913, 2 outside |
| pulse_lift_cold | pass | 0.599335 % (at most 1) at ss_rbcs amp=5m temp=-40; 18 values from 0.010035 to 0.59933 |
| pulse_undershoot_hot | fail | 28.8416 % (at most 15) at ff_rwcs amp=5m temp=125 vdd=1.08; 18 values from 8.2067 to 28.842, 7 outside |
| pulse_dip | pass | 0.181063 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.0044703 to 0.18106 |
| pulse_overshoot | fail | 19.6871 % (at most 15) at ss_rbcs amp=100u; 45 values from 0.44717 to 19.687, 10 outside |
| pulse_ring | pass | 0 % (at most 1) at tt amp=10u; 45 values from 0 to 0 |
| pulse_rail | pass | 150.564 mV (at least 50) at ss_rwcs amp=5m; 45 values from 150.56 to 478.61 |
| pulse_lift | pass | 0.473817 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.0050226 to 0.47382 |
| pulse_undershoot | fail | 24.5744 % (at most 15) at ss_rwcs amp=5m; 45 values from 9.4104 to 24.574, 25 outside |
| pulse_recovery | pass | 0.000247282 % (at most 1) at ss_rwcs amp=10u; 45 values from 6.078e-07 to 0.00024728 |
| corners | pass | tt, ss_rwcs, ss_rbcs, ff_rwcs, ff_rbcs |
| pending/pulse_lift_cold | fail | nothing fails under the pending row tia:spec:pulse_lift_cold: remove the row |

## Values at every corner and condition

### peaking_high (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 0.63776 | 0.27149 | 0.27993 | 1.07417 | 1.09777 |

### peaking_sweep (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| iph=10u | 0.8537 | 1.28697 | 1.22232 | 0.51377 | 0.48228 |
| iph=20u | 1.01628 | 1.49033 | 1.39983 | 0.65811 | 0.59211 |
| iph=50u | 1.38186 | 1.8089 | 1.79724 | 0.99058 | 0.92024 |
| iph=100u | 1.35076 | 1.61855 | 1.83394 | 1.13517 | 1.13477 |
| iph=200u | 2.00112 | 1.89919 | 1.39766 | 2.26792 | 2.00765 |
| iph=500u | 3.03687 | 2.81909 | 2.81993 | 3.04293 | 3.06057 |
| iph=1m | 2.48661 | 2.01566 | 2.02805 | 2.71864 | 2.76614 |
| iph=2m | 1.69384 | 1.14276 | 1.13804 | 2.08962 | 2.12269 |
| iph=5m | 0.63776 | 0.27149 | 0.27993 | 1.07417 | 1.09777 |

### peaking_low (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 0.71193 | 1.08623 | 1.06597 | 0.38837 | 0.39111 |

### overload_10ma (ohm)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 6.99077 | 5.18181 | 4.96454 | 8.04372 | 7.97753 |

### headroom_10ma (mV)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 163.608 | 114.086 | 122.267 | 217.169 | 221.833 |

## Faults

| fault | status | result |
|---|---|---|
| rf_halved | fail | no item of spec:gain went from pass to fail; see build/signoff/tia/faults/rf_halved; its run: spec/gain: 58.7804 dBohm (at least 56) at ss_rbcs; 5 values from 58.78 to 60.435 |
| mcomp_tenth | pass | caught by spec:overload: -1.16197 ohm (at least 10) at ss_rbcs; 5 values from -1.162 to 16.598, 3 outside; its run: spec/overload: -1.16197 ohm (at least 10) at ss_rbcs; 5 values from -1.162 to 16.598, 3 outside |
| guard_ring_removed | pass | the command exited with 2 and printed 'guard_ring: FAIL' |
| mn1_drain_open | pass | caught by lvs:tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(8.07,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain); its run: lvs/tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(8.07,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain) |
| cpad_dropped | pass | the command exited with 2 and printed 'prediction:cin_fixture:tt:low, not in signoff/pending' |

## Loop rows

- stability: loop_phase_margin: worst 48.6 deg at ss_rbcs_m40c, 100u (at least 45 deg): met
- stability: loop_gain_margin: worst 15.0 dB at ff_rwcs, 5m (at least 10 dB): met
