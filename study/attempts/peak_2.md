<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->
# Attempt record: peaking attempt 2: Mn1 and Mp1 at 0.13 um with a wider PMOS cascode

- Sizing: `study/attempts/peak_2.sizing`.
- Run outside CI: `signoff run signoff/tia.toml`, then `make check-stability`, in a copy of commit 9d5981f whose `sizer/tia.sizing` was this sizing, after `make netlist layout`; the sizer's own output and `lef/tia.lef` were left as committed, so the rebuilt check is fail.
- Verdict: FAIL.

| check | status | items |
|---|---|---|
| lock | n/a | 0 of 0 passed |
| drc | pass | 1 of 1 passed |
| lvs | pass | 1 of 1 passed |
| pex | pass | 1 of 1 passed |
| lef | pass | 3 of 3 passed |
| spec | fail | 23 of 27 passed |
| rebuilt | fail | 0 of 2 passed |
| goals | n/a | 0 of 0 passed |
| faults | fail | 2 of 5 passed |

## Rows

| row | status | worst figure |
|---|---|---|
| gain | pass | 64.2661 dBohm (at least 56) at ss_rbcs; 5 values from 64.266 to 66.049 |
| bandwidth | pass | 375.951 MHz (at least 150) at ss_rwcs; 5 values from 375.95 to 438.1 |
| noise | pass | 106.858 nA (at most 200) at ss_rbcs; 5 values from 79.643 to 106.86 |
| overload | fail | 7.60641 ohm (at least 10) at ss_rbcs; 5 values from 7.6064 to 11.713, 2 outside |
| headroom | pass | 77.5211 mV (at least 50) at ss_rwcs; 5 values from 77.521 to 150.52 |
| supply | pass | 1.86819 mA (at most 2.5) at ff_rbcs; 5 values from 0.61212 to 1.8682 |
| area | pass | 1598.644 um2 (at most 2500) at the bounding box of tia |
| settling_low | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| settling_high | pass | 0 % (at most 1) at tt; 5 values from 0 to 0 |
| gain_mismatch | pass | 65.1576 dBohm (at least 56) at tt sample 6; 30 values from 65.158 to 65.364 |
| bandwidth_mismatch | pass | 410.243 MHz (at least 150) at tt sample 7; 30 values from 410.24 to 417.82 |
| noise_mismatch | pass | 94.144 nA (at most 200) at tt sample 13; 30 values from 91.378 to 94.144 |
| overload_mismatch | pass | 10.0333 ohm (at least 10) at tt sample 2; 30 values from 10.033 to 10.271 |
| headroom_mismatch | pass | 106.247 mV (at least 50) at tt sample 2; 30 values from 106.25 to 110.34 |
| supply_mismatch | pass | 1.16954 mA (at most 2.5) at tt sample 18; 30 values from 1.1176 to 1.1695 |
| overload_cold | fail | 4.6549 ohm (at least 10) at ss_rwcs temp=-40; 2 values from 4.6549 to 4.7418, 2 outside |
| pulse_lift_cold | fail | 1.17607 % (at most 1) at ss_rwcs amp=5m temp=-40; 18 values from 0.016877 to 1.1761, 2 outside |
| pulse_undershoot_hot | pass | 6.45698 % (at most 15) at ff_rwcs amp=5m temp=125 vdd=1.08; 18 values from 3.8055 to 6.457 |
| pulse_dip | pass | 0.218567 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.0016623 to 0.21857 |
| pulse_overshoot | pass | 10.3399 % (at most 15) at ss_rbcs amp=10u; 45 values from 0 to 10.34 |
| pulse_ring | pass | 0 % (at most 1) at tt amp=10u; 45 values from 0 to 0 |
| pulse_rail | pass | 73.5117 mV (at least 50) at ss_rwcs amp=5m; 45 values from 73.512 to 578.69 |
| pulse_lift | pass | 0.752066 % (at most 1) at ss_rbcs amp=5m; 45 values from 0.002011 to 0.75207 |
| pulse_undershoot | pass | 10.3433 % (at most 15) at ss_rbcs amp=10u; 45 values from 3.081 to 10.343 |
| pulse_recovery | pass | 0.000278039 % (at most 1) at ff_rbcs amp=10u; 45 values from 2.737e-06 to 0.00027804 |
| corners | pass | tt, ss_rwcs, ss_rbcs, ff_rwcs, ff_rbcs |
| pending/pulse_undershoot_hot | fail | nothing fails under the pending row tia:spec:pulse_undershoot_hot: remove the row |

