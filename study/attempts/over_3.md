<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->
# Attempt record: overload attempt 3: the stack of attempt 2 with Mcomp at 360 / 0.18 um

- Sizing: `study/attempts/over_3.sizing`.
- Run outside CI: `signoff run signoff/tia.toml`, then `make check-stability`, in a copy of commit 9d5981f whose `sizer/tia.sizing` was this sizing, after `make netlist layout`; the sizer's own output and `lef/tia.lef` were left as committed, so the rebuilt check is fail.
- Verdict: FAIL.

| check | status | items |
|---|---|---|
| lock | n/a | 0 of 0 passed |
| drc | pass | 1 of 1 passed |
| lvs | pass | 1 of 1 passed |
| pex | pass | 1 of 1 passed |
| lef | pass | 3 of 3 passed |
| spec | fail | 24 of 27 passed |
| rebuilt | fail | 0 of 2 passed |
| goals | n/a | 0 of 0 passed |
| faults | open | 4 of 5 passed |

## Rows

| row | status | worst figure |
|---|---|---|
| gain | pass | 64.1803 dBohm (at least 56) at ff_rbcs; 5 values from 64.18 to 65.867 |
| bandwidth | pass | 188.28 MHz (at least 150) at ff_rwcs; 5 values from 188.28 to 243.75 |
| noise | pass | 60.3709 nA (at most 200) at ss_rbcs; 5 values from 46.459 to 60.371 |
| overload | pass | 14.9483 ohm (at least 10) at ss_rbcs; 5 values from 14.948 to 16.154 |
| headroom | pass | 250.602 mV (at least 50) at ss_rwcs; 5 values from 250.6 to 363.08 |
| supply | pass | 2.1612 mA (at most 2.5) at ff_rbcs; 5 values from 1.0948 to 2.1612 |
| area | pass | 2284.441 um2 (at most 2500) at the bounding box of tia |
| settling_low | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| settling_high | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| gain_mismatch | pass | 65.0193 dBohm (at least 56) at tt sample 25; 30 values from 65.019 to 65.2 |
| bandwidth_mismatch | pass | 212.33 MHz (at least 150) at tt sample 6; 30 values from 212.33 to 216.32 |
| noise_mismatch | pass | 52.6962 nA (at most 200) at tt sample 9; 30 values from 51.36 to 52.696 |
| overload_mismatch | pass | 15.8478 ohm (at least 10) at tt sample 27; 30 values from 15.848 to 15.887 |
| headroom_mismatch | pass | 327.74 mV (at least 50) at tt sample 27; 30 values from 327.74 to 329.89 |
| supply_mismatch | pass | 1.58598 mA (at most 2.5) at tt sample 25; 30 values from 1.5727 to 1.586 |
| overload_cold | pass | 12.8165 ohm (at least 10) at ss_rbcs temp=-40; 2 values from 12.816 to 12.938 |
| pulse_lift_cold | fail | 1.03624 % (at most 1) at ss_rbcs amp=5m temp=-40; 18 values from 0.020811 to 1.0362, 1 outside |
| pulse_undershoot_hot | fail | 15.6212 % (at most 15) at ff_rwcs amp=5m temp=125 vdd=1.08; 18 values from 0.61765 to 15.621, 1 outside |
| pulse_dip | pass | 0.399378 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.011329 to 0.39938 |
| pulse_overshoot | pass | 12.2298 % (at most 15) at ss_rwcs amp=1m; 45 values from 0.63533 to 12.23 |
| pulse_ring | pass | 0 % (at most 1) at tt amp=10u; 45 values from 0 to 0 |
| pulse_rail | pass | 223.931 mV (at least 50) at ss_rwcs amp=5m; 45 values from 223.93 to 420.92 |
| pulse_lift | pass | 0.960542 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.011386 to 0.96054 |
| pulse_undershoot | pass | 13.8093 % (at most 15) at ss_rwcs amp=5m; 45 values from 0.53855 to 13.809 |
| pulse_recovery | pass | 0.00030043 % (at most 1) at ss_rbcs amp=10u; 45 values from 1.5887e-07 to 0.00030043 |
| corners | pass | tt, ss_rwcs, ss_rbcs, ff_rwcs, ff_rbcs |
| pending/overload_cold | fail | nothing fails under the pending row tia:spec:overload_cold: remove the row |

## Values at every corner and condition

### peaking_high (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 8.89117 | 7.41027 | 7.23034 | 10.4196 | 10.3173 |

### peaking_sweep (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| iph=10u | 4e-5 | 2e-5 | 2e-5 | 6e-5 | 4e-5 |
| iph=20u | 3e-5 | 0.0 | 1e-5 | 6e-5 | 3e-5 |
| iph=50u | 0.00068 | 0.16604 | 0.04614 | 1e-5 | 2e-5 |
| iph=100u | 0.39296 | 0.61758 | 0.55012 | 0.42527 | 0.09955 |
| iph=200u | 1.54777 | 1.68047 | 1.30587 | 1.41206 | 1.21576 |
| iph=500u | 4.82201 | 5.26152 | 4.95081 | 4.59445 | 4.32291 |
| iph=1m | 7.14171 | 6.9773 | 6.79607 | 7.23478 | 7.09932 |
| iph=2m | 8.40985 | 7.62197 | 7.45406 | 9.1376 | 9.01303 |
| iph=5m | 8.89117 | 7.41027 | 7.23034 | 10.4196 | 10.3173 |

### peaking_low (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 4e-5 | 3e-5 | 2e-5 | 7e-5 | 4e-5 |

### overload_10ma (ohm)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 9.23916 | 8.42663 | 8.28281 | 9.65936 | 9.60802 |

### headroom_10ma (mV)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 269.335 | 195.166 | 201.28 | 342.35 | 345.896 |

## Faults

| fault | status | result |
|---|---|---|
| rf_halved | fail | no item of spec:gain went from pass to fail; see build/signoff/tia/faults/rf_halved; its run: spec/gain: 58.7704 dBohm (at least 56) at ss_rbcs; 5 values from 58.77 to 60.334 |
| mcomp_tenth | pass | caught by spec:overload: 4.68879 ohm (at least 10) at ss_rbcs; 5 values from 4.6888 to 29.161, 2 outside; its run: spec/overload: 4.68879 ohm (at least 10) at ss_rbcs; 5 values from 4.6888 to 29.161, 2 outside |
| guard_ring_removed | pass | the command exited with 2 and printed 'guard_ring: FAIL' |
| mn1_drain_open | pass | caught by lvs:tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(18.15,17.94) (1 sg13_lv_nmos source/drain), net@(0,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain); its run: lvs/tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(18.15,17.94) (1 sg13_lv_nmos source/drain), net@(0,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain) |
| cpad_dropped | pass | the command exited with 2 and printed 'prediction:cin_fixture:tt:low, not in signoff/pending' |

## Loop rows

- stability: loop_phase_margin: worst 28.5 deg at ff_rwcs, 5m (at least 45 deg): missed, listed in signoff/pending
- stability: loop_gain_margin: worst 5.8 dB at ff_rwcs, 5m (at least 10 dB), not measured at ff_rwcs_125c_1v08 100u: missed, listed in signoff/pending
