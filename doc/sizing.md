# Sizing of the tia

## 1. The sized cell

The committed sizing is the output of `make size` (`tclsh sizer/size.tcl`), which searches for
the least cell area that meets every predicted row at every corner with its margin, and then runs
the pulse bench on the winner's schematic. Since the search also judges the crossings and the loop
rows, no candidate meets every row, and the search writes this sizing again (section 9). The table below compares it with the hand sizing that
it replaces. Widths and lengths are in um, and w is the total width over nf fingers.

| device | hand sizing | sized cell |
|--------|-------------|------------|
| Mn1 | 30/0.13, 6 fingers | 100/0.25, 10 fingers |
| Mp1 | 30/0.13, 6 fingers | 80/0.25, 8 fingers |
| Mn2 | 30/0.13, 6 fingers | 100/0.13, 10 fingers |
| Mp2 | 30/0.13, 6 fingers | 80/0.13, 8 fingers |
| RF (rppd) | 1 x 5.2 | 1 x 6.83 |
| Mcomp | 400/0.5, 40 fingers | 270/0.13, 27 fingers |
| Rbn (rppd) | 0.5 x 16 | 0.5 x 8 |
| bias devices, Rbp | as the hand sizing | unchanged |

The stack is wider and longer than the hand sizing, so that the amplifier keeps its gain near the
5 mA point, where `out` is close to `vdd`. Mcomp is short, so that its gate-source capacitance
couples little of the fast edges at `in` into `out`. RF is 2.5 times the least length (2.73 um) that meets
the gain row, and the shorter Rbn raises `vbn` from 0.996 to 1.058 V at ss_rbcs.

## 2. Rows after extraction

The figures below come from the whole sign-off (`signoff run signoff/tia.toml`) of each cell on
its extracted layout. The sized cell's figures are those of the CI run of the commit that made it
the committed sizing, and the hand sizing's are those of the CI run of the commit before. The
following table gives every locked binding row with a figure at each corner.

| row | limit | cell | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|---|---|
| gain (dBohm) | min 56 | sized | 65.16 | 65.94 | 64.26 | 65.93 | 64.26 |
| gain (dBohm) | min 56 | hand | 62.59 | 63.07 | 61.28 | 63.52 | 61.86 |
| bandwidth (MHz) | min 150 | sized | 376.8 | 365.0 | 407.7 | 332.1 | 378.4 |
| bandwidth (MHz) | min 150 | hand | 347.5 | 281.3 | 306.5 | 362.6 | 405.4 |
| noise (nA) | max 200 | sized | 86.2 | 84.6 | 99.8 | 74.0 | 87.0 |
| noise (nA) | max 200 | hand | 108.4 | 96.4 | 113.8 | 102.1 | 120.1 |
| overload (ohm) | min 10 | sized | 14.03 | 11.98 | 11.83 | 15.03 | 15.00 |
| overload (ohm) | min 10 | hand | 14.84 | 13.14 | 12.29 | 16.13 | 15.84 |
| headroom (mV) | min 50 | sized | 213.2 | 153.4 | 160.6 | 273.1 | 277.5 |
| headroom (mV) | min 50 | hand | 221.3 | 201.8 | 220.6 | 248.2 | 256.3 |
| supply (mA) | max 2.5 | sized | 1.390 | 0.942 | 0.949 | 1.932 | 1.949 |
| supply (mA) | max 2.5 | hand | 0.493 | 0.262 | 0.267 | 0.800 | 0.815 |
| peaking_low (dB) | max 1 | sized | 0.07 | 0.22 | 0.21 | 0.01 | 0.00 |
| peaking_low (dB) | max 1 | hand | 0.32 | 0.42 | 0.37 | 0.16 | 0.19 |
| dynamic_range (dB) | min 90 | sized | 98.4 | 96.9 | 95.4 | 100.7 | 99.2 |
| dynamic_range (dB) | min 90 | hand | 96.6 | 96.3 | 94.3 | 98.6 | 96.9 |

Both cells settle without ringing (settling_low and settling_high are 0 % at every corner). The
area row (at most 2500 um2) reads 1623.0 um2 for the sized cell against 1321.6 um2 for the hand
sizing, and the output spread over 30 mismatch seeds at tt is 0.61 mV against 1.29 mV (at most
20 mV). The six mismatch rows of the sized cell hold at every seed. The footprint model of the
sizer predicted the sized cell at 1623.0 um2.

The margins of the sized cell, each taken at the row's worst corner as a share of the limit, are
18 % on overload (11.83 ohm at ss_rbcs), 50 % on noise (99.8 nA at ss_rbcs), 22 % on supply
(1.949 mA at ff_rbcs), 121 % on bandwidth (332.1 MHz at ff_rwcs), 8.26 dB on gain (64.26 dBohm
at ss_rbcs and ff_rbcs), 207 % on headroom (153.4 mV at ss_rwcs) and 35 % on area. The sized
cell draws 2.4 to 3.6 times the hand sizing's supply current, depending on the corner. It spends that current on the
amplifier's gain near 5 mA, which the pulse rows need.

The following table gives the seven pulse rows, each the worst over the nine amplitudes from
10 uA to 5 mA at each corner.

| row | limit | cell | tt | ss_rwcs | ss_rbcs | ff_rwcs | ff_rbcs |
|---|---|---|---|---|---|---|---|
| pulse_dip (%) | max 1 | sized | 0.225 | 0.327 | 0.325 | 0.184 | 0.178 |
| pulse_dip (%) | max 1 | hand | 0.491 | 1.61 | 1.78 | 0.209 | 0.212 |
| pulse_overshoot (%) | max 15 | sized | 12.0 | 10.7 | 11.3 | 13.2 | 13.4 |
| pulse_overshoot (%) | max 15 | hand | 9.2 | 9.91 | 9.46 | 9.89 | 9.71 |
| pulse_ring (%) | max 1 | sized | 0 | 0 | 0 | 0 | 0 |
| pulse_ring (%) | max 1 | hand | 0 | 0 | 0 | 0 | 0 |
| pulse_rail (mV) | min 50 | sized | 167.8 | 127.5 | 135.4 | 216.7 | 221.3 |
| pulse_rail (mV) | min 50 | hand | 183.7 | 133.5 | 149.4 | 222.6 | 230.9 |
| pulse_lift (%) | max 1 | sized | 0.502 | 0.784 | 0.825 | 0.349 | 0.357 |
| pulse_lift (%) | max 1 | hand | 9.17 | 15.9 | 17.3 | 5.07 | 5.26 |
| pulse_undershoot (%) | max 15 | sized | 11.3 | 13.5 | 13.0 | 9.83 | 8.98 |
| pulse_undershoot (%) | max 15 | hand | 38.7 | 37.4 | 32.6 | 42.7 | 38.2 |
| pulse_recovery (%) | max 1 | sized | 0.00024 | 0.00015 | 0.00023 | 0.00014 | 0.00023 |
| pulse_recovery (%) | max 1 | hand | 0.00040 | 0.00008 | 0.00002 | 0.00031 | 0.00024 |

The sized cell meets every pulse row at every corner. The tightest are the lift (0.825 % at
ss_rbcs, 5 mA), the undershoot (13.5 % at ss_rwcs, 5 mA) and the overshoot (13.4 % at ff_rbcs).

The stretch rows overload_10ma (5.26 ohm at ss_rbcs against at least 10 ohm), peaking_high
(6.61 dB at ff_rwcs against at most 1 dB) and peaking_sweep (6.61 dB at ff_rwcs, 5 mA) still miss
and stand in `signoff/pending`, with their cause and three recorded attempts each in section 11.

## 3. Faults on the sized cell

Of the five planted faults, four are caught on the sized cell. With RF halved (1 x 3.415 um) the
gain row still holds, with 58.71 dBohm at ss_rbcs after extraction, against the sizer's
prediction of 57.94 dBohm at the same corner. The fault stands in `signoff/pending` as a listed
miss, because RF is not shortened to catch it. Mcomp at one tenth (3 fingers) fails the overload
row and is caught.

## 4. Pulse proxies

The pulse bench takes about 2.5 s of ngspice for each corner and amplitude, so the search ranks
candidates by two figures of the model at the 5 mA point of its DC solve. The proxy is the gain
from `in` to `out` of the inverter and cascodes with RF across them, at the operating point that
Mcomp leaves them. Because Mcomp carries most of the current at 5 mA, the proxy rises with Mcomp's
width. The coupling time is Mcomp's gate-source capacitance over the summed gm of Mn1 and Mp1.
It grows with Mcomp's width and length and falls with the stack's strength.

