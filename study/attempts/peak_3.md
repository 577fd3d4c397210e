<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->
# Attempt record: peaking attempt 3: the stack of attempt 2 with Mcomp at 0.18 um

- Sizing: `study/attempts/peak_3.sizing`.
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
| gain | pass | 64.2679 dBohm (at least 56) at ss_rbcs; 5 values from 64.268 to 66.046 |
| bandwidth | pass | 374.583 MHz (at least 150) at ss_rwcs; 5 values from 374.58 to 437.88 |
| noise | pass | 105.266 nA (at most 200) at ss_rbcs; 5 values from 79.478 to 105.27 |
| overload | pass | 10.5469 ohm (at least 10) at ss_rbcs; 5 values from 10.547 to 13.274 |
| headroom | pass | 95.8454 mV (at least 50) at ss_rwcs; 5 values from 95.845 to 174.04 |
| supply | pass | 1.8816 mA (at most 2.5) at ff_rbcs; 5 values from 0.61434 to 1.8816 |
| area | pass | 1598.644 um2 (at most 2500) at the bounding box of tia |
| settling_low | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| settling_high | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| gain_mismatch | pass | 65.1744 dBohm (at least 56) at tt sample 5; 30 values from 65.174 to 65.413 |
| bandwidth_mismatch | pass | 409.11 MHz (at least 150) at tt sample 16; 30 values from 409.11 to 416.47 |
| noise_mismatch | pass | 93.809 nA (at most 200) at tt sample 5; 30 values from 91.029 to 93.809 |
| overload_mismatch | pass | 12.2073 ohm (at least 10) at tt sample 23; 30 values from 12.207 to 12.419 |
| headroom_mismatch | pass | 129.116 mV (at least 50) at tt sample 12; 30 values from 129.12 to 133.03 |
| supply_mismatch | pass | 1.17244 mA (at most 2.5) at tt sample 17; 30 values from 1.1271 to 1.1724 |
| overload_cold | fail | 7.76911 ohm (at least 10) at ss_rwcs temp=-40; 2 values from 7.7691 to 7.8232, 2 outside |
| pulse_lift_cold | fail | 1.33389 % (at most 1) at ss_rbcs amp=5m temp=-40; 18 values from 0.016093 to 1.3339, 2 outside |
| pulse_undershoot_hot | pass | 11.9286 % (at most 15) at ff_rwcs amp=5m temp=125 vdd=1.08; 18 values from 4.5155 to 11.929 |
| pulse_dip | pass | 0.212428 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.0016632 to 0.21243 |
| pulse_overshoot | pass | 10.6206 % (at most 15) at ss_rbcs amp=10u; 45 values from 0.89945 to 10.621 |
| pulse_ring | pass | 0 % (at most 1) at tt amp=10u; 45 values from 0 to 0 |
| pulse_rail | pass | 90.632 mV (at least 50) at ss_rwcs amp=5m; 45 values from 90.632 to 579.48 |
| pulse_lift | pass | 0.908293 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.0016632 to 0.90829 |
| pulse_undershoot | pass | 11.1594 % (at most 15) at ss_rwcs amp=5m; 45 values from 3.4803 to 11.159 |
| pulse_recovery | pass | 0.00023343 % (at most 1) at ss_rbcs amp=10u; 45 values from 3.4892e-06 to 0.00023343 |
| corners | pass | tt, ss_rwcs, ss_rbcs, ff_rwcs, ff_rbcs |
| pending/pulse_undershoot_hot | fail | nothing fails under the pending row tia:spec:pulse_undershoot_hot: remove the row |

## Values at every corner and condition

### peaking_high (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 3.03029 | 2.99491 | 2.97316 | 3.41528 | 3.40776 |

### peaking_sweep (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| iph=10u | 0.27809 | 0.54873 | 0.58022 | 0.12846 | 0.13299 |
| iph=20u | 0.24094 | 0.50265 | 0.5462 | 0.10146 | 0.11171 |
| iph=50u | 0.11786 | 0.28901 | 0.37516 | 0.02997 | 0.0482 |
| iph=100u | 0.01972 | 0.06822 | 0.13585 | 0.0087 | 0.00685 |
| iph=200u | 0.63165 | 0.94393 | 0.28959 | 0.63329 | 0.35872 |
| iph=500u | 2.84133 | 3.16203 | 2.94837 | 2.48484 | 2.34957 |
| iph=1m | 3.26198 | 3.14641 | 3.04109 | 3.1888 | 3.13629 |
| iph=2m | 3.15444 | 2.7541 | 2.70433 | 3.41131 | 3.38475 |
| iph=5m | 3.03029 | 2.99491 | 2.97316 | 3.41528 | 3.40776 |

### peaking_low (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 0.30373 | 0.57013 | 0.59416 | 0.14883 | 0.14869 |

### overload_10ma (ohm)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 5.31105 | 3.36806 | 3.33169 | 6.62897 | 6.59901 |

### headroom_10ma (mV)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 90.3575 | 64.9264 | 72.615 | 123.61 | 127.794 |

## Faults

| fault | status | result |
|---|---|---|
| rf_halved | fail | no item of spec:gain went from pass to fail; see build/signoff/tia/faults/rf_halved; its run: spec/gain: 58.6364 dBohm (at least 56) at ss_rbcs; 5 values from 58.636 to 60.501 |
| mn1_drain_open | pass | caught by lvs:tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(4.32,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain); its run: lvs/tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(4.32,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain) |
| mcomp_tenth | pass | caught by spec:overload: -0.756933 ohm (at least 10) at ss_rbcs; 5 values from -0.75693 to 5.9389, 5 outside; its run: spec/overload: -0.756933 ohm (at least 10) at ss_rbcs; 5 values from -0.75693 to 5.9389, 5 outside |
| guard_ring_removed | pass | the command exited with 2 and printed 'guard_ring: FAIL' |
| cpad_dropped | pass | the command exited with 2 and printed 'prediction:cin_fixture:tt:low, not in signoff/pending' |

## Loop rows

- stability: loop_phase_margin: worst 48.5 deg at tt, 1m (at least 45 deg), no crossover at ss_rwcs_m40c 5m with the held gates rising 8.67 dB (at most 2.3 dB): missed, listed in signoff/pending
- stability: loop_gain_margin: worst 15.7 dB at ff_rwcs, 5m (at least 10 dB): met
