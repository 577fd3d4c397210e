<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->
# Attempt record: RF-halved attempt 3: the least-area sizing with RF at 1.25 times its least length

- Sizing: `study/attempts/rf_125.sizing`.
- Run outside CI: `signoff run signoff/tia.toml`, then `make check-stability`, in a copy of commit f0a23db whose `sizer/tia.sizing` and `build/size/tia.sizing` were this sizing, after `make netlist layout`.
- Verdict: FAIL.

| check | status | items |
|---|---|---|
| lock | pass | 2 of 2 passed |
| drc | pass | 1 of 1 passed |
| lvs | pass | 1 of 1 passed |
| pex | pass | 1 of 1 passed |
| lef | pass | 3 of 3 passed |
| spec | open | 23 of 26 passed |
| rebuilt | pass | 2 of 2 passed |
| goals | n/a | 0 of 0 passed |
| faults | fail | 5 of 6 passed |

## Rows

| row | status | worst figure |
|---|---|---|
| gain | pass | 58.7248 dBohm (at least 56) at ss_rbcs; 5 values from 58.725 to 60.36 |
| bandwidth | pass | 423.256 MHz (at least 150) at ff_rwcs; 5 values from 423.26 to 495.37 |
| noise | pass | 144.014 nA (at most 200) at ss_rbcs; 5 values from 108.22 to 144.01 |
| overload | pass | 11.0783 ohm (at least 10) at ss_rbcs; 5 values from 11.078 to 14.076 |
| headroom | pass | 173.557 mV (at least 50) at ss_rwcs; 5 values from 173.56 to 286.62 |
| supply | pass | 2.28096 mA (at most 2.5) at ff_rbcs; 5 values from 1.0933 to 2.281 |
| area | pass | 2105.739 um2 (at most 2500) at the bounding box of tia |
| settling_low | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| settling_high | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| gain_mismatch | pass | 59.4713 dBohm (at least 56) at tt sample 9; 30 values from 59.471 to 59.781 |
| bandwidth_mismatch | pass | 462.172 MHz (at least 150) at tt sample 28; 30 values from 462.17 to 474.6 |
| noise_mismatch | pass | 127.824 nA (at most 200) at tt sample 21; 30 values from 123.67 to 127.82 |
| overload_mismatch | pass | 13.1737 ohm (at least 10) at tt sample 18; 30 values from 13.174 to 13.246 |
| headroom_mismatch | pass | 225.943 mV (at least 50) at tt sample 18; 30 values from 225.94 to 228.91 |
| supply_mismatch | pass | 1.6271 mA (at most 2.5) at tt sample 2; 30 values from 1.6088 to 1.6271 |
| overload_cold | error | out_of_reach of overload_cold: there is no file the closest candidate of the search (study/attempts/loop_1.sizing, 1755.3 um2), signoff run signoff/tia.toml in a copy of f015666 with it as sizer/tia.sizing: 10.42 ohm at ss_rbcs, -40 C, met, with pulse_undershoot missed at 27 C (16.35 % at ss_rwcs, 5 mA) |
| pulse_lift_cold | error | out_of_reach of pulse_lift_cold: there is no file the closest candidate of the search (study/attempts/loop_1.sizing), signoff run signoff/tia.toml in a copy of f015666 with it: 0.941 % at ss_rbcs, -40 C, 5 mA, met, with pulse_undershoot missed at 27 C (16.35 %) |
| pulse_undershoot_hot | error | out_of_reach of pulse_undershoot_hot: there is no file the closest candidate of the search (study/attempts/loop_1.sizing), signoff run signoff/tia.toml in a copy of f015666 with it: 17.97 % at ff_rwcs, 125 C, 1.08 V, 5 mA, missed |
| pulse_dip | pass | 0.329375 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.014912 to 0.32937 |
| pulse_overshoot | pass | 10.335 % (at most 15) at ss_rbcs amp=200u; 45 values from 0.95222 to 10.335 |
| pulse_ring | pass | 0 % (at most 1) at tt amp=10u; 45 values from 0 to 0 |
| pulse_rail | pass | 167.027 mV (at least 50) at ss_rwcs amp=5m; 45 values from 167.03 to 488.84 |
| pulse_lift | pass | 0.836629 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.015977 to 0.83663 |
| pulse_undershoot | pass | 9.27731 % (at most 15) at ss_rwcs amp=5m; 45 values from 3.9472 to 9.2773 |
| pulse_recovery | pass | 0.000573996 % (at most 1) at ff_rbcs amp=10u; 45 values from 9.8928e-07 to 0.000574 |
| corners | pass | tt, ss_rwcs, ss_rbcs, ff_rwcs, ff_rbcs |

## Faults

| fault | status | result |
|---|---|---|
| rf_halved | pass | caught by spec:gain: 53.6558 dBohm (at least 56) at ss_rbcs; 5 values from 53.656 to 55.264, 5 outside; its run: spec/gain: 53.6558 dBohm (at least 56) at ss_rbcs; 5 values from 53.656 to 55.264, 5 outside |
| mcomp_tenth | pass | caught by spec:overload: -0.900399 ohm (at least 10) at ss_rbcs; 5 values from -0.9004 to 14.78, 3 outside; its run: spec/overload: -0.900399 ohm (at least 10) at ss_rbcs; 5 values from -0.9004 to 14.78, 3 outside |
| mn1_drain_open | pass | caught by lvs:tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(8.07,17.94) (1 sg13_lv_nmos source/drain), net@(0,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain); its run: lvs/tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(8.07,17.94) (1 sg13_lv_nmos source/drain), net@(0,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain) |
| guard_ring_removed | pass | the command exited with 2 and printed 'guard_ring: FAIL' |
| cpad_dropped | pass | the command exited with 2 and printed 'prediction:cin_fixture:tt:low, not in signoff/pending' |
| pending/rf_halved | fail | nothing fails under the pending row tia:faults:rf_halved: remove the row |

## Loop rows

- stability: loop_phase_margin: worst 42.5 deg at ff_rwcs, 1m (at least 45 deg): missed, listed in signoff/pending
- stability: loop_gain_margin: worst 9.7 dB at ff_rwcs, 5m (at least 10 dB), not measured at tt 100u, ss_rwcs 1u, ss_rwcs 100u, ss_rbcs 1u, ss_rbcs 100u, ss_rwcs_m40c 1u, ss_rwcs_m40c 100u, ss_rbcs_m40c 1u, ss_rbcs_m40c 100u, ff_rwcs_125c_1v08 1u, ff_rwcs_125c_1v08 100u, ff_rbcs_125c_1v08 100u: missed, listed in signoff/pending