The table below gives the proxies and the pulse bench at ss_rbcs for the 17 sizings of
`study/proxy/`, from one run of `tclsh study/proxy_points.tcl`. The lift, the dip and the
undershoot are at 5 mA, and the overshoot is the worst of 20, 50 and 100 uA. Trials a to l vary
the stack width, the Mp1 and cascode ratios, the stack length, RF and Mcomp around the region that
the first search missed. Narrow Mcomp and weak stack are the winners of two earlier forms of the
search, which held the coupling time alone and the gain alone.

| sizing | proxy | coupling time (ps) | dip (%) | lift (%) | undershoot (%) | overshoot (%) |
|---|---|---|---|---|---|---|
| hand | 1.399 | 340.5 | 5.273 | 22.319 | 37.99 | 11.55 |
| first search | 1.471 | 23.4 | 0.405 | 1.021 | 13.55 | 13.72 |
| second search | 1.637 | 22.7 | 0.380 | 0.911 | 14.28 | 13.70 |
| narrow Mcomp | 1.373 | 18.9 | 0.223 | 0.793 | 15.59 | 16.13 |
| weak stack | 2.014 | 63.3 | 1.192 | 2.452 | 13.98 | 9.62 |
| trial a | 2.527 | 16.4 | 0.182 | 0.531 | 10.45 | 13.50 |
| trial b (Mcomp 0.18 um) | 2.559 | 16.4 | 0.115 | 0.600 | 14.98 | 16.67 |
| trial c | 2.258 | 14.0 | 0.152 | 0.458 | 8.26 | 12.55 |
| trial d | 2.114 | 19.2 | 0.220 | 0.621 | 10.12 | 13.31 |
| trial e | 2.315 | 16.9 | 0.192 | 0.582 | 10.37 | 12.36 |
| trial f | 2.313 | 17.5 | 0.243 | 0.685 | 12.28 | 13.24 |
| trial g | 2.349 | 19.3 | 0.218 | 0.633 | 11.18 | 13.76 |
| trial h | 2.115 | 16.4 | 0.118 | 0.417 | 8.77 | 12.27 |
| trial i | 2.644 | 16.1 | 0.177 | 0.508 | 10.54 | 12.73 |
| trial j | 3.141 | 19.5 | 0.240 | 0.591 | 8.68 | 11.09 |
| trial k | 1.799 | 13.2 | 0.113 | 0.477 | 12.70 | 16.42 |
| trial l | 2.625 | 16.0 | 0.150 | 0.460 | 9.82 | 12.61 |

Every sizing with a proxy of at least 2.0 and a coupling time of at most 20 ps met the lift with
0.2 points to spare and the undershoot and overshoot rows, except trial b, whose Mcomp is
0.18 um long (15.0 % undershoot, 16.7 % overshoot). Of the failing sizings, narrow Mcomp and
trial k fail on the proxy, weak stack on the coupling time, and the hand sizing and the two
first search sizings on both. The search therefore starts with a least proxy of 2.0 at ss_rbcs
and ss_rwcs, a greatest coupling time of 20 ps there, and 3.0 and 11 ps at ff_rwcs, where the
amplifier is faster. The ff_rwcs values rest on fewer points: the first search sizing (3.86,
10.7 ps) and narrow Mcomp (3.53, 8.6 ps) met every pulse row there on the schematic, and weak stack
(5.8) missed the lift by 0.08 points. The proxies only rank. Trial b shows that they can pass a
sizing that the pulse bench fails, which the verification of the winner catches.

## 5. Margins and calibration

Each row is held with three sigma of its mismatch spread, the model's error at that corner and
the shift from schematic to extracted netlist, each where it hurts the row. `sizer/calibration.csv`
holds one record for each sizing signed off so far (the hand sizing, the search's first sizing
and the sized cell), and the search takes the worst error and shift over them. The pulse rows
take the shift of the verification corners at the amplitude where the extracted figure is worst.
The lift's largest shift is +0.20 points at ss_rbcs (the search's first sizing, 1.021 % on the
schematic and 1.218 % extracted), while the sized cell moved by +0.05 points (0.775 % and 0.825 %).

The loop of sizing, sign-off and calibration took one round. The search was run with the hand
sizing's and the first sizing's records, the winner was signed off outside CI, and `make
calibrate` added its records. The search then returned the same sizing, so the committed sizing
is a fixed point of the loop.

The sigmas that the sizer predicts at tt agree with the standard deviations of the 30 mismatch
seeds of the sized cell within 11 %, apart from the bandwidth's, which is 40 % high ("Prediction
of the hand sizing", section 7).

## 6. The search run

This section gives the run that first wrote the committed sizing. The search that also judges the
crossings and the loop rows, and writes the same sizing again, is the subject of section 9.

The committed run of `make size` judged 224 stacks in order of their least area. All of them
passed the supply at ff_rbcs, 140 combinations of stack and RF passed the proxy with the widest
Mcomp and got the Mcomp scan, and one candidate reached the small-signal rows and passed them.
It used 1,349 small-signal evaluations and 1,951 DC solves (caps of 3,000 each) and one of its
four pulse verifications. The sigmas of the winner were then added to the margins, and the
winner still held. The run's figures are in the header of build/size/predictions.csv.

One run of `tclsh sizer/size.tcl` on this machine reported 84.9 s for the search, of which 37.8 s
were the 27 pulse runs (two at a time), after 8.9 s of loading the tables. The CI run of the same
commit reported 72.8 s for the search, of which 29.8 s were the pulse runs. Pinned to two cores
(`taskset -c 6,7 tclsh sizer/benchmark.tcl`, one run), the whole `tclsh sizer/size.tcl` took
75.9 s, inside the 2 minutes that the search may take on two cores.

The DC cap of 3,000 solves was sized from these runs. In the CI run the search without its pulse
runs took 43 s (72.8 s less 29.8 s) for 1,951 DC solves, most of them the short warm-started solve
to 5 mA, and 1,349 small-signal evaluations, so the caps bound that part near a minute and leave
room for the 27 pulse runs. The same benchmark run gives the ratio against ngspice. The
five benches (op, ac, noise, dc and cin) of one sizing at five corners took 13.8 s in `signoff
sim`, so ngspice on the search's 1,349 small-signal evaluations, one corner each, would take
about 3,736 s, 49 times the whole search. That estimate counts no DC solve of the search.

## 7. Loop margins and the peaking at 5 mA

The stability check (`make check-stability`) breaks the loop at the gates of the 18 fingers of
Mn1 and Mp1 of the extracted cell, and at the two gates of the schematic, and runs Tian's two-run
probe at each corner and photocurrent. The sizer's nodal model breaks it at the same gates with the
same formula. The table below gives the phase margin and the gain margin (degrees / dB) of the
CI run of commit 7b6a7ce: the extracted cell from `make check-stability`, the schematic from the
prediction check, and the predictions from its `sizer/size.tcl --evaluate`. A gain margin of
none means that the phase does not reach -180 degrees below 100 GHz. The model does not reach
10 mA, where its DC grid ends.

