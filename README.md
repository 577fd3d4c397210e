# cabsize

cabsize sizes, draws and signs off a compressing transimpedance amplifier (TIA) for a range-finder
receiver on IHP SG13G2 at 1.2 V. The cell `tia` is a cascoded inverter with a feedback resistor and
a compression transistor, after section 2 of "Transimpedance amplifier with a compression stage for
wide dynamic range optical applications" (Atef, Microelectronics Journal, 2015). The photodiode
cathode sits on `in`, so the photocurrent leaves `in` and `out` rises with light. Once the drop
across RF reaches the threshold of Mcomp, Mcomp supplies the photocurrent from `vdd` as a follower,
which keeps `out` monotonic and away from the rails up to 5 mA.

## 1. The cell

The cell has four ports, listed below.

| port | direction | function |
|------|-----------|----------|
| in   | input     | photodiode cathode, self-biased near mid-supply through RF |
| out  | output    | transimpedance output, rising with photocurrent |
| vdd  | supply    | 1.2 V |
| vss  | supply    | ground and substrate |

The cell may also hold Mcc, an sg13_lv_nmos whose gate is `out` and whose source, drain and bulk
sit on `vss`. It adds capacitance at `out` to raise the loop's phase margin at 1 mA, where the
margin and the cold slope pull the lengths of the amplifier and of Mcomp in opposite directions,
at the cost of some peaking at 1 uA. An NMOS on `vss` is used because its capacitance varies
least over the levels that `out` takes (section 8 of "Sizing of the tia"). Its keys `mcc_w`,
`mcc_l` and `mcc_nf` are optional: a sizing without them has no Mcc, and the netlist, the layout
and the LVS netlist then leave it out. The committed sizing has none, because the search does not
size Mcc yet. The layout places Mcc at the left end of the resistor row, where the stack leaves
room, and `sizer/footprint.tcl` and the sizer's model count it as drawn.

Every bias voltage is made inside the cell, so the cell holds no ideal element. The abstract view
is committed as `lef/tia.lef`, and the sign-off compares it with the one just built. Device sizes are
kept in `sizer/tia.sizing`, which the netlist generator and the Magic layout script both read. The
committed sizing is the output of the sizer's search (section 3), and the sign-off holds it equal
to the one that `make size` writes. "Sizing of the tia" in doc/ compares it with the earlier hand
sizing ("Hand sizing of the tia").

## 2. Device tables

