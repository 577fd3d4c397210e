# tia: compressing transimpedance front end, IHP SG13G2, 1.2 V

## 1. Description

The tia converts the photocurrent of a photodiode into a voltage over six decades, from 1 uA to
5 mA and beyond, for the receiver of a range finder. Near 1 uA it is a linear transimpedance
amplifier of about 64 dBohm and 330 MHz or more. As the photocurrent grows, a compression
transistor (Mcomp, a follower from `vdd` to `in` driven by `out`) takes over the current, so that
the output keeps rising with the light, without clipping or turning back, up to 10 mA. A CMOS
inverter with NMOS and PMOS cascodes forms the amplifier, and RF (rppd) closes the loop. Every
bias is made inside the cell. The cell occupies 1623.0 um2, guard ring included.

## 2. Ports

The cell has four ports, listed below.

| port | direction | function |
|------|-----------|----------|
| in   | input     | photodiode cathode; the photocurrent leaves this node; self-biased near 0.46 V at tt |
| out  | output    | transimpedance output, rising with photocurrent, from about 0.46 V at rest towards 1.04 V at 10 mA |
| vdd  | supply    | 1.2 V |
| vss  | supply    | ground and substrate |

## 3. Conditions of use

Every figure of this datasheet holds with the loads listed below, which every bench places.

| load | value | node |
|------|-------|------|
| C_PD, photodiode | 1.00 pF | in |
| C_ESD, ESD protection | 0.26 pF | in |
| C_PAD, pad | 0.15 pF | in |
| C_LOAD, next stage (comparator) | 100 fF | out |

A larger capacitance at `out` than C_LOAD is outside these conditions. The supply is 1.2 V. The
five corners of the following table are the conditions of the electrical table, all at 27 C.

| corner | MOS models | rppd | supply | temperature |
|--------|-----------|------|--------|-------------|
| tt | typical | typical | 1.2 V | 27 C |
| ss_rwcs | slow | worst case (high) | 1.2 V | 27 C |
| ss_rbcs | slow | best case (low) | 1.2 V | 27 C |
| ff_rwcs | fast | worst case (high) | 1.2 V | 27 C |
| ff_rbcs | fast | best case (low) | 1.2 V | 27 C |

The crossings of slow models at -40 C and fast models at 125 C with 1.08 V are given in
"Crossings of the tia". The cold slow crossing misses the overload row (9.25 ohm against at least
10 ohm), which stands in the pending list.

## 4. Electrical characteristics

The following table gives every row of the specification and of the project's own rows, on the
extracted layout. Min and max are taken over the five corners (and, for pulse rows, over their
nine amplitudes from 10 uA to 5 mA), or over the 30 mismatch seeds at tt for the mismatch rows.
Typ is the tt figure, or the worst over a row's points at tt. The pulse rows (pulse_dip to
pulse_recovery, pulse_lift_cold and pulse_undershoot_hot) are taken with a 100 ns light pulse
from a 1 uA baseline to each amplitude, with 0.2 ns linear edges and the loads of section 3
(100 fF at `out`). With faster edges (0.1 ns) pulse_undershoot and pulse_lift fail at 5 mA.
The table is filled by
`make datasheet` (`tclsh doc/electrical.tcl`) from the values file of a whole sign-off of the
committed cell, run outside CI on commit f015666, whose cell, benches and rows are those of this
datasheet's commit.