| corner | iph | extracted | schematic | predicted |
|--------|-----|-----------|-----------|-----------|
| tt | 1u | 75.0 / 41.0 | 69.1 / 43.2 | 69.9 / none |
| tt | 100u | 68.3 / 40.2 | 65.5 / 42.6 | 66.6 / none |
| tt | 1m | 40.0 / 12.6 | 42.9 / 18.0 | 46.8 / 32.6 |
| tt | 5m | 58.5 / 9.2 | 58.1 / 11.1 | 63.4 / 14.6 |
| tt | 10m | 86.3 / 10.0 | 82.5 / 10.6 | - |
| ss_rwcs | 1u | 69.7 / 41.9 | 64.5 / 44.3 | 65.4 / none |
| ss_rwcs | 100u | 64.7 / 41.4 | 62.2 / 43.6 | 63.3 / none |
| ss_rwcs | 1m | 43.3 / 12.3 | 45.0 / 15.7 | 48.7 / 23.0 |
| ss_rwcs | 5m | 78.6 / 10.5 | 75.7 / 11.3 | 80.4 / 13.9 |
| ss_rwcs | 10m | 151.0 / 12.3 | 141.5 / 11.7 | - |
| ss_rbcs | 1u | 69.2 / 41.9 | 64.1 / 44.4 | 65.1 / none |
| ss_rbcs | 100u | 61.9 / 41.2 | 59.3 / 43.6 | 60.3 / none |
| ss_rbcs | 1m | 43.5 / 12.6 | 45.3 / 16.1 | 49.1 / 23.9 |
| ss_rbcs | 5m | 79.4 / 10.7 | 76.4 / 11.5 | 81.2 / 14.1 |
| ss_rbcs | 10m | 158.8 / 12.6 | 147.1 / 12.0 | - |
| ff_rwcs | 1u | 81.0 / 41.0 | 73.9 / 42.2 | 74.9 / none |
| ff_rwcs | 100u | 72.4 / 40.1 | 69.6 / 41.7 | 70.7 / none |
| ff_rwcs | 1m | 38.7 / 12.7 | 42.6 / 20.5 | 46.2 / none |
| ff_rwcs | 5m | 47.6 / 8.2 | 49.4 / 11.2 | 55.0 / 15.7 |
| ff_rwcs | 10m | 63.6 / 8.4 | 62.3 / 10.1 | - |
| ff_rbcs | 1u | 80.2 / 41.0 | 73.4 / 42.3 | 74.3 / none |
| ff_rbcs | 100u | 71.5 / 39.8 | 68.0 / 41.8 | 69.1 / none |
| ff_rbcs | 1m | 38.8 / 13.1 | 42.7 / 21.2 | 46.3 / none |
| ff_rbcs | 5m | 47.6 / 8.3 | 49.4 / 11.3 | 55.1 / 15.8 |
| ff_rbcs | 10m | 63.8 / 8.5 | 62.4 / 10.1 | - |

The phase margin misses the 45 degree row at 1 mA at every corner after extraction (38.7
degrees at worst), and the gain margin misses the 10 dB row at 5 mA at tt, ff_rwcs and ff_rbcs
(8.2 dB at worst). Both stand in `signoff/pending`. The crossover frequencies of the model agree
with the schematic within 3 % (1.89 against 1.90 GHz at ss_rwcs and 1 mA), but the model's phase
lags less at high frequency: its worst phase margin of each corner is 3.6 to 3.9 degrees above
the schematic's and its worst gain margin 2.5 to 4.5 dB above, and where its phase reaches -180
degrees below 100 GHz it does so at 1.1 to 2.2 times the schematic's frequency. The model holds
each capacitance as a two-terminal capacitor, with no transcapacitance, which is a likely cause
of the missing lag; that was not tested. `make calibrate` keeps these errors, and the
extraction shifts (-1.7 to -3.9 degrees and -0.8 to -3.0 dB), in `sizer/calibration.csv`. The
search does not hold the two rows yet, because the cell misses the phase margin on the schematic
already, and holding them would move it off the committed sizing; the cell is sized again with
the crossing rows.

The peaking at 5 mA (peaking_high, 6.61 dB at ff_rwcs) comes from the loop's closeness to
instability. `tclsh study/loop_peaking.tcl CORNER` takes |1 + T| from the stability check's runs
and runs the transimpedance of the probed cell twice, once with the gates tied to `in` and once
with them held still (on 1 F, biased from `in` through 1 Gohm). The table below gives its figures
at 5 mA, run in the clone of the same CI run on its extracted cell.

| corner | least of abs(1 + T) | gates tied to in | gates held still |
|--------|---------------------|------------------|------------------|
| ff_rwcs | 0.487 at 4.22 GHz | 6.63 dB at 3.76 GHz | 2.32 dB at 2.00 GHz |
| tt | 0.543 at 3.55 GHz | 5.78 dB at 3.16 GHz | 3.69 dB at 2.11 GHz |
| ss_rbcs | 0.621 at 3.16 GHz | 5.07 dB at 2.66 GHz | 3.81 dB at 2.11 GHz |

With the gates tied the runs repeat the sign-off's peaking (6.61, 5.78 and 5.07 dB). With the
gates held still the amplifier is out of the loop, and what is left, the follower Mcomp from
`out` to `in` with RF, the input capacitance and the load, still rises by 2.3 to 3.8 dB near
2 GHz. Closing the loop adds the factor 1 / abs(1 + T), 6.2 dB at ff_rwcs, near 4 GHz. The review
of the sized cell found a rise of 5.6 dB near 2.4 GHz with the gates held; with the gates held as
here, their capacitance leaves `in` along with them, which lowers that figure.

The stability check now judges a point whose loop gain stays below 0 dB by this held-gates rise,
which must be at most 2.3 dB, and runs the same bench (`stability::held_deck`, which the study
also uses) at every such judged point. At 5 mA the follower network of this cell already rises 2.32 to
3.81 dB with the gates held, so a sizing with a similar follower whose loop gain fell below 0 dB
at 5 mA would miss the phase-margin row there. The model's gain margins shown as none in the
first table are now judged by the bound of the loop gain at 100 GHz, which lies 55.6 to 63.8 dB
below 0 dB and falls over the last decade at every such point (`tclsh sizer/size.tcl --evaluate
sizer/tia.sizing` on commit 59f1eed). The prediction check prints these twelve points as crossing
misses, because the schematic has a gain margin there.

## 8. Compensation capacitor Mcc

Mcc is a MOS gate on `out` that adds capacitance there, to raise the 1 mA phase margin that the
cold slope holds down ("cabsize architecture", section 1.1). The committed sizing
has no Mcc, because the search does not size it yet. This section records the choice of its kind,
and one copy of the committed sizing with Mcc signed off outside CI.

### 8.1 Kind and supply

The capacitance at `out` was measured by an AC run at 1 MHz over the levels that `out` takes from
1 uA to 5 mA (0.38 to 1.13 V) with `tclsh study/mcc_capacitance.tcl`. The table below gives the
least and greatest capacitance over that range and the four conditions, for devices of about
200 fF at tt and 0.75 V.

| device | form (W / L / NF) | least | greatest | greatest over least |
|--------|-------------------|-------|----------|---------------------|
| sg13_lv_nmos, source, drain and bulk on `vss` | 20.5 / 0.8 / 2 | 143.9 fF (ss, -40 C, 0.38 V) | 216.9 fF (ff, 1.13 V) | 1.51 |
| sg13_lv_nmos on `vss`, grid lengths | 16 / 1 / 8 | 124.7 fF (ss, -40 C, 0.38 V) | 209.4 fF (ff, 1.13 V) | 1.68 |
| sg13_lv_nmos on `vss` | 10.2 / 1.6 / 1 | 153.7 fF | 216.4 fF | 1.41 |
| sg13_lv_pmos, source, drain and bulk on `vdd` | 24.5 / 0.8 / 2 | 59.1 fF (above 0.95 V) | 249.0 fF | 4.21 |

