<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->
# Attempt record: attempt 2 on the crossing and loop rows: the signed-off sizing with Mcc 24/1 um in 12 fingers

- Sizing: `study/attempts/loop_2.sizing`.
- Run outside CI: `signoff run signoff/tia.toml`, then `make check-stability`, in a copy of commit be00970 whose `sizer/tia.sizing` and `build/size/tia.sizing` were this sizing, after `make netlist layout`.
- Verdict: FAIL.

| check | status | items |
|---|---|---|
| lock | pass | 2 of 2 passed |
| drc | pass | 1 of 1 passed |
| lvs | pass | 1 of 1 passed |
| pex | pass | 1 of 1 passed |
| lef | pass | 3 of 3 passed |
| spec | fail | 22 of 27 passed |
| rebuilt | pass | 2 of 2 passed |
| goals | n/a | 0 of 0 passed |
| faults | open | 4 of 5 passed |

## Rows

| row | status | worst figure |
|---|---|---|
| gain | pass | 64.2625 dBohm (at least 56) at ss_rbcs; 5 values from 64.263 to 65.944 |
| bandwidth | pass | 333.783 MHz (at least 150) at ff_rwcs; 5 values from 333.78 to 390.5 |
| noise | pass | 95.2979 nA (at most 200) at ss_rbcs; 5 values from 74.092 to 95.298 |
| overload | pass | 11.8281 ohm (at least 10) at ss_rbcs; 5 values from 11.828 to 15.036 |
| headroom | pass | 153.397 mV (at least 50) at ss_rwcs; 5 values from 153.4 to 277.48 |
| supply | pass | 1.94828 mA (at most 2.5) at ff_rbcs; 5 values from 0.94197 to 1.9483 |
| area | pass | 1623.013 um2 (at most 2500) at the bounding box of tia |
| settling_low | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| settling_high | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| gain_mismatch | pass | 65.1014 dBohm (at least 56) at tt sample 5; 30 values from 65.101 to 65.335 |
| bandwidth_mismatch | pass | 365.392 MHz (at least 150) at tt sample 16; 30 values from 365.39 to 373.52 |
| noise_mismatch | pass | 85.5287 nA (at most 200) at tt sample 17; 30 values from 82.865 to 85.529 |
| overload_mismatch | pass | 13.9872 ohm (at least 10) at tt sample 2; 30 values from 13.987 to 14.102 |
| headroom_mismatch | pass | 211.873 mV (at least 50) at tt sample 21; 30 values from 211.87 to 214.89 |
| supply_mismatch | pass | 1.39845 mA (at most 2.5) at tt sample 5; 30 values from 1.3811 to 1.3984 |
| overload_cold | fail | 9.24907 ohm (at least 10) at ss_rbcs temp=-40; 2 values from 9.2491 to 9.4791, 2 outside |
| pulse_lift_cold | pass | 0.731357 % (at most 1) at ss_rbcs amp=5m temp=-40; 18 values from 0.012871 to 0.73136 |
| pulse_undershoot_hot | fail | 24.1661 % (at most 15) at ff_rwcs amp=5m temp=125 vdd=1.08; 18 values from 5.7871 to 24.166, 4 outside |
| pulse_dip | pass | 0.225264 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.0056089 to 0.22526 |
| pulse_overshoot | fail | 16.1221 % (at most 15) at ss_rbcs amp=100u; 45 values from 1.8332 to 16.122, 4 outside |
| pulse_ring | pass | 0 % (at most 1) at tt amp=10u; 45 values from 0 to 0 |
| pulse_rail | pass | 142.999 mV (at least 50) at ss_rwcs amp=5m; 45 values from 143 to 477.31 |
| pulse_lift | pass | 0.580689 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.0061026 to 0.58069 |
| pulse_undershoot | fail | 19.9923 % (at most 15) at ss_rwcs amp=5m; 45 values from 6.5735 to 19.992, 7 outside |
| pulse_recovery | pass | 0.000265426 % (at most 1) at ff_rbcs amp=10u; 45 values from 1.5118e-06 to 0.00026543 |
| corners | pass | tt, ss_rwcs, ss_rbcs, ff_rwcs, ff_rbcs |
| pending/pulse_lift_cold | fail | nothing fails under the pending row tia:spec:pulse_lift_cold: remove the row |

## Faults

| fault | status | result |
|---|---|---|
| rf_halved | fail | no item of spec:gain went from pass to fail; see build/signoff/tia/faults/rf_halved; its run: spec/gain: 58.7069 dBohm (at least 56) at ss_rbcs; 5 values from 58.707 to 60.375 |
| mcomp_tenth | pass | caught by spec:overload: -0.85817 ohm (at least 10) at ss_rbcs; 5 values from -0.85817 to 17.164, 3 outside; its run: spec/overload: -0.85817 ohm (at least 10) at ss_rbcs; 5 values from -0.85817 to 17.164, 3 outside |
| mn1_drain_open | pass | caught by lvs:tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(8.07,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain); its run: lvs/tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(8.07,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain) |
| guard_ring_removed | pass | the command exited with 2 and printed 'guard_ring: FAIL' |
| cpad_dropped | pass | the command exited with 2 and printed 'prediction:cin_fixture:tt:low, not in signoff/pending' |

## Loop rows

- stability: loop_phase_margin: worst 43.4 deg at ff_rbcs, 1m (at least 45 deg): missed, listed in signoff/pending
- stability: loop_gain_margin: worst 11.6 dB at ff_rwcs, 5m (at least 10 dB): met
