<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->
# Attempt record: overload attempt 1: Mn1 and Mn2 at 200 um, which lowers in, with Mcomp at 0.15 um

- Sizing: `study/attempts/over_1.sizing`.
- Run outside CI: `signoff run signoff/tia.toml`, then `make check-stability`, in a copy of commit 9d5981f whose `sizer/tia.sizing` was this sizing, after `make netlist layout`; the sizer's own output and `lef/tia.lef` were left as committed, so the rebuilt check is fail.
- Verdict: FAIL.

| check | status | items |
|---|---|---|
| lock | n/a | 0 of 0 passed |
| drc | pass | 1 of 1 passed |
| lvs | pass | 1 of 1 passed |
| pex | pass | 1 of 1 passed |
| lef | pass | 3 of 3 passed |
| spec | fail | 26 of 29 passed |
| rebuilt | fail | 0 of 2 passed |
| goals | n/a | 0 of 0 passed |
| faults | open | 4 of 5 passed |

## Rows

| row | status | worst figure |
|---|---|---|
| gain | pass | 64.2152 dBohm (at least 56) at ff_rbcs; 5 values from 64.215 to 65.906 |
| bandwidth | pass | 231.287 MHz (at least 150) at ff_rwcs; 5 values from 231.29 to 300.23 |
| noise | pass | 71.2228 nA (at most 200) at ss_rbcs; 5 values from 53.395 to 71.223 |
| overload | pass | 14.0913 ohm (at least 10) at ss_rbcs; 5 values from 14.091 to 16.098 |
| headroom | pass | 201.357 mV (at least 50) at ss_rwcs; 5 values from 201.36 to 348.11 |
| supply | pass | 2.26878 mA (at most 2.5) at ff_rbcs; 5 values from 1.1316 to 2.2688 |
| area | pass | 2063.965 um2 (at most 2500) at the bounding box of tia |
| settling_low | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| settling_high | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| gain_mismatch | pass | 65.0275 dBohm (at least 56) at tt sample 20; 30 values from 65.028 to 65.225 |
| bandwidth_mismatch | pass | 263.31 MHz (at least 150) at tt sample 23; 30 values from 263.31 to 269.01 |
| noise_mismatch | pass | 62.2275 nA (at most 200) at tt sample 20; 30 values from 60.532 to 62.227 |
| overload_mismatch | pass | 15.5072 ohm (at least 10) at tt sample 16; 30 values from 15.507 to 15.577 |
| headroom_mismatch | pass | 272.104 mV (at least 50) at tt sample 16; 30 values from 272.1 to 275.45 |
| supply_mismatch | pass | 1.65585 mA (at most 2.5) at tt sample 9; 30 values from 1.6355 to 1.6559 |
| overload_cold | pass | 11.7785 ohm (at least 10) at ss_rbcs temp=-40; 2 values from 11.778 to 11.934 |
| pulse_lift_cold | pass | 0.889712 % (at most 1) at ss_rbcs amp=5m temp=-40; 18 values from 0.018481 to 0.88971 |
| pulse_undershoot_hot | pass | 14.6857 % (at most 15) at ff_rwcs amp=5m temp=125 vdd=1.08; 18 values from 1.3005 to 14.686 |
| pulse_dip | pass | 0.317604 % (at most 1) at ss_rwcs amp=5m; 45 values from 0.0093754 to 0.3176 |
| pulse_overshoot | pass | 12.6013 % (at most 15) at tt amp=2m; 45 values from 1.5247 to 12.601 |
| pulse_ring | pass | 0 % (at most 1) at tt amp=10u; 45 values from 0 to 0 |
| pulse_rail | pass | 170.622 mV (at least 50) at ss_rwcs amp=5m; 45 values from 170.62 to 440.1 |
| pulse_lift | pass | 0.779086 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.0096216 to 0.77909 |
| pulse_undershoot | pass | 13.8978 % (at most 15) at ss_rwcs amp=5m; 45 values from 1.3846 to 13.898 |
| pulse_recovery | pass | 0.000330578 % (at most 1) at ss_rbcs amp=10u; 45 values from 1.8036e-06 to 0.00033058 |
| corners | pass | tt, ss_rwcs, ss_rbcs, ff_rwcs, ff_rbcs |
| pending/overload_cold | fail | nothing fails under the pending row tia:spec:overload_cold: remove the row |
| pending/pulse_lift_cold | fail | nothing fails under the pending row tia:spec:pulse_lift_cold: remove the row |
| pending/pulse_undershoot_hot | fail | nothing fails under the pending row tia:spec:pulse_undershoot_hot: remove the row |