The sizer reads device tables that ngspice measures on the kit's own models. `make tables` runs
`tables/sweep.tcl`, which writes one control deck for each corner, temperature and device, runs them as
separate ngspice processes (one thread each, in a run folder each, with the kit's `.spiceinit`),
and writes the files listed below to build/tables. The tables are rebuilt on every run and never
committed.

| file | contents |
|------|----------|
| CORNER_sg13_lv_nmos.csv, CORNER_sg13_lv_pmos.csv | tt, ff and ss from cornerMOSlv.lib at 27 C: per um of width Id, gm, gmb, gds, Cgs (cgs plus cgsol), Cgd (cgd plus cgdol), Cgb, drain and source junction capacitance and drain thermal noise, the parts of the five capacitances that do not grow with the finger count, Vth and Vdsat |
| ss_m40_sg13_lv_nmos.csv, ss_m40_sg13_lv_pmos.csv | mos_ss at -40 C, the TIA's cold slow crossing, with the columns of the 27 C tables |
| ff_125_sg13_lv_nmos.csv, ff_125_sg13_lv_pmos.csv | mos_ff at 125 C, the TIA's hot fast crossing, with the columns of the 27 C tables |
| sf_sg13_lv_nmos.csv, sf_sg13_lv_pmos.csv, fs_sg13_lv_nmos.csv, fs_sg13_lv_pmos.csv | mos_sf (slow NMOS, fast PMOS) and mos_fs (fast NMOS, slow PMOS) at 27 C, the comparator's skewed corners, with the columns of the 27 C tables |
| rppd.csv | res_typ, res_bcs and res_wcs from cornerRES.lib at 27 C: sheet resistance, end resistance, body capacitance per um2 and end capacitance, at widths 0.5, 1 and 2 um |
| rppd_m40.csv, rppd_125.csv | res_typ, res_bcs and res_wcs at -40 C and at 125 C, with the columns of rppd.csv |

The grid runs over finger widths of 0.5, 1, 2, 4, 5 and 10 um, lengths of 0.13, 0.15, 0.18, 0.2,
0.25, 0.35, 0.5, 1, 2 and 4 um, Vsb of 0, 0.3, 0.6 and 0.9 V, Vgs from 0 to 1.2 V (12.5 mV steps to
0.3 V, then 25 mV) and nine values of Vds from 25 mV to 1.2 V. Each point is swept on instances of
two and four fingers of the netlist's form (w, l, ng), so that a device of any finger count is n fw
times the per-um figure plus the remainder. `sizer/tables.tcl` looks figures up at a grid finger
width and length and interpolates in Vsb, Vgs and Vds. Each table's first line names its models and
temperature, and the loader holds it to the table asked for. Any lookup off the grid, any bad table,
and any process and temperature with no table of its own end with a one-line error.

## 3. Sizer

The sizer predicts every figure of a sizing at every corner of the locked specification from the
device tables, the limits file `signoff/tia.limits.toml` and the stated loads of
`benches/tia/fixture.inc`. `tclsh sizer/size.tcl --evaluate SIZING` (`make evaluate` for the
committed sizing) solves the bias and the DC transfer from the tables, runs a nodal small-signal
model of the whole cell, and writes build/size/predictions.csv with the document's equations, the
two-pole form and the refined model side by side, the worst corner of each row, and the rows it
leaves to the sign-off. The prediction check (`make check-prediction`) compares the predictions
with the schematic at every corner, and `make calibrate` keeps each row's model error and
schematic-to-extracted shift in `sizer/calibration.csv` for the search's margins.

`tclsh sizer/size.tcl` (`make size`) searches for the sizing of least cell area that meets every
predicted row with its margin, and writes build/size/tia.sizing and build/size/predictions.csv.
The rows are judged at every condition: the five corners at 27 C and each crossing that an own row
of `signoff/tia.toml` names with a temperature or a supply in `at` and its own `corners` (ss_rwcs
and ss_rbcs at -40 C, ff_rwcs and ff_rbcs at 125 C and 1.08 V). Each condition takes the tables of
its models and temperature and its supply. A corner holds the rows of the limits file, a crossing
only the own rows that name it (overload_cold from the DC transfer, and the pulse proxies where it
holds a pulse row), and both hold the loop rows of section 5.1. A crossing with no calibration
record of its own takes the record of the row of the same figure at its own corner. The
predictions file gives every figure at each crossing beside the five corners, and Mn2's drain to
source voltage at rest and at 5 mA against its saturation voltage with its region.

The area is the footprint that `layout/tia.tcl` draws, predicted by `sizer/footprint.tcl`, and no
candidate larger than the area row is judged. The search steps the stack (a shared length of Mn1
and Mp1 of 0.13, 0.15, 0.18 or 0.25 um, a shared cascode length of 0.13, 0.18 or 0.25 um, finger widths of 5 and 10 um,
the Mn1 width, the Mp1 to Mn1 ratio and a cascode to input ratio of 1 to 5), the level of `vbn`
(Rbn of 8, 16, 24 or 32 um; at 32 um the model puts Mn2 of the committed stack in saturation at rest at every condition but the hot crossing at 1.08 V) and RF at 1, 1.5, 2
and 2.5 times the least length that meets the gain row, the longest first. For each combination
it sizes Mcomp by a bisection on the pulse proxy, a scan and a bisection of its finger count at
seven lengths (0.13 to 0.5 um), and adds Mcc at four levels (none, 8/1 in 8, 16/1 in 8 and 24/1 in
12 um, about 0, 100, 190 and 290 fF). Each margin is three sigma of the row's mismatch spread
(from the kit's mismatch coefficients through the model's sensitivities), plus the model error
and the extraction shift of `sizer/calibration.csv` where they hurt the row. Two pulse proxies at
5 mA rank the candidates: the gain from `in` to `out` of the inverter and cascodes with RF across
them, and the coupling time (Mcomp's Cgs over the gm of Mn1 and Mp1). The loop rows are judged
last, from 1 mA at ff_rwcs, on the stability check's sweep with every fourth point solved and
every point only between two that bracket a crossing of 0 dB or -180 degrees.

The winner is judged on the full DC grid at every condition. The pulse bench then runs on its
schematic at ss_rbcs, ss_rwcs and ff_rwcs and at each crossing that holds a pulse row (63 runs, two
at a time), and the stability check on the same schematic at every condition (`sizer/verify.tcl`).
After a miss the same candidate with the next larger Mcc is verified first, where the model holds
it; otherwise the miss moves the proxy's limit (or the loop row's least predicted margin) past the
missed candidate, for candidates with no more Mcc than it, and the search goes on, for at most four
verifications. The caps (8,000 small-signal evaluations, 8,000 DC solves, 2,000 loop points and
four verifications) count over the whole run, and a cap that is reached, or a search with no
winner, writes the closest candidate with the rows it misses. A candidate that failed at a later
stage of the search is closer than one that failed earlier, and one that met every row but the
loop rows also gets the pulse bench and the stability check. Where that bench misses a pulse row at
the five corners, the signed-off sizing (`--incumbent`, by default `sizer/tia.sizing`) is written
again with its own misses, because it met those rows in its sign-off.
The options `--small-cap` and `--dc-cap` set the first two caps to other counts. For a study,
`--rf-factors` and `--cascode-lengths` narrow those two axes to the listed multiples (at least 1)
and lengths (at least 0.13 um), and `--hold corners` judges the rows of the limits file at the five
corners only, with no crossing and no loop row held, and the pulse bench at those corners only; `--incumbent none` writes the
closest candidate instead of the signed-off sizing. The header of the predictions file counts the
failing candidates by each row that they missed, which names the rows that bind.
The predictions file states the counts, the proxies' limits, the sigmas and the gain that the model
predicts with RF halved.
The files are listed below.

| file | contents |
|------|----------|
| sizer/size.tcl | command line, predictions file and sizing file |
| sizer/search.tcl | the search, its margins, caps, proxies and mismatch sensitivities |
| sizer/footprint.tcl | cell area as `layout/tia.tcl` places the devices |
| sizer/verify.tcl | the pulse bench and the stability check on the schematic of a candidate, at the pulse corners and at each crossing, and their verdicts |
| sizer/model.tcl | the cell's devices, DC solves, nodal model, noise and the two-pole form |
| sizer/solve.tcl | linear, complex and Newton DC solves over table devices |
| sizer/equations.tcl | equations (1) to (9) of the document |
| sizer/corners.tcl | corners and limits, the stated loads, the worst corner of a row |
| sizer/tables.tcl | table loading and interpolation |
| sizer/compare.tcl | predicted against simulated figures, as tables |
| sizer/calibrate.tcl | adds the records of the committed sizing to sizer/calibration.csv from the prediction check, the pulse bench, the last sign-off and the stability check |
| sizer/calibration.csv | model error and extraction shift of each row at each corner, and of each crossing's own rows and loop rows under the crossing's name (ss_rbcs_m40c), one record for each sizing signed off; the search takes the worst (generated, committed) |
| checks/prediction.tcl | the prediction check: gain, bandwidth and Cin against `signoff sim` on the schematic at every corner and crossing, with the other figures and the loop margins reported |
| checks/stability.tcl | the stability check: loop gain broken at the input gates, phase and gain margins (section 5) |
| sizer/benchmark.tcl | wall time of one evaluation against `signoff sim`, with the comparison; a corner whose run only misses rows is timed, and one that did not finish or printed no figure fails |

"Prediction of the hand sizing" in doc/ compares the predictions with the schematic at every
corner and gives the tolerances of the prediction check and the calibration.

`study/` holds the scripts of the sizing studies, and `study/attempts/` the sizings of the
recorded attempts with a record of each one's whole sign-off outside CI, which the rows that are
out of reach name. `tclsh study/attempt_record.tcl TITLE SIZING COMMIT REPORT STABILITY ?ROWS?` writes
such a record from the sign-off report (build/signoff/tia/report.json of the copy where the attempt
was signed off) and the output of `make check-stability` there, with a table of each row of the
comma-separated ROWS at every corner and condition from the values file beside the report
("Sizing of the tia", sections 9 to 11). `tclsh study/overload_split.tcl NETLIST CORNER` splits the
DC slope of `out` from 1 to 10 mA into Mcomp's gate-source part and the amplifier's gain, whose
product over one plus the gain it is (section 11.2).

## 4. Use

Two commands do all set-up and work on a fresh machine, from the project's root.

| command     | what it does |
|-------------|--------------|
| `make`      | device tables, the search, netlists, layouts and the whole sign-off of both cells (`signoff run signoff/tia.toml` and `signoff/comparator.toml`) |
| `make test` | unit tests, own checks and `make`; prints `signoff/pending` and ends with `N passed, N failed` |

Each step of `make test` prints its CPU-minutes (user plus system time of every process it
started) and its count of ngspice runs on its own line, and the total of both stands on the line
before the closing count.

Further targets are `tables`, `size`, `evaluate`, `netlist`, `layout`, `signoff`, `check-guard` (the guard-ring
check), `check-prediction` (the sizer against the schematic), `check-stability` (the loop margins
of the extracted cell of the last whole sign-off), `calibrate` (adds the
committed sizing's records to `sizer/calibration.csv` after a whole sign-off), `oppoint` (the operating point of the committed
sizing against the tables), `characterise` (dense sweeps on the extracted cell at the five
corners, and the plots of doc/figures) and `datasheet` (fills the electrical table of
doc/datasheet.md from the last whole sign-off). `make tables` starts
`JOBS` ngspice runs at once, by default as many as the machine has cores.
CI runs `bash .ci/run`, which installs what the machine lacks and calls `make test`.

To place the cell in an xschem top level, add the `xschem/` folder to `XSCHEM_LIBRARY_PATH` (as
`xschem/xschemrc` does) and instantiate `tia.sym`. The symbol has the ports in, out, vdd and vss,
and its netlist includes `build/netlist/tia.spice`, which `make netlist` writes. `xschem/tia_top.sch`
is a wrapper that places it with a pin on each port.

## 5. Sign-off

The sign-off is the `signoff` command, a required tool. It judges the cell against the locked
specification `signoff/tia.limits.toml` at five corners after Magic RC extraction, and checks DRC,
LVS, extraction, the LEF and the planted faults. Only a last line of `SIGNOFF PASS` is signed off.
The faults "RF halved" and "Mcomp at one tenth" patch the sizing reader `netlist/sizing.tcl`,
which the netlist generator and the layout script share, so they hold for every sizing.
Every figure not yet met and every part not yet built stands in `signoff/pending` with its reason.

### 5.1 Loop margins

The compression regime must stay stable from 1 uA to 5 mA, which no row of the sign-off sees,
because the loop's ringing dies within a few nanoseconds. The stability check (`make
check-stability`, `checks/stability.tcl`) copies the extracted netlist of the last whole sign-off,
breaks the loop at the gate of every finger of Mn1 and Mp1, and runs Tian's two-run probe
(a series voltage, then a shunt current) at the five corners and at 1 uA, 100 uA, 1 mA, 5 mA and
10 mA, one ngspice run and one folder each. It reports the phase margin, the gain margin and the
crossover frequency of each point, and judges the two own rows below on the worst of 1 uA to
5 mA (10 mA is printed only). A miss passes only while `signoff/pending` lists it as
`stability:ROW`. It runs in CI after the sign-off, and the prediction check runs it on the
schematic to compare the sizer's predicted margins. Each crossing that an own row names is judged
as a corner of its own, under its name in the table (ss_rbcs_m40c, ff_rwcs_125c_1v08), by the
check, the prediction check and the sizer's loop verification alike.

| row | figure | limit |
|-----|--------|-------|
| loop_phase_margin | least phase margin, 1 uA to 5 mA, five corners and the crossings | at least 45 deg |
| loop_gain_margin | least gain margin, 1 uA to 5 mA, five corners and the crossings | at least 10 dB |

The phase is kept continuous from 1 kHz, and the gain margin is the least over every crossing of
-180 degrees modulo 360. Two kinds of point have no such crossing, and the check judges them as
follows.

| point | printed | judged |
|-------|---------|--------|
| loop gain below 0 dB over the whole sweep | greatest loop gain and its frequency | meets loop_phase_margin only if the transimpedance with the input gates held still rises at most 2.3 dB above its 1 MHz value (the peaking of a second-order loop at 45 degrees); the check runs that bench at judged photocurrents only |
| phase never reaches -180 degrees below 100 GHz | loop gain at 100 GHz and its fall over the last decade | meets loop_gain_margin only where that loop gain lies at least 10 dB below 0 dB and falls at every step of the last decade |

The second rule is a bound, not a measurement. It assumes that the loop gain goes on falling above
100 GHz, which the cell's parasitic poles make likely but which no run of the check shows. A loop
gain that stays above 0 dB over the sweep, a probe that did not run, an unreadable output and a
missing point fail the check. In the held-gates bench each broken gate takes its DC level from
`in` through 1 Gohm and sits on 1 F, so the follower network (Mcomp, RF and the input
capacitance) is left to move on its own.

The sizer's model treats a point of either kind the same way, with the gates of Mn1 and Mp1 on AC
ground for the held-gates rise. The prediction check prints as a crossing miss every point where
the model finds a crossing of 0 dB or of -180 degrees that the schematic does not, or the other
way round. Such a miss gates nothing, and a corner whose schematic gives no figure for a row is
reported and the check goes on.

## 6. Comparator

The next release adds `comparator`, a continuous-time comparator that follows the TIA and marks
each light pulse for the receiver's time-to-digital converter. Its `out` is high while `inp` is
above the threshold on `inn`. It is a PMOS input pair with NMOS diode loads, a gain stage that
mirrors both load currents onto one node, and three inverters for the 20 fF load, with its bias
made in the cell from rppd. The cell has the ports below.

| port | direction | function |
|------|-----------|----------|
| inp  | input     | signal, from the TIA's `out` |
| inn  | input     | threshold, from the receiver |
| out  | output    | logic output, high while `inp` is above `inn` |
| vdd  | supply    | 1.2 V |
| vss  | supply    | ground and substrate |

The comparator is hand-sized so far ("Hand sizing of the comparator" in doc/). Its files are
listed below.

| file | contents |
|------|----------|
| sizer/comparator.sizing | the hand sizing, read by `netlist/sizing.tcl` as block `comparator` |
| netlist/comparator.tcl | writes build/netlist/comparator.spice, each input device as the two instances that the layout draws |
| layout/comparator.tcl | Magic layout: the pair in common centroid between dummies, a closed p+ guard ring, n-well taps; procedures shared with `layout/tia.tcl` are in `layout/common.tcl` |
| lef/comparator.lef | the LEF that the layout script writes (generated, committed) |
| benches/comparator/ | op, offset, delay, recovery and cin benches and their fixture; the trip point comes from a coarse and a fine sweep of `inp` (`trip.inc`) |
| signoff/comparator.toml | its sign-off, with the locked `signoff/comparator.limits.toml` at seven corners and two thresholds |
| study/comparator/hand_check.tcl | the schematic runs behind the hand sizing's figures |
| study/comparator/runs.tcl | run folders, runs and figures of those two scripts' decks |
| study/comparator/hand_compare.tcl | the input capacitance, the offset sigma, the delay at 10 mV and the dispersion against calculations from the operating point, run by `tests/comparator_hand.test` |

`make` and `make test` build and sign off both cells; `make signoff-comparator` runs `signoff run
signoff/comparator.toml` alone, and `make check-guard` checks the guard ring of both. The TIA's
benches are in benches/tia/.

## 7. Tools

The following tools must be on the machine.

| tool | use |
|------|-----|
| signoff | sign-off of both cells |
| ngspice 45 | benches and device tables, with the kit's OSDI models |
| Magic 8.3 | layout from the kit's device generators, extraction |
| Netgen | LVS, run by signoff |
| xschem 3.4 | symbol and wrapper of the cell (`xschem/`), netlisted in batch by `tests/xschem.test` |
| KLayout with its Python module ($PYTHON_EXE) | EXTBlock step, guard-ring check, DRC run by signoff |
| tclsh 8.6 | netlist generator, table sweep and lookup, sizer, tcltest suites |
| IHP SG13G2 kit in $PDK_ROOT | models, device generators, rule decks |
