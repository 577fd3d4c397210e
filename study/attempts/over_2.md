<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->
# Attempt record: overload attempt 2: Mn1 and Mn2 at 260 um and Mp1 and Mp2 at 70 um, with Mcomp at 0.15 um

- Sizing: `study/attempts/over_2.sizing`.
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
| gain | pass | 64.1883 dBohm (at least 56) at ff_rbcs; 5 values from 64.188 to 65.866 |
| bandwidth | pass | 201.989 MHz (at least 150) at ff_rwcs; 5 values from 201.99 to 261.49 |
| noise | pass | 63.4822 nA (at most 200) at ss_rbcs; 5 values from 48.697 to 63.482 |
| overload | pass | 14.6339 ohm (at least 10) at ss_rbcs; 5 values from 14.634 to 16.529 |
| headroom | pass | 220.291 mV (at least 50) at ss_rwcs; 5 values from 220.29 to 362.58 |
| supply | pass | 2.14367 mA (at most 2.5) at ff_rbcs; 5 values from 1.0883 to 2.1437 |
| area | pass | 2284.441 um2 (at most 2500) at the bounding box of tia |
| settling_low | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| settling_high | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| gain_mismatch | pass | 64.9689 dBohm (at least 56) at tt sample 5; 30 values from 64.969 to 65.195 |
| bandwidth_mismatch | pass | 228.392 MHz (at least 150) at tt sample 29; 30 values from 228.39 to 233.04 |
| noise_mismatch | pass | 55.4091 nA (at most 200) at tt sample 5; 30 values from 53.914 to 55.409 |
| overload_mismatch | pass | 15.9991 ohm (at least 10) at tt sample 2; 30 values from 15.999 to 16.051 |
| headroom_mismatch | pass | 295.589 mV (at least 50) at tt sample 1; 30 values from 295.59 to 298.77 |
| supply_mismatch | pass | 1.57538 mA (at most 2.5) at tt sample 5; 30 values from 1.5596 to 1.5754 |
| overload_cold | pass | 12.3163 ohm (at least 10) at ss_rbcs temp=-40; 2 values from 12.316 to 12.508 |
| pulse_lift_cold | pass | 0.938584 % (at most 1) at ss_rbcs amp=5m temp=-40; 18 values from 0.019688 to 0.93858 |
| pulse_undershoot_hot | pass | 13.7238 % (at most 15) at ff_rwcs amp=5m temp=125 vdd=1.08; 18 values from 0.72432 to 13.724 |
| pulse_dip | pass | 0.347744 % (at most 1) at ss_rwcs amp=5m; 45 values from 0.010977 to 0.34774 |
| pulse_overshoot | pass | 11.7617 % (at most 15) at ss_rwcs amp=1m; 45 values from 0.87833 to 11.762 |
| pulse_ring | pass | 0 % (at most 1) at tt amp=10u; 45 values from 0 to 0 |
| pulse_rail | pass | 196.59 mV (at least 50) at ss_rwcs amp=5m; 45 values from 196.59 to 420.52 |
| pulse_lift | pass | 0.822428 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.0108 to 0.82243 |
| pulse_undershoot | pass | 14.3071 % (at most 15) at ss_rwcs amp=5m; 45 values from 0.77075 to 14.307 |
| pulse_recovery | pass | 0.000210458 % (at most 1) at ff_rwcs amp=10u; 45 values from 2.2738e-06 to 0.00021046 |
| corners | pass | tt, ss_rwcs, ss_rbcs, ff_rwcs, ff_rbcs |
| pending/overload_cold | fail | nothing fails under the pending row tia:spec:overload_cold: remove the row |
| pending/pulse_lift_cold | fail | nothing fails under the pending row tia:spec:pulse_lift_cold: remove the row |
| pending/pulse_undershoot_hot | fail | nothing fails under the pending row tia:spec:pulse_undershoot_hot: remove the row |

## Values at every corner and condition

### peaking_high (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 7.88398 | 6.36884 | 6.1847 | 9.44456 | 9.32287 |

### peaking_sweep (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| iph=10u | 2e-5 | 0.0 | 1e-5 | 4e-5 | 4e-5 |
| iph=20u | 1e-5 | 0.00461 | 0.00026 | 3e-5 | 3e-5 |
| iph=50u | 0.02055 | 0.28115 | 0.10364 | 0.0 | 1e-5 |
| iph=100u | 0.52648 | 0.8334 | 0.75262 | 0.49684 | 0.14234 |
| iph=200u | 1.42935 | 1.46429 | 1.12702 | 1.38418 | 1.25052 |
| iph=500u | 4.47956 | 4.91485 | 4.58798 | 4.3064 | 4.05328 |
| iph=1m | 6.71116 | 6.50468 | 6.3443 | 6.88885 | 6.71777 |
| iph=2m | 7.75272 | 6.9191 | 6.76741 | 8.53314 | 8.43726 |
| iph=5m | 7.88398 | 6.36884 | 6.1847 | 9.44456 | 9.32287 |

### peaking_low (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 3e-5 | 2e-5 | 1e-5 | 5e-5 | 4e-5 |

### overload_10ma (ohm)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 9.05155 | 7.85357 | 7.65369 | 9.66311 | 9.60741 |

### headroom_10ma (mV)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 238.08 | 167.134 | 173.934 | 309.899 | 313.763 |

## Faults

| fault | status | result |
|---|---|---|
| rf_halved | fail | no item of spec:gain went from pass to fail; see build/signoff/tia/faults/rf_halved; its run: spec/gain: 58.7681 dBohm (at least 56) at ss_rbcs; 5 values from 58.768 to 60.338 |
| mcomp_tenth | pass | caught by spec:overload: -0.64439 ohm (at least 10) at ss_rbcs; 5 values from -0.64439 to 26.89, 2 outside; its run: spec/overload: -0.64439 ohm (at least 10) at ss_rbcs; 5 values from -0.64439 to 26.89, 2 outside |
| mn1_drain_open | pass | caught by lvs:tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(18.15,17.94) (1 sg13_lv_nmos source/drain), net@(0,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain); its run: lvs/tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(18.15,17.94) (1 sg13_lv_nmos source/drain), net@(0,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain) |
| guard_ring_removed | pass | the command exited with 2 and printed 'guard_ring: FAIL' |
| cpad_dropped | pass | the command exited with 2 and printed 'prediction:cin_fixture:tt:low, not in signoff/pending' |

## Loop rows

- stability: loop_phase_margin: worst 31.2 deg at ff_rwcs, 1m (at least 45 deg): missed, listed in signoff/pending
- stability: loop_gain_margin: worst 6.1 dB at ff_rwcs, 5m (at least 10 dB), not measured at ff_rwcs_125c_1v08 100u, ff_rbcs_125c_1v08 100u: missed, listed in signoff/pending
