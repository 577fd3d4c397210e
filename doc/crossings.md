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

The cold miss stays in the sign-off as the own row overload_cold of `signoff/tia.toml`, the least
slope at -40 C at ss_rwcs and ss_rbcs against the same 10 ohm. It stands in `signoff/pending` with
its figure, because the cell has not been mended for it. The sizer's device tables are measured at
27 C only, so the search cannot yet hold a row at -40 C. No row was added for the hot crossings,
which meet every binding row.
