# Crossings of the tia

## 1. Runs

The five corners of the specification hold the temperature at 27 C and the supply at 1.2 V. The
op, ac and dc benches were run once more, outside CI, on the extracted netlist of the sized cell
at the four crossings listed below, with the sign-off's own command. The sized cell is the one of
"Sizing of the tia" (Mn1 100/0.25 um, RF 1 x 6.83 um, Mcomp 270/0.13 um).

| crossing | command |
|---|---|
| ss_rwcs at -40 C, 1.2 V | `signoff sim signoff/tia.toml op ac dc --corner ss_rwcs --at temp=-40 --samples 0` |
| ss_rbcs at -40 C, 1.2 V | `signoff sim signoff/tia.toml op ac dc --corner ss_rbcs --at temp=-40 --samples 0` |
| ff_rwcs at 125 C, 1.08 V | `signoff sim signoff/tia.toml op ac dc --corner ff_rwcs --at temp=125 --at vdd=1.08 --samples 0` |
| ff_rbcs at 125 C, 1.08 V | `signoff sim signoff/tia.toml op ac dc --corner ff_rbcs --at temp=125 --at vdd=1.08 --samples 0` |

## 2. Results

The following table gives each binding row that these benches feed, beside the worst of the five
corners in the CI sign-off of the same cell.

| row | limit | ss_rwcs, -40 C | ss_rbcs, -40 C | ff_rwcs, 125 C, 1.08 V | ff_rbcs, 125 C, 1.08 V | worst of the five corners |
|---|---|---|---|---|---|---|
| gain (dBohm) | min 56 | 65.95 | 64.28 | 65.56 | 63.93 | 64.26 |
| bandwidth (MHz) | min 150 | 398.2 | 443.2 | 279.0 | 320.3 | 332.1 |
| overload (ohm) | min 10 | 9.48 | 9.25 | 16.31 | 16.23 | 11.83 |
| headroom (mV) | min 50 | 109.4 | 117.0 | 273.1 | 277.8 | 153.4 |
| supply (mA) | max 2.5 | 0.798 | 0.804 | 1.565 | 1.580 | 1.949 |
| peaking_low (dB) | max 1 | 0.39 | 0.38 | 0.00 | 0.00 | 0.22 |
| peaking_sweep (dB, stretch) | max 1 | 5.22 | 5.20 | 5.30 | 5.29 | 6.61 |

The hot crossings meet every binding row. The cold crossings miss the overload row, with a least
slope of 9.25 ohm at ss_rbcs and 9.48 ohm at ss_rwcs, both at 5 mA. The stretch row peaking_sweep
misses at all four, as it does at the corners.

## 3. Rows kept

Every crossing that misses a row is now an own row of `signoff/tia.toml`, judged in CI at its own
corners and condition. The sign-off of the committed cell at commit f015666 (run whole outside CI,
then `make check-stability` and `make calibrate`) gives the figures below, with the pulse bench at
nine amplitudes and the stability check at 1 uA to 5 mA.

| row | crossing | worst figure | limit |
|-----|----------|--------------|-------|
| overload_cold | ss_rwcs, ss_rbcs at -40 C | 9.25 ohm at ss_rbcs (9.48 at ss_rwcs) | at least 10 ohm |
| pulse_lift_cold | ss_rwcs, ss_rbcs at -40 C | 1.008 % at ss_rbcs, 5 mA (0.948 % at ss_rwcs) | at most 1 % |
| pulse_undershoot_hot | ff_rwcs, ff_rbcs at 125 C, 1.08 V | 16.72 % at ff_rwcs, 5 mA (15.10 % at ff_rbcs) | at most 15 % |
| loop_phase_margin | every crossing | 42.4 deg at ff_rwcs and ff_rbcs, 125 C, 1.08 V, 1 mA (46.3 deg at ss, -40 C) | at least 45 deg |
| loop_gain_margin | every crossing | 9.4 dB at ff_rwcs and ff_rbcs, 125 C, 1.08 V, 5 mA (11.7 dB at ss, -40 C) | at least 10 dB |

The sizer judges all five at their crossings, with the tables of mos_ss at -40 C and mos_ff at
125 C. No sizing that it or the three recorded attempts of "Sizing of the tia", section 9, found
meets the two cold rows or the loop rows with every other row held, so those four stand in
`signoff/pending` as out of reach with their best figures. The hot undershoot was met by the three
sizings with a shorter RF of the same document's section 10 (at most 12.37 %), each of a larger
area than the cell, so it stands in `signoff/pending` as missed on the cell and not out of reach.
