<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->
# Attempt record: RF-halved attempt 2: the first winner with RF at 1.5 times its least length

- Sizing: `study/attempts/rf_150.sizing`.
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
| gain | pass | 60.1013 dBohm (at least 56) at ss_rbcs; 5 values from 60.101 to 61.724 |
| bandwidth | pass | 410.62 MHz (at least 150) at ff_rwcs; 5 values from 410.62 to 498.38 |
| noise | pass | 137.293 nA (at most 200) at ss_rbcs; 5 values from 103.14 to 137.29 |
| overload | pass | 11.534 ohm (at least 10) at ss_rbcs; 5 values from 11.534 to 14.673 |
| headroom | pass | 179.737 mV (at least 50) at ss_rwcs; 5 values from 179.74 to 303.08 |
| supply | pass | 2.21282 mA (at most 2.5) at ff_rbcs; 5 values from 1.0734 to 2.2128 |
| area | pass | 1755.298 um2 (at most 2500) at the bounding box of tia |
| settling_low | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| settling_high | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| gain_mismatch | pass | 60.8835 dBohm (at least 56) at tt sample 28; 30 values from 60.883 to 61.138 |
| bandwidth_mismatch | pass | 457.17 MHz (at least 150) at tt sample 10; 30 values from 457.17 to 469.12 |
| noise_mismatch | pass | 121.588 nA (at most 200) at tt sample 28; 30 values from 117.93 to 121.59 |
| overload_mismatch | pass | 13.723 ohm (at least 10) at tt sample 8; 30 values from 13.723 to 13.803 |
| headroom_mismatch | pass | 237.589 mV (at least 50) at tt sample 29; 30 values from 237.59 to 240.54 |
| supply_mismatch | pass | 1.5877 mA (at most 2.5) at tt sample 8; 30 values from 1.5706 to 1.5877 |
| overload_cold | error | out_of_reach of overload_cold: there is no file the closest candidate of the search (study/attempts/loop_1.sizing, 1755.3 um2), signoff run signoff/tia.toml in a copy of f015666 with it as sizer/tia.sizing: 10.42 ohm at ss_rbcs, -40 C, met, with pulse_undershoot missed at 27 C (16.35 % at ss_rwcs, 5 mA) |
| pulse_lift_cold | error | out_of_reach of pulse_lift_cold: there is no file the closest candidate of the search (study/attempts/loop_1.sizing), signoff run signoff/tia.toml in a copy of f015666 with it: 0.941 % at ss_rbcs, -40 C, 5 mA, met, with pulse_undershoot missed at 27 C (16.35 %) |
| pulse_undershoot_hot | error | out_of_reach of pulse_undershoot_hot: there is no file the closest candidate of the search (study/attempts/loop_1.sizing), signoff run signoff/tia.toml in a copy of f015666 with it: 17.97 % at ff_rwcs, 125 C, 1.08 V, 5 mA, missed |
| pulse_dip | pass | 0.343342 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.014214 to 0.34334 |
| pulse_overshoot | pass | 11.9876 % (at most 15) at ff_rbcs amp=2m; 45 values from 3.7355 to 11.988 |
| pulse_ring | pass | 0 % (at most 1) at tt amp=10u; 45 values from 0 to 0 |
| pulse_rail | pass | 158.343 mV (at least 50) at ss_rwcs amp=5m; 45 values from 158.34 to 473.57 |
| pulse_lift | pass | 0.907366 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.014563 to 0.90737 |
| pulse_undershoot | pass | 11.6384 % (at most 15) at ss_rwcs amp=5m; 45 values from 4.0728 to 11.638 |
| pulse_recovery | pass | 0.000519094 % (at most 1) at ss_rbcs amp=10u; 45 values from 3.7216e-07 to 0.00051909 |
| corners | pass | tt, ss_rwcs, ss_rbcs, ff_rwcs, ff_rbcs |

## Faults

| fault | status | result |
|---|---|---|
| rf_halved | pass | caught by spec:gain: 54.8933 dBohm (at least 56) at ss_rbcs; 5 values from 54.893 to 56.493, 3 outside; its run: spec/gain: 54.8933 dBohm (at least 56) at ss_rbcs; 5 values from 54.893 to 56.493, 3 outside |
| mn1_drain_open | pass | caught by lvs:tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(9.33,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain); its run: lvs/tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(9.33,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain) |
| mcomp_tenth | pass | caught by spec:overload: -1.46402 ohm (at least 10) at ss_rbcs; 5 values from -1.464 to 16.938, 3 outside; its run: spec/overload: -1.46402 ohm (at least 10) at ss_rbcs; 5 values from -1.464 to 16.938, 3 outside |
| guard_ring_removed | pass | the command exited with 2 and printed 'guard_ring: FAIL' |
| cpad_dropped | pass | the command exited with 2 and printed 'prediction:cin_fixture:tt:low, not in signoff/pending' |
| pending/rf_halved | fail | nothing fails under the pending row tia:faults:rf_halved: remove the row |

## Loop rows

- stability: loop_phase_margin: worst 40.3 deg at ff_rwcs, 1m (at least 45 deg): missed, listed in signoff/pending
- stability: loop_gain_margin: worst 8.0 dB at ff_rwcs, 5m (at least 10 dB): missed, listed in signoff/pending
