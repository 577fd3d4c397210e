<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->
# Attempt record: attempt 3 on the crossing and loop rows: the candidate of best predicted phase margin, with Mcc 24/1 um in 12 fingers

- Sizing: `study/attempts/loop_3.sizing`.
- Run outside CI: `signoff run signoff/tia.toml`, then `make check-stability`, in a copy of commit be00970 whose `sizer/tia.sizing` and `build/size/tia.sizing` were this sizing, after `make netlist layout`.
- Verdict: FAIL.

| check | status | items |
|---|---|---|
| lock | pass | 2 of 2 passed |
| drc | pass | 1 of 1 passed |
| lvs | pass | 1 of 1 passed |
| pex | pass | 1 of 1 passed |
| lef | pass | 3 of 3 passed |
| spec | fail | 23 of 28 passed |
| rebuilt | pass | 2 of 2 passed |
| goals | n/a | 0 of 0 passed |
| faults | fail | 5 of 6 passed |

## Rows

| row | status | worst figure |
|---|---|---|
| gain | pass | 60.2041 dBohm (at least 56) at ss_rbcs; 5 values from 60.204 to 61.868 |
| bandwidth | pass | 467.258 MHz (at least 150) at ff_rwcs; 5 values from 467.26 to 544.65 |
| noise | pass | 146.452 nA (at most 200) at ss_rbcs; 5 values from 112.75 to 146.45 |
| overload | pass | 14.1276 ohm (at least 10) at ss_rbcs; 5 values from 14.128 to 17.217 |
| headroom | pass | 162.216 mV (at least 50) at ss_rwcs; 5 values from 162.22 to 273.4 |
| supply | pass | 2.1787 mA (at most 2.5) at ff_rbcs; 5 values from 1.0452 to 2.1787 |
| area | pass | 2200.118 um2 (at most 2500) at the bounding box of tia |
| settling_low | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| settling_high | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| gain_mismatch | pass | 61.0158 dBohm (at least 56) at tt sample 7; 30 values from 61.016 to 61.251 |
| bandwidth_mismatch | pass | 523.016 MHz (at least 150) at tt sample 13; 30 values from 523.02 to 531.7 |
| noise_mismatch | pass | 133.492 nA (at most 200) at tt sample 27; 30 values from 129.34 to 133.49 |
| overload_mismatch | pass | 16.2394 ohm (at least 10) at tt sample 2; 30 values from 16.239 to 16.396 |
| headroom_mismatch | pass | 214.416 mV (at least 50) at tt sample 2; 30 values from 214.42 to 217.56 |
| supply_mismatch | pass | 1.55972 mA (at most 2.5) at tt sample 16; 30 values from 1.5368 to 1.5597 |
| overload_cold | pass | 11.1398 ohm (at least 10) at ss_rbcs temp=-40; 2 values from 11.14 to 11.339 |
| pulse_lift_cold | pass | 0.879411 % (at most 1) at ss_rbcs amp=5m temp=-40; 18 values from 0.014498 to 0.87941 |
| pulse_undershoot_hot | fail | 16.2176 % (at most 15) at ff_rwcs amp=5m temp=125 vdd=1.08; 18 values from 9.4855 to 16.218, 2 outside |
| pulse_dip | pass | 0.182437 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.0076394 to 0.18244 |
| pulse_overshoot | fail | 16.6889 % (at most 15) at ss_rbcs amp=100u; 45 values from 0 to 16.689, 9 outside |
| pulse_ring | pass | 0 % (at most 1) at tt amp=10u; 45 values from 0 to 0 |
| pulse_rail | pass | 158.356 mV (at least 50) at ss_rwcs amp=5m; 45 values from 158.36 to 490.95 |
| pulse_lift | pass | 0.756578 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.0077411 to 0.75658 |
| pulse_undershoot | fail | 16.9072 % (at most 15) at ss_rwcs amp=5m; 45 values from 11.991 to 16.907, 15 outside |
| pulse_recovery | pass | 0.000396771 % (at most 1) at ff_rbcs amp=10u; 45 values from 2.2647e-06 to 0.00039677 |
| corners | pass | tt, ss_rwcs, ss_rbcs, ff_rwcs, ff_rbcs |
| pending/overload_cold | fail | nothing fails under the pending row tia:spec:overload_cold: remove the row |
| pending/pulse_lift_cold | fail | nothing fails under the pending row tia:spec:pulse_lift_cold: remove the row |

## Faults

| fault | status | result |
|---|---|---|
| rf_halved | pass | caught by spec:gain: 55.0023 dBohm (at least 56) at ss_rbcs; 5 values from 55.002 to 56.64, 3 outside; its run: spec/gain: 55.0023 dBohm (at least 56) at ss_rbcs; 5 values from 55.002 to 56.64, 3 outside |
| mn1_drain_open | pass | caught by lvs:tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(8.07,17.94) (1 sg13_lv_nmos source/drain), net@(0,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain); its run: lvs/tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(8.07,17.94) (1 sg13_lv_nmos source/drain), net@(0,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain) |
| guard_ring_removed | pass | the command exited with 2 and printed 'guard_ring: FAIL' |
| mcomp_tenth | pass | caught by spec:overload: -2.48767 ohm (at least 10) at ss_rbcs; 5 values from -2.4877 to 7.773, 5 outside; its run: spec/overload: -2.48767 ohm (at least 10) at ss_rbcs; 5 values from -2.4877 to 7.773, 5 outside |
| cpad_dropped | pass | the command exited with 2 and printed 'prediction:cin_fixture:tt:low, not in signoff/pending' |
| pending/rf_halved | fail | nothing fails under the pending row tia:faults:rf_halved: remove the row |

## Loop rows

- stability: loop_phase_margin: worst 45.5 deg at ff_rbcs, 1m (at least 45 deg): met
- stability: loop_gain_margin: worst 12.5 dB at ff_rwcs, 5m (at least 10 dB): met
