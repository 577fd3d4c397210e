<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->
# Attempt record: RF-halved attempt 1: the least-area sizing with RF at 1.75 times its least length

- Sizing: `study/attempts/rf_175.sizing`.
- Run outside CI: `signoff run signoff/tia.toml`, then `make check-stability`, in a copy of commit f0a23db whose `sizer/tia.sizing` and `build/size/tia.sizing` were this sizing, after `make netlist layout`.
- Verdict: OPEN.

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
| faults | open | 4 of 5 passed |

## Rows

| row | status | worst figure |
|---|---|---|
| gain | pass | 61.3594 dBohm (at least 56) at ss_rbcs; 5 values from 61.359 to 62.993 |
| bandwidth | pass | 383.349 MHz (at least 150) at ff_rwcs; 5 values from 383.35 to 469.7 |
| noise | pass | 125.955 nA (at most 200) at ss_rbcs; 5 values from 93.243 to 125.95 |
| overload | pass | 11.1122 ohm (at least 10) at ss_rbcs; 5 values from 11.112 to 13.939 |
| headroom | pass | 164.395 mV (at least 50) at ss_rwcs; 5 values from 164.4 to 283.16 |
| supply | pass | 2.25889 mA (at most 2.5) at ff_rbcs; 5 values from 1.0847 to 2.2589 |
| area | pass | 1711.203 um2 (at most 2500) at the bounding box of tia |
| settling_low | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| settling_high | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| gain_mismatch | pass | 62.1363 dBohm (at least 56) at tt sample 2; 30 values from 62.136 to 62.453 |
| bandwidth_mismatch | pass | 429.089 MHz (at least 150) at tt sample 23; 30 values from 429.09 to 439.61 |
| noise_mismatch | pass | 110.18 nA (at most 200) at tt sample 2; 30 values from 106.64 to 110.18 |
| overload_mismatch | pass | 13.0368 ohm (at least 10) at tt sample 18; 30 values from 13.037 to 13.122 |
| headroom_mismatch | pass | 220.109 mV (at least 50) at tt sample 18; 30 values from 220.11 to 223.31 |
| supply_mismatch | pass | 1.61703 mA (at most 2.5) at tt sample 12; 30 values from 1.5971 to 1.617 |
| overload_cold | error | out_of_reach of overload_cold: there is no file the closest candidate of the search (study/attempts/loop_1.sizing, 1755.3 um2), signoff run signoff/tia.toml in a copy of f015666 with it as sizer/tia.sizing: 10.42 ohm at ss_rbcs, -40 C, met, with pulse_undershoot missed at 27 C (16.35 % at ss_rwcs, 5 mA) |
| pulse_lift_cold | error | out_of_reach of pulse_lift_cold: there is no file the closest candidate of the search (study/attempts/loop_1.sizing), signoff run signoff/tia.toml in a copy of f015666 with it: 0.941 % at ss_rbcs, -40 C, 5 mA, met, with pulse_undershoot missed at 27 C (16.35 %) |
| pulse_undershoot_hot | error | out_of_reach of pulse_undershoot_hot: there is no file the closest candidate of the search (study/attempts/loop_1.sizing), signoff run signoff/tia.toml in a copy of f015666 with it: 17.97 % at ff_rwcs, 125 C, 1.08 V, 5 mA, missed |
| pulse_dip | pass | 0.357806 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.013024 to 0.35781 |
| pulse_overshoot | pass | 11.9071 % (at most 15) at ff_rbcs amp=2m; 45 values from 4.354 to 11.907 |
| pulse_ring | pass | 0 % (at most 1) at tt amp=10u; 45 values from 0 to 0 |
| pulse_rail | pass | 138.689 mV (at least 50) at ss_rwcs amp=5m; 45 values from 138.69 to 489.86 |
| pulse_lift | pass | 0.842422 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.013369 to 0.84242 |
| pulse_undershoot | pass | 10.3026 % (at most 15) at ss_rwcs amp=5m; 45 values from 4.156 to 10.303 |
| pulse_recovery | pass | 0.000444265 % (at most 1) at ff_rbcs amp=10u; 45 values from 2.7243e-06 to 0.00044427 |
| corners | pass | tt, ss_rwcs, ss_rbcs, ff_rwcs, ff_rbcs |

## Faults

| fault | status | result |
|---|---|---|
| rf_halved | fail | no item of spec:gain went from pass to fail; see build/signoff/tia/faults/rf_halved; its run: spec/gain: 56.0382 dBohm (at least 56) at ss_rbcs; 5 values from 56.038 to 57.655 |
| mcomp_tenth | pass | caught by spec:overload: -1.20913 ohm (at least 10) at ss_rbcs; 5 values from -1.2091 to 15.596, 3 outside; its run: spec/overload: -1.20913 ohm (at least 10) at ss_rbcs; 5 values from -1.2091 to 15.596, 3 outside |
| mn1_drain_open | pass | caught by lvs:tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(8.07,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain); its run: lvs/tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(8.07,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain) |
| guard_ring_removed | pass | the command exited with 2 and printed 'guard_ring: FAIL' |
| cpad_dropped | pass | the command exited with 2 and printed 'prediction:cin_fixture:tt:low, not in signoff/pending' |

## Loop rows

- stability: loop_phase_margin: worst 41.5 deg at ff_rwcs, 1m (at least 45 deg): missed, listed in signoff/pending
- stability: loop_gain_margin: worst 8.7 dB at ff_rwcs, 5m (at least 10 dB), not measured at tt 1u, tt 100u, ss_rwcs 1u, ss_rwcs 100u, ss_rbcs 1u, ss_rbcs 100u, ff_rwcs 1u, ff_rwcs 100u, ff_rbcs 1u, ff_rbcs 100u, ss_rwcs_m40c 1u, ss_rwcs_m40c 100u, ss_rbcs_m40c 1u, ss_rbcs_m40c 100u, ff_rwcs_125c_1v08 1u, ff_rwcs_125c_1v08 100u, ff_rbcs_125c_1v08 1u, ff_rbcs_125c_1v08 100u: missed, listed in signoff/pending