The NMOS on `vss` is kept. The PMOS loses its channel as `out` rises and holds only 50 to 64 fF
from 0.95 V up, where the loop margins bind. The NMOS loses capacitance only near its threshold,
at the lowest levels of `out` and most at ss and -40 C, and less so with one long finger than with
several short ones. The sum Cgs + Cgd + Cgb of the model's operating point agrees with the AC
figure within 0.02 %, so the sizer takes Mcc's capacitance from the tables as that sum at its own
bias (the gate at the level of `out`, Vds at the tables' first point of 25 mV). For the 16 / 1 / 8
form at 0.75 V the tables give 192.4 fF against 192.9 fF from the AC run (`points-mcc` in
`tests/table_points.test`). The sizer reads lengths only at grid values, so the search will use
lengths of 1, 2 or 4 um.

### 8.2 A copy with Mcc signed off

The committed sizing with Mcc at 16 / 1 / 8 (`tests/cases/sizing_mcc_200.sizing`) was signed off
whole with `signoff run signoff/tia.toml` in a copy of commit 89b0f5d whose `sizer/tia.sizing` was
that file. DRC, LVS and extraction passed, and every bench and fault ran. The rebuilt check failed,
as it must on a sizing that `make size` did not write. Mcc sits beside the resistor stack, so the
area stayed at 1623.0 um2, which `sizer/footprint.tcl` also predicts (1623.01 um2). Three larger
Mcc forms drawn in the same copy and checked with `--only drc,lvs` gave 1998.5, 2008.3 and
2120 um2 against 1998.46, 2008.27 and 2119.96 um2 from the footprint model
(`tests/footprint.test` holds the first two and the 200 fF form).

The table below compares the worst figure of each row that moved, from the two sign-offs' reports
(the committed cell from the CI run of commit 6a42bef).

| row | committed cell | with Mcc | limit |
|-----|----------------|----------|-------|
| pulse_undershoot | 13.50 % | 18.22 % at ss_rwcs, 5 mA (missed) | at most 15 % |
| pulse_overshoot | 13.36 % | 14.74 % | at most 15 % |
| pulse_lift | 0.825 % | 0.639 % | at most 1 % |
| pulse_dip | 0.326 % | 0.248 % | at most 1 % |
| peaking_low | 0.22 dB | 0.50 dB | at most 1 dB |
| peaking_high (stretch) | 6.61 dB | 4.15 dB | at most 1 dB |
| peaking_sweep (stretch) | 6.61 dB | 4.51 dB | at most 1 dB |
| noise | 99.8 nA | 96.4 nA | at most 200 nA |
| overload_cold | 9.250 ohm | 9.249 ohm | at least 10 ohm |

Gain, bandwidth, overload, headroom, supply and the mismatch rows moved by less than 1 %. The
faults that the committed cell catches were caught again, and RF halved was not caught, as on the
committed cell. Mcc trades the 5 mA peaking for a slower return after the pulse, so this copy
misses the undershoot row at 27 C, which the committed cell meets. The search will have to weigh
that row against the margins when it sizes Mcc.

The loop margins of the extracted copy, from `tclsh checks/stability.tcl --netlist` on its
extracted netlist, are compared below with those of the committed cell (the CI run of commit
6a42bef), with the schematic and the sizer's predictions of the copy (`tclsh
checks/prediction.tcl` and `tclsh sizer/size.tcl --evaluate` in a second copy).

| figure | committed, extracted | with Mcc, extracted | with Mcc, schematic | with Mcc, predicted |
|--------|----------------------|---------------------|---------------------|---------------------|
| least phase margin | 38.7 deg (ff_rwcs, 1 mA) | 41.6 deg (ff_rbcs, 1 mA) | 44.1 deg (ff_rbcs, 1 mA) | 47.0 deg (ff_rbcs) |
| least gain margin | 8.2 dB (ff_rwcs, 5 mA) | 10.4 dB (ff_rwcs, 5 mA) | 13.3 dB (tt, 5 mA) | 16.0 dB (ss_rwcs) |

About 190 fF of Mcc raised the 1 mA phase margin by 2.9 degrees after extraction and brought the
gain margin over its row. At ff_rwcs and 100 uA the extracted copy's phase does not reach
-180 degrees below 100 GHz, where the loop gain lies 60.3 dB below 0 dB and falls 27.2 dB over the
last decade, so the bound of the stability check meets the row there. The model stays optimistic
by 2.9 to 3.2 degrees and 2.5 to 4.4 dB against the schematic, as it does without Mcc.

### 8.3 Supply wiring

`tclsh study/supply_drop.tcl NETLIST` runs the extracted cell at ss_rbcs, -40 C and 5 mA and
reports the greatest drop from the `vdd` pin to the `vdd` terminals of Mp1 and of Mcomp. The
committed cell drops 6.65 mV at Mp1 and 4.40 mV at Mcomp, and the copy with Mcc 6.74 and
4.40 mV. Widening the Metal2 strap on the tap ring, onto which Mp1's sources drop, from 0.3 to
0.5 um left 6.73 mV at Mp1 and the cold slope at 9.249 ohm (`signoff sim signoff/tia.toml dc
--corner ss_rbcs --at temp=-40 --samples 0`), so the wider strap was not kept. The schematic of
the copy gives 9.881 ohm there, so no change of the wiring alone can bring this sizing to the
10 ohm of overload_cold.

## 9. Crossings and loop rows in the search

### 9.1 Conditions

The search judges nine conditions: the five corners and the four crossings that the own rows
overload_cold, pulse_lift_cold and pulse_undershoot_hot name (ss_rwcs and ss_rbcs at -40 C,
ff_rwcs and ff_rbcs at 125 C and 1.08 V). The crossings read the tables mos_ss at -40 C and mos_ff
at 125 C, and rppd at both temperatures. `make tables` writes 17 tables in 2.20 CPU-minutes pinned
to two cores (`/usr/bin/time -v taskset -c 4,5 make tables JOBS=2`, 128.4 s user and 3.9 s system),
against 1.44 CPU-minutes for the seven tables before and a budget of 4.

The model holds at the crossings as it does at the corners. The prediction check on the committed
cell (a whole sign-off of commit f015666 outside CI, then `make calibrate`) gives the errors below,
model against schematic.

| figure | ss_rwcs, -40 C | ss_rbcs, -40 C | ff_rwcs, 125 C, 1.08 V | ff_rbcs, 125 C, 1.08 V |
|--------|----------------|----------------|------------------------|------------------------|
| gain | +0.001 dB | +0.000 dB | -0.007 dB | -0.009 dB |
| bandwidth | -0.70 % | -0.84 % | -1.14 % | -1.35 % |
| least slope | -0.05 % (10.03 ohm) | -0.05 % (9.88 ohm) | +0.04 % | +0.05 % |
| noise | -0.37 % | -0.54 % | -0.86 % | -0.95 % |
| phase margin | +4.47 deg | +4.31 deg | +3.43 deg | +3.38 deg |
| gain margin | +2.12 dB | +2.14 dB | +3.81 dB | +3.87 dB |

The model is as optimistic on the loop margins at the crossings as at the corners. The extraction
shifts of the same sign-off at the crossings are -0.55 and -0.63 ohm on the cold slope, -1.5 to
-2.6 degrees on the phase margin and +0.07 and +0.08 points on the cold lift, and
`sizer/calibration.csv` keeps them under the crossings' names.

Mn2 does not cascode at rest in the committed cell. Its drain-source voltage at rest is 67 to
101 mV against a saturation voltage of 168 to 217 mV at every condition, while at 5 mA it is 491
to 563 mV and saturated (predictions file, rows mn2_rest and mn2_end). With Rbn at 32 um the
model puts Mn2 in saturation at rest at the five corners and the cold crossings (201 mV against
178 mV at tt), but not at 125 C and 1.08 V (204 mV against 213 mV at ff_rwcs), at the cost of
0.19 ohm of cold slope (`tclsh sizer/size.tcl --evaluate` on the committed sizing with Rbn at
32 um).

### 9.2 The search run

`tclsh sizer/size.tcl` on the calibration of the committed cell judged 1,055 stacks in order of
their least area, of which 303 combinations reached the Mcomp scan, 256 candidates the
small-signal rows and 36 the loop rows. None met the phase margin at ff_rwcs and 1 mA with its
margin, and the search stopped at its cap of 8,000 DC solves. The margin of that row is the
model's error (+8.5 %) and the extraction shift (-9.2 %), so a candidate needs about 54.6 degrees
predicted at ff_rwcs. A walk of the same search with caps of 20,000 on the calibration before that
sign-off judged every stack under the area row, and its closest candidate on the phase margin had
50.5 degrees predicted, at 2105.7 um2 (cascodes twice the input devices, Rbn 32 um, RF 4.02 um,
Mcomp 190/0.2 um). Mcc at 290 fF raised the committed sizing's predicted margin at ff_rwcs by 1.7
degrees (46.2 to 48.0), against 4.7 degrees after extraction (attempt 2 below), and left that
candidate's at 50.4 degrees (`tclsh sizer/size.tcl --evaluate` on each sizing).

The closest candidate, which met every other row in the model, then ran the pulse bench on its
schematic and missed pulse_undershoot at 27 C (about 16 % at ss_rbcs and ss_rwcs, 5 mA). Because
the committed sizing met every pulse row at the five corners in its sign-off, the search wrote it
again, so the committed sizing is a fixed point of sizing and calibration after one round. The run
took 329.5 s and 6.8 CPU-minutes pinned to two cores (`/usr/bin/time -f ... taskset -c 4,5 tclsh
sizer/size.tcl`, 400.7 s user and 9.6 s system), over the budget of 6 CPU-minutes for the sizers
of both blocks. With the cascode axis of section 10.5 the run verifies no candidate and takes 4.2
CPU-minutes, inside that budget.

### 9.3 Three recorded attempts

Five rows miss on the committed cell after extraction: overload_cold, pulse_lift_cold,
pulse_undershoot_hot and the two loop rows. Each attempt below was signed off whole outside CI with
`signoff run signoff/tia.toml` in a copy of commit be00970 (the parent of f015666, with the same
netlist generator, layout script, benches and rows) whose `sizer/tia.sizing` and
`build/size/tia.sizing` were the attempt's sizing (`study/attempts/`), and its loop margins came
from `make check-stability` in the same copy. DRC, LVS and extraction passed in each. The rebuilt
checks passed too, because the sizing was copied to build/size/ as well. Each attempt's record,
which the own rows name in their `out_of_reach` lists, is `study/attempts/loop_N.md`, written by
`tclsh study/attempt_record.tcl` from the sign-off report and the stability check of that copy.

| attempt | change |
|---------|--------|
| 1 (`loop_1.sizing`) | the closest candidate of the search before it wrote the committed sizing again: Mn1 120/0.25, Mp1 90/0.25, cascodes as wide, RF 6.75 um, Mcomp 220/0.15 um |
| 2 (`loop_2.sizing`) | the committed sizing with Mcc 24/1 um in 12 fingers (about 290 fF) |
| 3 (`loop_3.sizing`) | the candidate of best predicted phase margin, with Mcc 24/1 um in 12 fingers: Mn1 and Mp1 100/0.25, cascodes 200/0.13, Rbn 32 um, RF 4.02 um, Mcomp 190/0.2 um |

The table below gives the worst figure of each row that moved after extraction.

| row | limit | committed | attempt 1 | attempt 2 | attempt 3 |
|-----|-------|-----------|-----------|-----------|-----------|
| area (um2) | max 2500 | 1623.0 | 1755.3 | 1623.0 | 2200.1 |
| gain (dBohm) | min 56 | 64.26 | 64.18 | 64.26 | 60.20 |
| noise (nA) | max 200 | 99.8 | 99.3 | 95.3 | 146.5 |
| overload (ohm) | min 10 | 11.83 | 13.21 | 11.83 | 14.13 |
| supply (mA) | max 2.5 | 1.949 | 2.193 | 1.948 | 2.179 |
| overload_cold (ohm) | min 10 | 9.25 | 10.42 | 9.25 | 11.14 |
| pulse_lift_cold (%) | max 1 | 1.008 | 0.941 | 0.731 | 0.879 |
| pulse_undershoot_hot (%) | max 15 | 16.72 | 17.97 | 24.17 | 16.22 |
| pulse_overshoot (%) | max 15 | 13.36 | 13.75 | 16.12 | 16.69 |
| pulse_undershoot (%) | max 15 | 13.50 | 16.35 | 19.99 | 16.91 |
| loop_phase_margin (deg) | min 45 | 38.7 | 39.1 | 43.4 | 45.5 |
| loop_gain_margin (dB) | min 10 | 8.2 | 8.2 | 11.6 | 12.5 |
| peaking_low (dB, stretch) | max 1 | 0.22 | 0.34 | 0.64 | 1.24 |
| peaking_high (dB, stretch) | max 1 | 6.61 | 6.79 | 3.18 | 3.00 |

Every attempt that meets one of the five rows gives up pulse_undershoot at 27 C, and attempts 2 and
3 also pulse_overshoot, both rows that the committed cell meets. Attempt 3 met both loop rows, the
cold slope and the cold lift, and missed three pulse rows. No attempt met pulse_undershoot_hot. The
committed cell therefore stays, and four rows stand in `signoff/pending` as out of reach with
these records and their best figures (11.14 ohm, 0.731 %, 45.5 degrees and 12.5 dB). The own rows
overload_cold and pulse_lift_cold carry the records in their `out_of_reach` lists in
`signoff/tia.toml`. pulse_undershoot_hot (best figure here 16.22 %) was later met by the three
sizings with a shorter RF of section 10, so it is not out of reach and carries no such list.

### 9.4 Cause

The levers that raise the 1 mA phase margin all slow the cell's return after a strong pulse.
Wider cascodes and a lower `vbn` move the pole at the cascode nodes up and let Mn2 cascode, and Mcc
makes `out` the dominant node, but each also lowers the loop's damping at 5 mA, where Mcomp carries
the current and the follower network alone sets the return. The undershoot after a 5 mA pulse then
grows by 2.8 to 6.5 points at 27 C. The same levers raise the overshoot at 100 uA, where the loop
gain is highest. The cold rows follow the amplifier's headroom at 5 mA: a longer Mcomp (0.15 um and
up) lowers `out` there and mends the cold slope and lift, but it lowers `out` at 1 mA too and costs
phase margin (ST-5 of the design review). The hot undershoot rises with every change that slows the
return, and at 125 C and 1.08 V `out` has the least room above its baseline, so no attempt met it.
A change of the circuit that damps the follower network at 5 mA without loading the loop at 1 mA,
such as a resistor in Mcomp's gate path, is left to the study of the stretch rows, where the
5 mA peaking has the same cause.

Attempt 3, with RF at 4.02 um (1.5 times its least length), also caught the RF-halved fault, which
the committed cell does not. That fault and the cascode length are the subject of the next study.

## 10. RF's length and the cascode length

This section is the study that "cabsize architecture", section 8.2, asks for before a release, for
the RF-halved fault (TR-7 of the design review) and the cascode length. Every run below is the
sizer on the calibration of commit f0a23db, one run a core, each with its own `--out` folder:

    tclsh sizer/size.tcl --hold corners --rf-factors F --cascode-lengths L --incumbent none --out DIR

`--hold corners` holds the rows of the limits file at the five corners, which are the rows that the
committed cell meets after extraction. It holds no crossing and no loop row, because no candidate
meets the loop rows (section 9), so a search that holds them ends at its cap with no winner. The
pulse bench still runs on each winner's schematic at the three pulse corners.

### 10.1 Area at each RF multiple

With the cascodes at 0.13 um, the least area at each multiple of RF's least length (the length
that meets the gain row with its margin) is given below. The last column counts the failing
candidates of the run by each row that they missed (the header line "failing candidates by missed
row" of the run's predictions file), which names the rows that bind. The RF-halved gain is the
model's least over the five corners.

| RF multiple | least area (um2) | winner | pulse bench | RF halved, model | failing candidates by row |
|---|---|---|---|---|---|
| 1 | none | the closest, 2169.6 um2, misses noise at four corners by up to 35.6 nA at ss_rbcs after its sigmas joined the margins | not run | 50.52 dBohm | pulse_proxy 2600, supply 216, noise 91, gain 23, peaking_low 14 |
| 1.25 | 2105.7 | Mn1 and Mp1 100/0.25, cascodes 200/0.13 each, Rbn 8 um, RF 3.38 um, Mcomp 330/0.13 in 33 | met | 52.13 dBohm | pulse_proxy 1098, supply 69 |
| 1.5 | none through the pulse bench | the first winner, 1755.3 um2 (Mn1 120/0.25, Mp1 90/0.25, cascodes as wide, Rbn 8 um, RF 4.05 um, Mcomp 310/0.13 in 31), missed pulse_lift on the schematic with its margin (0.808 % at ss_rbcs and 5 mA, plus a shift of 0.198); it with Mcc and the next candidates missed pulse_overshoot, until the cap of four verifications | missed | 53.62 dBohm (first winner) | pulse_proxy 12686, supply 553, peaking_low 189 |
| 1.75 | 1711.2 | Mn1 and Mp1 100/0.25, cascodes as wide, Rbn 8 um, RF 4.73 um, Mcomp 340/0.13 in 34 | met | 54.94 dBohm | pulse_proxy 634, supply 25 |
| 2 | 1711.2 | the same stack, RF 5.40 um, Mcomp 320/0.13 in 32 | met | 56.05 dBohm | pulse_proxy 613, supply 25 |
| 2.5 | 1623.0 | the committed sizing (Mn1 100/0.25, Mp1 80/0.25, cascodes as wide, Rbn 8 um, RF 6.83 um, Mcomp 270/0.13 in 27) | met | 57.94 dBohm | pulse_proxy 470, supply 5 |
| 1 to 2.5 | 1623.0 | the committed sizing | met | 57.94 dBohm | pulse_proxy 580, supply 5 |

The search chose 2.5 times the least length because every shorter RF costs area. The pulse proxy,
the gain from `in` to `out` of the inverter and cascodes with RF across them at 5 mA, falls as RF
shortens, and it stops most candidates at every multiple. To hold it with a shorter RF the stack
grows (Mp1 from 80 to 90 or 100 um, and at 1.25 times the cascodes to twice their input devices)
and Mcomp widens (270 to 310 to 340 um). The bias stays at Rbn 8 um at every multiple. At the least
length itself, RF's own noise and that of the wider stack exceed the noise row of 200 nA with its
margin, so no sizing holds. The supply after extraction grows with the stack, from 1.949 mA to 2.21 to 2.28 mA
(section 10.2).

### 10.2 Three attempts with RF halved caught

Each attempt is a sizing of the runs above whose RF halved the model puts under the gain row at
ss_rbcs. Each was signed off whole outside CI, with the fault run, by `signoff run
signoff/tia.toml` and then `make check-stability` in a copy of commit f0a23db whose
`sizer/tia.sizing` and `build/size/tia.sizing` were the attempt's sizing, after `make netlist
layout`. DRC, LVS, extraction, the LEF and the rebuilt checks passed in each. The records are
`study/attempts/rf_175.md`, `rf_150.md` and `rf_125.md`, written by `tclsh
study/attempt_record.tcl` from each copy's sign-off report and stability check. The committed cell's
figures are from the CI run of f0a23db. The three attempts are listed below.

| attempt | sizing | command that wrote it |
|---|---|---|
| 1 | `study/attempts/rf_175.sizing`, RF 4.73 um | `--rf-factors 1.75`, its winner |
| 2 | `study/attempts/rf_150.sizing`, RF 4.05 um | `--rf-factors 1.5`, its first winner, which missed pulse_lift with its margin in the pulse bench |
| 3 | `study/attempts/rf_125.sizing`, RF 3.38 um | `--rf-factors 1.25`, its winner |

The worst figure of every row that the limits file and the own rows judge follows, with the margin
against the committed cell's in brackets (above zero: a larger margin).

| row | limit | cell | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|---|
| area (um2) | max 2500 | 1623.0 | 1711.2 (-88.2) | 1755.3 (-132.3) | 2105.7 (-482.7) |
| gain (dBohm) | min 56 | 64.26 | 61.36 (-2.90) | 60.10 (-4.16) | 58.72 (-5.54) |
| bandwidth (MHz) | min 150 | 332.1 | 383.3 (+51.3) | 410.6 (+78.5) | 423.3 (+91.2) |
| noise (nA) | max 200 | 99.8 | 126.0 (-26.2) | 137.3 (-37.5) | 144.0 (-44.2) |
| overload (ohm) | min 10 | 11.83 | 11.11 (-0.72) | 11.53 (-0.29) | 11.08 (-0.75) |
| headroom (mV) | min 50 | 153.4 | 164.4 (+11.0) | 179.7 (+26.4) | 173.6 (+20.2) |
| supply (mA) | max 2.5 | 1.949 | 2.259 (-0.309) | 2.213 (-0.263) | 2.281 (-0.332) |
| gain_mismatch (dBohm) | min 56 | 65.10 | 62.14 (-2.96) | 60.88 (-4.21) | 59.47 (-5.62) |
| bandwidth_mismatch (MHz) | min 150 | 371.0 | 429.1 (+58.1) | 457.2 (+86.1) | 462.2 (+91.1) |
| noise_mismatch (nA) | max 200 | 87.1 | 110.2 (-23.1) | 121.6 (-34.5) | 127.8 (-40.7) |
| overload_mismatch (ohm) | min 10 | 13.99 | 13.04 (-0.95) | 13.72 (-0.27) | 13.17 (-0.81) |
| headroom_mismatch (mV) | min 50 | 211.3 | 220.1 (+8.8) | 237.6 (+26.3) | 225.9 (+14.6) |
| supply_mismatch (mA) | max 2.5 | 1.402 | 1.617 (-0.215) | 1.588 (-0.186) | 1.627 (-0.225) |
| pulse_dip (%) | max 1 | 0.326 | 0.358 (-0.031) | 0.343 (-0.017) | 0.329 (-0.003) |
| pulse_overshoot (%) | max 15 | 13.36 | 11.91 (+1.46) | 11.99 (+1.38) | 10.34 (+3.03) |
| pulse_rail (mV) | min 50 | 127.5 | 138.7 (+11.2) | 158.3 (+30.8) | 167.0 (+39.5) |
| pulse_lift (%) | max 1 | 0.825 | 0.842 (-0.017) | 0.907 (-0.082) | 0.837 (-0.012) |
| pulse_undershoot (%) | max 15 | 13.50 | 10.30 (+3.19) | 11.64 (+1.86) | 9.28 (+4.22) |
| overload_cold (ohm) | min 10 | 9.25, missed | 8.82 (-0.43), missed | 8.97 (-0.28), missed | 8.60 (-0.65), missed |
| pulse_lift_cold (%) | max 1 | 1.008, missed | 1.016 (-0.008), missed | 1.137 (-0.129), missed | 1.043 (-0.035), missed |
| pulse_undershoot_hot (%) | max 15 | 16.72, missed | 12.37 (+4.35) | 11.96 (+4.76) | 9.15 (+7.57) |
| loop_phase_margin (deg) | min 45 | 38.7, missed | 41.5 (+2.8), missed | 40.3 (+1.6), missed | 42.5 (+3.8), missed |
| loop_gain_margin (dB) | min 10 | 8.2, missed | 8.7 (+0.5), missed | 8.0 (-0.2), missed | 9.7 (+1.5), missed |
| peaking_high (dB, stretch) | max 1 | 6.61, missed | 6.49, missed | 6.94, missed | 5.70, missed |
| overload_10ma (ohm, stretch) | min 10 | 5.26, missed | 4.98, missed | 4.99, missed | 4.59, missed |
| gain with RF halved (dBohm) | caught below 56 | 58.71, not caught | 56.04, not caught | 54.89, caught | 53.66, caught |

Every attempt meets every row that the committed cell meets, with smaller margins on the gain, the
noise, the overload, the supply, the dip and the lift (and on the mismatch rows of the first four),
and larger ones on the bandwidth, the headroom and
the pulse overshoot, rail and undershoot. All three meet pulse_undershoot_hot, which the committed
cell misses, and all three miss overload_cold and pulse_lift_cold by more than the committed cell.
Attempt 1 did not catch the fault, by 0.04 dB. Attempts 2 and 3 caught it.

### 10.3 Decision

No attempt has an area as small as the committed cell's, and each has a smaller margin on the gain,
the noise and the supply, so the least-area cell stays. The fault stands in `signoff/pending` as
`tia:faults:rf_halved` with these three records and the best figure, the committed cell's gain with
RF halved, 58.71 dBohm at ss_rbcs after extraction.

The attempts show that pulse_undershoot_hot is not out of reach. A shorter RF without Mcc lowers
the hot undershoot. It is 16.72 % at 6.83 um and 17.97 % at 6.75 um (attempt 1 of section 9), but
12.37, 11.96 and 9.15 % at 4.73, 4.05 and 3.38 um. Mcc raises it (24.17 % with 290 fF in attempt 2
of section 9). The search's proxy at the hot crossing does not rank this. It is 4.05 for attempt 1,
which meets the row, and 4.12 for the committed cell, which misses it (`search::proxy_solve` at
ff_rwcs, 125 C and 1.08 V on each sizing), so the search does not find these sizings where it holds
the crossings. The row therefore carries no `out_of_reach` list. It stays in `signoff/pending`,
missed on the least-area cell, with this finding left to the next study.

### 10.4 Prediction of the gain with RF halved

The model's gain with RF halved is below the fault run's extracted figure at ss_rbcs on every sizing
signed off:

| sizing | model | fault run | difference |
|---|---|---|---|
| committed | 57.94 | 58.71 | +0.77 dB |
| attempt 1 | 54.94 | 56.04 | +1.10 dB |
| attempt 2 | 53.62 | 54.89 | +1.27 dB |
| attempt 3 | 52.13 | 53.66 | +1.53 dB |
| section 9, attempt 3 | 53.64 | 55.00 | +1.36 dB |

The shorter the halved RF, the larger the difference. Its cause has not been studied. The test
`search-rf-halved-signoff` holds attempt 2's prediction against its fault run within 2 dB, which
also catches an RF halved twice over (about 6 dB). A sizing whose predicted RF-halved gain is within
about 1.5 dB under the row, as attempt 1's was, may still not catch the fault.

### 10.5 Cascode length

With RF at all four multiples, the least area at each cascode length is given below.

| cascode length | least area (um2) | winner | failing candidates by row |
|---|---|---|---|
| 0.13 um | 1623.0 | the committed sizing | pulse_proxy 580, supply 5 |
| 0.18 um | 1739.1 | Mn1 120/0.18, Mp1 90/0.18, cascodes as wide at 0.18 um, Rbn 32 um, RF 6.78 um, Mcomp 340/0.13 in 34 | pulse_proxy 1291, supply 44 |
| 0.25 um | 1852.8 | Mn1 120/0.25, Mp1 90/0.25, cascodes as wide at 0.25 um, Rbn 8 um, RF 5.46 um, Mcomp 300/0.13 in 30, Mcc 8/1 in 8 (about 100 fF); without Mcc it missed pulse_lift in the pulse bench (0.888 % at ss_rbcs and 5 mA with its margin) | pulse_proxy 681, supply 16 |

The pulse proxy binds at every length. A longer cascode does not give a smaller passing cell, so
0.13 um stays. These runs are the measurement that the cascode length needed, and the search now
steps 0.13, 0.18 and 0.25 um by default.

With that axis, `tclsh sizer/size.tcl` (all rows held, caps unchanged) judged 1,985 stacks before
its cap of 8,000 DC solves, against 1,055 with 0.13 um alone. 52 combinations reached the
small-signal rows and all missed peaking_low, so no candidate reached the loop rows or the pulse
bench. The closest candidate missed peaking_low at ss_rwcs and ss_rbcs in the model, so the
committed sizing was written again, as the search now does wherever the closest candidate misses a
row at the five corners, in the model or in its pulse bench. The run took 251.5 s pinned to one
core (`/usr/bin/time taskset -c 7 tclsh sizer/size.tcl`, 247.7 s user and 3.6 s system), because no
pulse bench ran.

## 11. The stretch rows: peaking at 5 mA and the 10 mA overload

This section is the study that "cabsize architecture", section 8.2, asks for before a release, for
the three stretch rows that the committed cell misses: peaking_high (6.61 dB at ff_rwcs), peaking_sweep
(6.61 dB at ff_rwcs and 5 mA, missed from 500 uA up at every corner) and overload_10ma (5.26 ohm at
ss_rbcs). The committed cell's figures come from the CI run of commit 9d5981f.

### 11.1 Probes on the schematic

The probes below are schematic runs of one bench at one corner, `signoff sim signoff/tia.toml BENCH
--schematic --corner CORNER --samples 0`, in copies of commit 9d5981f whose `sizer/tia.sizing` had
the change named and whose netlist was written again with `tclsh netlist/tia.tcl`. Those marked
"ideal" added a SPICE element to the written netlist for the probe only; no such element is drawn
or signed off. The committed cell gives 5.08 dB of peaking at 5 mA and ff_rwcs on its schematic,
against 6.61 dB after extraction.

| change | peaking at 5 mA, ff_rwcs, schematic | peak frequency |
|---|---|---|
| none (committed cell) | 5.08 dB | 4.57 GHz |
| photodiode 0.5 pF, 2 pF (`--at c_pd=...`) | 5.08, 4.90 dB | 5.25, 3.80 GHz |
| load at `out` 50 fF, 200 fF (`--at c_load=...`) | 5.71, 4.01 dB | 4.79, 4.17 GHz |
| Mcomp 400/0.13, 540/0.13, 270/0.18 um | 5.19, 5.00, 5.70 dB | |
| Mcc 24/1 in 12 (about 290 fF), 48/1 in 24 (about 580 fF) | 2.41, 0.96 dB | |
| Mn1 and Mp1 at 0.13, 0.18, 0.35 um | 2.89, 4.02, 6.51 dB | |
| Mp1 and Mp2 at 120, 160 um | 4.34, 3.64 dB | |
| Mn1 and Mp1 at 0.13 um with Mp1 and Mp2 at 160 um | 1.43 dB | |
| ideal resistor of 200 ohm, 1 kohm between `out` and Mcomp's gate | 14.03, 19.85 dB | |
| ideal capacitor of 50, 150 fF from `in` to `out` | 5.24, 5.50 dB | |
| ideal 50 ohm and 1 pF, 30 ohm and 2 pF in series from `in` to ground | 2.99, 1.82 dB | |

The same probes of the worst corners of the binding rows showed the cost of each change that
lowered the peaking. Mcc of 580 fF raised peaking_low to 1.77 dB at ss_rbcs and pulse_undershoot to
27.2 % at ss_rwcs. Mn1 and Mp1 at 0.13 um with the wider PMOS cascode lowered the overload row to
8.41 ohm at ss_rwcs and raised the supply to 3.76 mA at ff_rbcs.

### 11.2 Cause

The peak at 5 mA belongs to the loop that Mcomp closes: the amplifier (Mn1 and Mp1 through the
cascodes into `out`) and the follower Mcomp from `out` back to `in`. Section 7 measured its least
abs(1 + T) of 0.487 at 4.22 GHz on the extracted cell at ff_rwcs, and a rise of 2.3 to 3.8 dB near
2 GHz that is left with the amplifier's gates held still. The input capacitance sets the peak's
frequency but not its height (5.08 dB at 1 pF and 4.90 dB at 2 pF of photodiode). Mcomp's size
barely moves it either (5.00 to 5.70 dB over the three forms), so neither its gate-source
capacitance nor its gm sets the damping. A capacitance across Mcomp's gate and source, which is
also across RF, raises the peak a little. A resistor in its gate path raises it a lot, as a pole
added inside the loop would. A series resistor and capacitor from `in` to ground damps it to
1.82 dB only with 2 pF, twice the photodiode's capacitance. What damps the loop is less gain at `out` near the
crossover: more capacitance there, or a shorter, less resistive stack. The wiring
adds 1.5 dB after extraction at ff_rwcs (5.08 dB on the schematic, 6.61 dB on the extracted cell).

`tclsh study/overload_split.tcl NETLIST ss_rbcs` splits the DC slope of `out` into Mcomp's
gate-source part, d(Vout - Vin)/dI, and the amplifier's gain A = -dVout/dVin. The slope is that part
times A / (1 + A). On the extracted committed cell (the netlist of the CI run of 9d5981f) it gives:

| photocurrent | in | out | slope | Mcomp's part | amplifier gain |
|---|---|---|---|---|---|
| 1 mA | 0.441 V | 0.947 V | 53.5 ohm | 64.8 ohm | 4.77 |
| 5 mA | 0.409 V | 1.039 V | 11.8 ohm | 18.8 ohm | 1.68 |
| 10 mA | 0.376 V | 1.079 V | 5.3 ohm | 11.7 ohm | 0.83 |

Its 10 mA slope, 5.3 ohm, is the sign-off's 5.26 ohm. The test `split-dc10` holds the script's
slope against the dc10 bench within 2 %. Mcomp's part at 10 mA was 11.3 to 12.2 ohm on every
sizing of this section. With about 11.7 ohm, the 10 ohm of overload_10ma needs an amplifier gain
of at least 6 at 10 mA. There `out` is within 65 to 200 mV of `vdd`, so Mp1 and Mp2 are in
triode and the gain stays between 0.2 and 2.5 on every sizing signed off here. A lower `in` (wider
NMOS, narrower PMOS) brings `out` down and raises that gain. A longer Mcomp raises its part. The
first costs supply and area. The second slows the recovery after a pulse, which pulse_lift and
pulse_undershoot judge.

The two stretch rows pull the same figure in opposite directions. Without Mcc, peaking_high rises
with the amplifier's gain at 5 mA: 2.62 dB at a gain of 0.71 (peaking attempt 2), 3.42 dB at 1.19
(peaking attempt 3), 6.61 dB at 1.68 (the committed cell), and 8.94, 9.44 and 10.42 dB at 2.96,
3.41 and 4.40 (overload attempts 1 to 3). The gains are from `study/overload_split.tcl` at ss_rbcs on
each extracted netlist. The overload row at 5 mA, which binds, needs a gain of about 1.1 there with
Mcomp's part of 18.8 ohm. Mcc lowers the peaking at 5 mA with the gain kept, but it moves the peak
to 500 uA and slows the return after a pulse (peaking attempt 1).

### 11.3 Attempts

Each attempt is the committed sizing with the change named, written to `study/attempts/NAME.sizing`
and signed off whole outside CI with `signoff run signoff/tia.toml` and then `make check-stability`
in a clone of commit 9d5981f whose `sizer/tia.sizing` was the attempt's, after `make netlist
layout`. `sizer/tia.sizing` was the only file changed, so the rebuilt check failed in each, as it
must on a sizing that `make size` did not write. The clones held no copy of the locked specification's
folder beside them, so the lock check had nothing to compare. DRC, LVS, extraction and the LEF passed in each, and every
bench and fault ran. Each record `study/attempts/NAME.md` was written by `tclsh
study/attempt_record.tcl` with the rows peaking_high, peaking_sweep, peaking_low, overload_10ma and
headroom_10ma tabulated at every corner and photocurrent. No attempt adds a device. Mcc is already
in the netlist generator, the layout script, the sizer's model and its search.

Records of the peaking rows:

- peak_1: Mcc at 48/1 um in 24 fingers (about 580 fF at `out`), 2221.8 um2: peaking_high 1.10 dB
  at ff_rbcs, peaking_sweep 3.06 dB at ff_rbcs and 500 uA. It gives up pulse_overshoot (19.69 %)
  and pulse_undershoot (24.57 %) and raises peaking_low to 1.09 dB. It meets both loop rows (48.6
  degrees, 15.0 dB).
- peak_2: Mn1 at 50/0.13 um and Mp1 at 80/0.13 um, Mp2 at 160 um, 1598.6 um2: peaking_high 2.62 dB
  at ff_rwcs, peaking_sweep 2.67 dB at ff_rwcs and 2 mA. It gives up the overload row (7.61 ohm at
  ss_rbcs), and overload_cold falls to 4.65 ohm.
- peak_3: peak_2 with Mcomp at 270/0.18 um, 1598.6 um2: peaking_high 3.42 dB at ff_rwcs,
  peaking_sweep 3.42 dB at ff_rwcs and 5 mA. It meets every row at the five corners and
  pulse_undershoot_hot (11.93 %). It has smaller margins on overload (10.55 ohm), headroom (95.8 mV),
  noise (105.3 nA) and pulse_lift (0.908 %). overload_cold falls to 7.77 ohm and pulse_lift_cold
  rises to 1.334 %.

Records of overload_10ma, each holding every binding row at the five corners, the seven pulse rows
and the area:

- over_1: Mn1 and Mn2 at 200 um, Mcomp at 300/0.15 um, 2064.0 um2: 7.22 ohm at ss_rbcs.
- over_2: Mn1 and Mn2 at 260 um, Mp1 and Mp2 at 70 um, Mcomp at 300/0.15 um, 2284.4 um2: 7.65 ohm at
  ss_rbcs.
- over_3: over_2 with Mcomp at 360/0.18 um, 2284.4 um2: 8.28 ohm at ss_rbcs.

The worst figure of each row follows, from each attempt's sign-off report.

| row | limit | cell | peak_1 | peak_2 | peak_3 | over_1 | over_2 | over_3 |
|---|---|---|---|---|---|---|---|---|
| area (um2) | max 2500 | 1623.0 | 2221.8 | 1598.6 | 1598.6 | 2064.0 | 2284.4 | 2284.4 |
| gain (dBohm) | min 56 | 64.26 | 64.30 | 64.27 | 64.27 | 64.22 | 64.19 | 64.18 |
| bandwidth (MHz) | min 150 | 332.1 | 327.7 | 376.0 | 374.6 | 231.3 | 202.0 | 188.3 |
| noise (nA) | max 200 | 99.8 | 89.9 | 106.9 | 105.3 | 71.2 | 63.5 | 60.4 |
| overload (ohm) | min 10 | 11.83 | 11.57 | 7.61, missed | 10.55 | 14.09 | 14.63 | 14.95 |
| headroom (mV) | min 50 | 153.4 | 153.1 | 77.5 | 95.8 | 201.4 | 220.3 | 250.6 |
| supply (mA) | max 2.5 | 1.949 | 1.945 | 1.868 | 1.882 | 2.269 | 2.144 | 2.161 |
| pulse_dip (%) | max 1 | 0.326 | 0.181 | 0.219 | 0.212 | 0.318 | 0.348 | 0.399 |
| pulse_overshoot (%) | max 15 | 13.36 | 19.69, missed | 10.34 | 10.62 | 12.60 | 11.76 | 12.23 |
| pulse_rail (mV) | min 50 | 127.5 | 150.6 | 73.5 | 90.6 | 170.6 | 196.6 | 223.9 |
| pulse_lift (%) | max 1 | 0.825 | 0.474 | 0.752 | 0.908 | 0.779 | 0.822 | 0.961 |
| pulse_undershoot (%) | max 15 | 13.50 | 24.57, missed | 10.34 | 11.16 | 13.90 | 14.31 | 13.81 |
| overload_cold (ohm) | min 10 | 9.25, missed | 8.96, missed | 4.65, missed | 7.77, missed | 11.78 | 12.32 | 12.82 |
| pulse_lift_cold (%) | max 1 | 1.008, missed | 0.599 | 1.176, missed | 1.334, missed | 0.890 | 0.939 | 1.036, missed |
| pulse_undershoot_hot (%) | max 15 | 16.72, missed | 28.84, missed | 6.46 | 11.93 | 14.69 | 13.72 | 15.62, missed |
| loop_phase_margin (deg) | min 45 | 38.7, missed | 48.6 | 55.5 at its crossovers, missed by the held-gates rise of 5.91 to 7.95 dB at 5 mA at ss | 48.5 at its crossovers, missed by the held-gates rise of 8.67 dB at ss_rwcs, -40 C and 5 mA | 33.1, missed | 31.2, missed | 28.5, missed |
| loop_gain_margin (dB) | min 10 | 8.2, missed | 15.0 | 16.5 | 15.7 | 6.6, missed | 6.1, missed | 5.8, missed |
| peaking_low (dB, stretch) | max 1 | 0.22 | 1.09, missed | 0.56 | 0.59 | 0.00 | 0.00 | 0.00 |
| peaking_high (dB, stretch) | max 1 | 6.61 | 1.10 | 2.62 | 3.42 | 8.94 | 9.44 | 10.42 |
| peaking_sweep (dB, stretch) | max 1 | 6.61 | 3.06 | 2.67 | 3.42 | 8.94 | 9.44 | 10.42 |
| overload_10ma (ohm, stretch) | min 10 | 5.26 | 4.96 | 1.87 | 3.33 | 7.22 | 7.65 | 8.28 |
| headroom_10ma (mV, stretch) | min 50 | 113.0 | 114.1 | 57.1 | 64.9 | 150.7 | 167.1 | 195.2 |

The six mismatch rows held in every attempt. The four faults that the committed cell catches were
caught in every attempt but peak_2. There the overload row already failed without a fault, so the
sign-off could not judge mcomp_tenth, and the prediction check failed on the clean sizing, so
cpad_dropped ended in an error. RF halved was caught in no attempt.

### 11.4 Decision

No attempt meets both peaking rows, and none meets overload_10ma, so the committed cell stays.
peaking_high, peaking_sweep and overload_10ma stay in `signoff/pending`, unmet, each naming its
three records and the best figure: 1.10 dB for peaking_high (peak_1), 2.67 dB for peaking_sweep
(peak_2) and 8.28 ohm for overload_10ma (over_3). The rows live in the locked limits file, whose `out_of_reach` lists
are filled from these lines at the next review of the specification.

The overload attempts found a second result. over_1 and over_2 meet overload_cold (11.78 and
12.32 ohm), pulse_lift_cold (0.890 and 0.939 %) and pulse_undershoot_hot (14.69 and 13.72 %), the
three crossing rows that the committed cell misses, with every binding row held. They give up the
loop rows, though: 33.1 and 31.2 degrees at 1 mA and 6.6 and 6.1 dB at 5 mA, against the committed
cell's 38.7 degrees and 8.2 dB. The crossing rows therefore stay out of reach with every other row
held, as their pending rows say, and the trade between them and the loop rows is now measured from
both sides. peak_3 meets every row at the five corners with a smaller area than the committed cell
(1598.6 against 1623.0 um2), but with smaller margins on overload, headroom, noise and pulse_lift. It
has Mp1 wider than Mn1 and the PMOS cascode twice the NMOS one, which lie outside the search's axes
(Mp1 at most Mn1's width, one ratio for both cascodes), so the search could not have found it. That
is left to the search's next change.