<!-- Written by doc/electrical.tcl from the sign-off's spec/values.csv; do not edit up to the end mark. -->
| row | conditions | min | typ | max | limit | unit | verdict |
|---|---|---|---|---|---|---|---|
| gain | five corners | 64.26 | 65.16 | 65.94 | min 56 | dBohm | met |
| bandwidth | five corners | 332.1 | 376.8 | 407.7 | min 150 | MHz | met |
| noise | five corners | 74.02 | 86.15 | 99.79 | max 200 | nA | met |
| overload | five corners | 11.83 | 14.03 | 15.03 | min 10 | ohm | met |
| headroom | five corners | 153.4 | 213.2 | 277.5 | min 50 | mV | met |
| supply | five corners | 0.9424 | 1.39 | 1.949 | max 2.5 | mA | met |
| area | layout | 1623 |  | 1623 | max 2500 | um2 | met |
| settling_low | five corners | 0 | 0 | 0 | max 1 | % | met |
| settling_high | five corners | 0 | 0 | 0 | max 1 | % | met |
| overload_10ma | five corners | 5.26 | 7.237 | 8.267 | min 10 | ohm | missed (stretch row) |
| headroom_10ma | five corners | 113 | 163.6 | 223 | min 50 | mV | met |
| dynamic_range | five corners | 95.36 | 98.38 | 100.7 | min 90 | dB | met |
| peaking_low | five corners | 0.00338 | 0.06984 | 0.2199 | max 1 | dB | met |
| peaking_high | five corners | 5.071 | 5.781 | 6.608 | max 1 | dB | missed (stretch row) |
| output_spread | tt, 30 seeds | 0.0006141 | 0.0006141 | 0.0006141 | max 0.02 | V | met |
| gain_mismatch | tt, 30 seeds | 65.1 | 65.1 | 65.3 | min 56 | dBohm | met |
| bandwidth_mismatch | tt, 30 seeds | 371 | 371 | 380.3 | min 150 | MHz | met |
| noise_mismatch | tt, 30 seeds | 83.96 | 87.09 | 87.09 | max 200 | nA | met |
| overload_mismatch | tt, 30 seeds | 13.99 | 13.99 | 14.07 | min 10 | ohm | met |
| headroom_mismatch | tt, 30 seeds | 211.3 | 211.3 | 214.8 | min 50 | mV | met |
| supply_mismatch | tt, 30 seeds | 1.384 | 1.402 | 1.402 | max 2.5 | mA | met |
| peaking_sweep | five corners, iph=[10u, 20u, 50u, 100u, 200u, 500u, 1m, 2m, 5m] | 0.01683 | 5.781 | 6.608 | max 1 | dB | missed (stretch row) |
| overload_cold | ss_rwcs, ss_rbcs, temp=-40 | 9.25 |  | 9.48 | min 10 | ohm | missed (pending) |
| pulse_lift_cold | ss_rwcs, ss_rbcs, temp=-40, amp=[10u, 20u, 50u, 100u, 200u, 500u, 1m, 2m, 5m] | 0.01903 |  | 1.008 | max 1 | % | missed (pending) |
| pulse_undershoot_hot | ff_rwcs, ff_rbcs, temp=125, vdd=1.08, amp=[10u, 20u, 50u, 100u, 200u, 500u, 1m, 2m, 5m] | 3.366 |  | 16.72 | max 15 | % | missed (pending) |
| pulse_dip | five corners, amp=[10u, 20u, 50u, 100u, 200u, 500u, 1m, 2m, 5m] | 0.008943 | 0.2254 | 0.3265 | max 1 | % | met |
| pulse_overshoot | five corners, amp=[10u, 20u, 50u, 100u, 200u, 500u, 1m, 2m, 5m] | 4.138 | 11.99 | 13.36 | max 15 | % | met |
| pulse_ring | five corners, amp=[10u, 20u, 50u, 100u, 200u, 500u, 1m, 2m, 5m] | 0 | 0 | 0 | max 1 | % | met |
| pulse_rail | five corners, amp=[10u, 20u, 50u, 100u, 200u, 500u, 1m, 2m, 5m] | 127.5 | 167.8 | 478.1 | min 50 | mV | met |
| pulse_lift | five corners, amp=[10u, 20u, 50u, 100u, 200u, 500u, 1m, 2m, 5m] | 0.008974 | 0.502 | 0.8249 | max 1 | % | met |
| pulse_undershoot | five corners, amp=[10u, 20u, 50u, 100u, 200u, 500u, 1m, 2m, 5m] | 3.821 | 11.32 | 13.5 | max 15 | % | met |
| pulse_recovery | five corners, amp=[10u, 20u, 50u, 100u, 200u, 500u, 1m, 2m, 5m] | 4.803e-06 | 0.0002437 | 0.0002437 | max 1 | % | met |
<!-- End of the part written by doc/electrical.tcl. -->

The sign-off does not judge the supply current with light, because Mcomp draws the photocurrent
from `vdd`. The characterisation (`make characterise`) gives it beside the quiescent current in
the following table, with the transimpedance at 1 MHz at 1 uA and 5 mA and the input noise
density at 1 MHz.

| corner | supply at rest (mA) | supply at 5 mA (mA) | Zt at 1 uA (dBohm) | Zt at 5 mA (dBohm) | noise at 1 MHz (pA per root Hz) | out at 10 mA (V) |
|---|---|---|---|---|---|---|
| tt | 1.390 | 5.824 | 65.16 | 22.94 | 3.44 | 1.036 |
| ss_rwcs | 0.942 | 5.434 | 65.94 | 21.57 | 3.28 | 1.087 |
| ss_rbcs | 0.949 | 5.413 | 64.26 | 21.46 | 3.69 | 1.079 |
| ff_rwcs | 1.932 | 6.348 | 65.93 | 23.54 | 3.24 | 0.982 |
| ff_rbcs | 1.949 | 6.335 | 64.26 | 23.52 | 3.64 | 0.977 |

The transimpedance at 1 uA from the characterisation agrees with the gain row of the sign-off
within 0.01 dB at every corner, and the output at 10 mA with the headroom_10ma row (1.087 V at
ss_rwcs is 113 mV from `vdd`). `tests/characterise.test` compares two more figures on the
schematic at tt: the supply at 5 mA (5.945 mA) agrees with the sizer's table model within 0.02 %,
and the noise density, integrated to the -3 dB point, gives 99.57 nA against the noise bench's
99.09 nA.

## 5. Plots

The plots below come from one run of `make characterise` on the extracted layout.

| plot | file |
|------|------|
| output against photocurrent, five corners | ![DC transfer](figures/dc_transfer.svg) |
| supply current against photocurrent, five corners | ![supply](figures/supply.svg) |
| transimpedance at tt, nine photocurrents from 1 uA to 5 mA | ![transimpedance](figures/zt_tt.svg) |
| phase of the transimpedance at tt | ![phase](figures/phase_tt.svg) |
| input noise current density at 1 uA, five corners | ![noise](figures/noise.svg) |
| output during and after 100 ns pulses of 10 uA, 100 uA, 1 mA and 5 mA at tt, each over its own step | ![pulses](figures/pulse_tt.svg) |

## 6. Layout

The cell is 41.96 um wide and 38.68 um high (1623.0 um2), with the guard ring. The abstract view
is `lef/tia.lef`, whose pins in, out, vdd and vss match the ports above. The layout passes DRC
and LVS, and every row above is judged on its RC extraction.

## 7. Sign-off state

The last line of the sign-off in CI is `SIGNOFF OPEN`. Every row of the specification is met at
the five corners, with the stretch rows overload_10ma, peaking_high and peaking_sweep missed and
listed. The planted fault that halves RF is not caught, because the gain row still holds with RF
halved (58.71 dBohm at ss_rbcs), and stands in the pending list. The own row overload_cold
(the cold crossing) is missed and listed. Only `SIGNOFF PASS` is signed off, so the cell is not
signed off while the pending list holds a row.