## Values at every corner and condition

### peaking_high (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 7.63323 | 6.32817 | 6.20948 | 8.93553 | 8.86482 |

### peaking_sweep (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| iph=10u | 1e-5 | 0.01882 | 0.01104 | 2e-5 | 2e-5 |
| iph=20u | 0.00013 | 0.0748 | 0.03876 | 1e-5 | 1e-5 |
| iph=50u | 0.12237 | 0.46249 | 0.28216 | 0.04317 | 0.00131 |
| iph=100u | 0.50784 | 0.68753 | 0.74001 | 0.52654 | 0.269 |
| iph=200u | 1.25373 | 1.27202 | 0.87673 | 1.28058 | 1.17684 |
| iph=500u | 4.26171 | 4.71275 | 4.4043 | 4.02205 | 3.80915 |
| iph=1m | 6.35067 | 6.24117 | 6.09166 | 6.4188 | 6.29219 |
| iph=2m | 7.37656 | 6.66246 | 6.5339 | 7.92607 | 7.86759 |
| iph=5m | 7.63323 | 6.32817 | 6.20948 | 8.93553 | 8.86482 |

### peaking_low (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 1e-5 | 0.00089 | 0.00111 | 3e-5 | 2e-5 |

### overload_10ma (ohm)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 8.64664 | 7.39601 | 7.22457 | 9.30798 | 9.25693 |

### headroom_10ma (mV)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 216.875 | 150.729 | 157.351 | 284.393 | 288.254 |

## Faults

| fault | status | result |
|---|---|---|
| rf_halved | fail | no item of spec:gain went from pass to fail; see build/signoff/tia/faults/rf_halved; its run: spec/gain: 58.7846 dBohm (at least 56) at ss_rbcs; 5 values from 58.785 to 60.36 |
| mcomp_tenth | pass | caught by spec:overload: -0.580996 ohm (at least 10) at ss_rbcs; 5 values from -0.581 to 24.518, 2 outside; its run: spec/overload: -0.580996 ohm (at least 10) at ss_rbcs; 5 values from -0.581 to 24.518, 2 outside |
| mn1_drain_open | pass | caught by lvs:tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(14.37,17.94) (1 sg13_lv_nmos source/drain), net@(0,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain); its run: lvs/tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(14.37,17.94) (1 sg13_lv_nmos source/drain), net@(0,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain) |
| guard_ring_removed | pass | the command exited with 2 and printed 'guard_ring: FAIL' |
| cpad_dropped | pass | the command exited with 2 and printed 'prediction:cin_fixture:tt:low, not in signoff/pending' |

## Loop rows

- stability: loop_phase_margin: worst 33.1 deg at ff_rwcs, 1m (at least 45 deg): missed, listed in signoff/pending
- stability: loop_gain_margin: worst 6.6 dB at ff_rwcs, 5m (at least 10 dB), not measured at tt 1u, tt 100u, ss_rwcs 1u, ss_rwcs 100u, ss_rbcs 1u, ss_rbcs 100u, ff_rwcs 1u, ff_rwcs 100u, ff_rbcs 1u, ff_rbcs 100u, ss_rwcs_m40c 1u, ss_rwcs_m40c 100u, ss_rbcs_m40c 1u, ff_rwcs_125c_1v08 1u, ff_rwcs_125c_1v08 100u, ff_rbcs_125c_1v08 1u, ff_rbcs_125c_1v08 100u: missed, listed in signoff/pending
