<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->
# Attempt record: attempt 1 on the crossing and loop rows: the closest candidate of the search on the calibration of c4c1661

- Sizing: `study/attempts/loop_1.sizing`.
- Run outside CI: `signoff run signoff/tia.toml`, then `make check-stability`, in a copy of commit be00970 whose `sizer/tia.sizing` and `build/size/tia.sizing` were this sizing, after `make netlist layout`.
- Verdict: FAIL.

| check | status | items |
|---|---|---|
| lock | pass | 2 of 2 passed |
| drc | pass | 1 of 1 passed |
| lvs | pass | 1 of 1 passed |
| pex | pass | 1 of 1 passed |
| lef | pass | 3 of 3 passed |
| spec | fail | 24 of 28 passed |
| rebuilt | pass | 2 of 2 passed |
| goals | n/a | 0 of 0 passed |
| faults | open | 4 of 5 passed |

## Rows

| row | status | worst figure |
|---|---|---|
| gain | pass | 64.1772 dBohm (at least 56) at ff_rbcs; 5 values from 64.177 to 65.87 |
| bandwidth | pass | 337.883 MHz (at least 150) at ff_rwcs; 5 values from 337.88 to 426.01 |
| noise | pass | 99.2594 nA (at most 200) at ss_rbcs; 5 values from 73.017 to 99.259 |
| overload | pass | 13.2132 ohm (at least 10) at ss_rbcs; 5 values from 13.213 to 16.248 |
| headroom | pass | 153.749 mV (at least 50) at ss_rwcs; 5 values from 153.75 to 280.9 |
| supply | pass | 2.19298 mA (at most 2.5) at ff_rbcs; 5 values from 1.0668 to 2.193 |
| area | pass | 1755.298 um2 (at most 2500) at the bounding box of tia |
| settling_low | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| settling_high | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| gain_mismatch | pass | 64.9983 dBohm (at least 56) at tt sample 13; 30 values from 64.998 to 65.232 |
| bandwidth_mismatch | pass | 384.891 MHz (at least 150) at tt sample 18; 30 values from 384.89 to 391.21 |
| noise_mismatch | pass | 86.4224 nA (at most 200) at tt sample 3; 30 values from 84.847 to 86.422 |
| overload_mismatch | pass | 15.224 ohm (at least 10) at tt sample 11; 30 values from 15.224 to 15.338 |
| headroom_mismatch | pass | 213.04 mV (at least 50) at tt sample 11; 30 values from 213.04 to 216.37 |
| supply_mismatch | pass | 1.57672 mA (at most 2.5) at tt sample 19; 30 values from 1.5619 to 1.5767 |
| overload_cold | pass | 10.4223 ohm (at least 10) at ss_rbcs temp=-40; 2 values from 10.422 to 10.628 |
| pulse_lift_cold | pass | 0.94077 % (at most 1) at ss_rbcs amp=5m temp=-40; 18 values from 0.015227 to 0.94077 |
| pulse_undershoot_hot | fail | 17.9673 % (at most 15) at ff_rwcs amp=5m temp=125 vdd=1.08; 18 values from 3.7527 to 17.967, 2 outside |
| pulse_dip | pass | 0.252343 % (at most 1) at ss_rwcs amp=5m; 45 values from 0.0062372 to 0.25234 |
| pulse_overshoot | pass | 13.7527 % (at most 15) at ss_rbcs amp=100u; 45 values from 4.7708 to 13.753 |
| pulse_ring | pass | 0 % (at most 1) at tt amp=10u; 45 values from 0 to 0 |
| pulse_rail | pass | 122.555 mV (at least 50) at ss_rwcs amp=5m; 45 values from 122.56 to 473.16 |
| pulse_lift | pass | 0.778027 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.0068042 to 0.77803 |
| pulse_undershoot | fail | 16.349 % (at most 15) at ss_rwcs amp=5m; 45 values from 4.4325 to 16.349, 2 outside |
| pulse_recovery | pass | 0.000200688 % (at most 1) at tt amp=10u; 45 values from 3.1492e-06 to 0.00020069 |
| corners | pass | tt, ss_rwcs, ss_rbcs, ff_rwcs, ff_rbcs |
| pending/overload_cold | fail | nothing fails under the pending row tia:spec:overload_cold: remove the row |
| pending/pulse_lift_cold | fail | nothing fails under the pending row tia:spec:pulse_lift_cold: remove the row |

## Faults

| fault | status | result |
|---|---|---|
| rf_halved | fail | no item of spec:gain went from pass to fail; see build/signoff/tia/faults/rf_halved; its run: spec/gain: 58.6907 dBohm (at least 56) at ss_rbcs; 5 values from 58.691 to 60.311 |
| mn1_drain_open | pass | caught by lvs:tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(9.33,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain); its run: lvs/tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(9.33,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain) |
| mcomp_tenth | pass | caught by spec:overload: -2.29288 ohm (at least 10) at ss_rbcs; 5 values from -2.2929 to 11.235, 3 outside; its run: spec/overload: -2.29288 ohm (at least 10) at ss_rbcs; 5 values from -2.2929 to 11.235, 3 outside |
| guard_ring_removed | pass | the command exited with 2 and printed 'guard_ring: FAIL' |
| cpad_dropped | pass | the command exited with 2 and printed 'prediction:cin_fixture:tt:low, not in signoff/pending' |

## Loop rows

- stability: loop_phase_margin: worst 39.1 deg at ff_rbcs, 1m (at least 45 deg): missed, listed in signoff/pending
- stability: loop_gain_margin: worst 8.2 dB at ff_rwcs, 5m (at least 10 dB), not measured at tt 100u, ss_rwcs 1u, ss_rwcs 100u, ss_rbcs 100u, ff_rwcs 100u, ss_rwcs_m40c 1u, ss_rwcs_m40c 100u, ss_rbcs_m40c 100u, ff_rwcs_125c_1v08 100u, ff_rbcs_125c_1v08 100u: missed, listed in signoff/pending