## Values at every corner and condition

### peaking_high (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 2.2667 | 2.60057 | 2.55343 | 2.62147 | 2.61239 |

### peaking_sweep (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| iph=10u | 0.26477 | 0.52268 | 0.55127 | 0.12307 | 0.12659 |
| iph=20u | 0.22879 | 0.47863 | 0.51835 | 0.09651 | 0.10594 |
| iph=50u | 0.10951 | 0.27187 | 0.35287 | 0.02543 | 0.04338 |
| iph=100u | 0.01089 | 0.05594 | 0.12185 | 0.0 | 0.00079 |
| iph=200u | 0.1735 | 0.3157 | 0.05291 | 0.22807 | 0.06706 |
| iph=500u | 2.24105 | 2.61809 | 2.42017 | 1.89359 | 1.76273 |
| iph=1m | 2.5939 | 2.45875 | 2.40568 | 2.56717 | 2.52008 |
| iph=2m | 2.35021 | 1.94923 | 1.92433 | 2.67402 | 2.65852 |
| iph=5m | 2.2667 | 2.60057 | 2.55343 | 2.62147 | 2.61239 |

### peaking_low (dB)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 0.28918 | 0.54366 | 0.56487 | 0.143 | 0.14192 |

### overload_10ma (ohm)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 3.95942 | 1.90442 | 1.87194 | 5.51345 | 5.48011 |

### headroom_10ma (mV)

| condition | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|
| - | 76.8255 | 57.1188 | 64.9522 | 106.538 | 110.878 |

## Faults

| fault | status | result |
|---|---|---|
| rf_halved | fail | no item of spec:gain went from pass to fail; see build/signoff/tia/faults/rf_halved; its run: spec/gain: 58.6327 dBohm (at least 56) at ss_rbcs; 5 values from 58.633 to 60.501 |
| mcomp_tenth | fail | spec:overload fails without the fault too, so it can catch nothing: list tia:faults:mcomp_tenth as pending until it passes; its run: spec/overload: -0.858781 ohm (at least 10) at ss_rbcs; 5 values from -0.85878 to 4.2579, 5 outside |
| mn1_drain_open | pass | caught by lvs:tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(4.32,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain); its run: lvs/tia: 11 nets in the layout, 10 in the schematic; unmatched nets of the layout: net@(0,17.94) (1 sg13_lv_nmos source/drain), net@(4.32,17.94) (1 sg13_lv_nmos source/drain); unmatched nets of the schematic: n1 (2 sg13_lv_nmos source/drain) |
| guard_ring_removed | pass | the command exited with 2 and printed 'guard_ring: FAIL' |
| cpad_dropped | error | the command fails without the fault: make: *** [Makefile:86: check-prediction] Error 1; see build/signoff/tia/faults/clean-3223aecd.log |

## Loop rows

- stability: loop_phase_margin: worst 55.5 deg at ff_rbcs, 1m (at least 45 deg), no crossover at ss_rwcs 5m with the held gates rising 7.14 dB (at most 2.3 dB), no crossover at ss_rbcs 5m with the held gates rising 5.91 dB (at most 2.3 dB), no crossover at ss_rwcs_m40c 5m with the held gates rising 7.95 dB (at most 2.3 dB), no crossover at ss_rbcs_m40c 5m with the held gates rising 6.71 dB (at most 2.3 dB): missed, listed in signoff/pending
- stability: loop_gain_margin: worst 16.5 dB at ff_rwcs, 5m (at least 10 dB): met
