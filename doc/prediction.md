# Prediction of the hand sizing

## 1. The model

The sizer predicts every figure of the tia at every corner from the device tables, the locked
limits file and the stated loads of `benches/tia/fixture.inc`. `tclsh sizer/size.tcl --evaluate
SIZING` writes the predictions to build/size/predictions.csv, and `make evaluate` does so for
the committed sizing in build/evaluate. Each figure is given in three forms, listed in the following table.

| form | what it is |
|------|------------|
| document | equations (1) at low frequency, (2), (4), (5), (6) and (7), r_Comp and the noise of (8) and (9) of "Transimpedance amplifier with a compression stage for wide dynamic range optical applications", with the small-signal parameters of the refined operating point |
| two-pole | the plan's two-node form: Gm of the inverter, the cascode output resistance, RF with Mcomp's Cgs across it, Cin of equation (7) with Mcomp's source junction and half the rppd body, and Cout with C_LOAD, the drains at `out`, Mcomp's gate-drain and gate-bulk capacitance and the other half of the body |
| refined | the model that decides: a nodal solve of the whole cell over its eight inner nodes with every device's gm, gds, gmb, Cgs, Cgd, Cgb and junction capacitances, the rppd bodies and the fixture |

The operating point comes from the tables alone. The bias branches are solved first, because no
signal node reaches them in DC, and then the four signal nodes (`in`, `out` and the two stack
nodes) by a damped Newton solve at each photocurrent. The drain current is a cubic Hermite
through the stored current and its stored slopes (gm across Vgs, gds across Vds, bounded so that
the current never falls as Vds rises), so the DC transfer has no kinks at the grid steps. The DC transfer is solved at every point of the dc
bench's grid, read from `benches/tia/dc.sp`, and the least slope and headroom are taken from it as
the bench takes them. The gain and bandwidth come from the nodal solve at 1 uA with `in` driven,
Cin from the same solve with `out` held (as `benches/tia/cin.sp` measures it), and the noise from the
adjoint of the nodal solve, with the thermal noise of every resistor and the drain noise of every
device from the tables, integrated from 10 kHz to the corner's own predicted bandwidth.

The rows that the model does not predict are marked "not predicted" in the predictions file with
their reason. They are the layout area, settling, the stretch rows beyond 5 mA, the dynamic range,
the peaking at 5 mA and the mismatch spread.

## 2. Predicted against simulated

The tables below compare the predictions with the schematic at each corner. All figures come from
one run of `tclsh sizer/benchmark.tcl`, which runs `signoff sim signoff/tia.toml op ac noise dc
cin --schematic --samples 0 --corner NAME` at each corner, then `tclsh sizer/size.tcl --evaluate
sizer/tia.sizing`, and prints the tables with `tclsh sizer/compare.tcl`. The runs leave out the
30 mismatch samples, which do not change the nominal figures (the runs with samples gave the same
62.111 dBohm, 432.98 MHz and 126.93 nA at tt). Gain and peaking differences are in dB, the others
in percent of the simulated figure.

At tt:

| figure | simulated | refined | difference | two-pole | difference | document | difference |
|--------|-----------|---------|------------|----------|------------|----------|------------|
| gain (dBohm) | 62.11 | 62.11 | -0.00 dB | 62.17 | +0.06 dB | 62.86 | +0.75 dB |
| bandwidth (MHz) | 433 | 431.5 | -0.3 % | 456.6 | +5.5 % | 6605 | +1425.4 % |
| peaking (dB) | 0.7122 | 0.6945 | -0.02 dB | - | - | - | - |
| Cin (pF) | 1.748 | 1.748 | +0.0 % | 1.725 | -1.3 % | 1.484 | -15.1 % |
| noise (nA) | 126.9 | 123 | -3.1 % | - | - | 4471 | +3422.1 % |
| slope (ohm) | 15.21 | 15.2 | -0.1 % | - | - | 70.02 | +360.5 % |
| headroom (mV) | 218.1 | 218.1 | +0.0 % | - | - | - | - |
| supply (mA) | 0.5018 | 0.5018 | +0.0 % | - | - | - | - |

At ss_rwcs:

| figure | simulated | refined | difference | two-pole | difference | document | difference |
|--------|-----------|---------|------------|----------|------------|----------|------------|
| gain (dBohm) | 62.62 | 62.61 | -0.00 dB | 62.68 | +0.06 dB | 63.67 | +1.06 dB |
| bandwidth (MHz) | 345.1 | 343.9 | -0.4 % | 358.4 | +3.8 % | 8158 | +2263.8 % |
| peaking (dB) | 0.7209 | 0.7055 | -0.02 dB | - | - | - | - |
| Cin (pF) | 1.743 | 1.743 | +0.0 % | 1.72 | -1.3 % | 1.479 | -15.1 % |
| noise (nA) | 112.7 | 109.9 | -2.5 % | - | - | 7571 | +6619.0 % |
| slope (ohm) | 13.53 | 13.52 | -0.1 % | - | - | 60.8 | +349.2 % |
| headroom (mV) | 199 | 199 | -0.0 % | - | - | - | - |
| supply (mA) | 0.265 | 0.265 | -0.0 % | - | - | - | - |

At ss_rbcs:

| figure | simulated | refined | difference | two-pole | difference | document | difference |
|--------|-----------|---------|------------|----------|------------|----------|------------|
| gain (dBohm) | 60.73 | 60.72 | -0.00 dB | 60.8 | +0.08 dB | 62.01 | +1.29 dB |
| bandwidth (MHz) | 378 | 376.5 | -0.4 % | 391.2 | +3.5 % | 9444 | +2398.4 % |
| peaking (dB) | 0.6335 | 0.6085 | -0.03 dB | - | - | - | - |
| Cin (pF) | 1.742 | 1.743 | +0.0 % | 1.72 | -1.3 % | 1.479 | -15.1 % |
| noise (nA) | 133.6 | 130.3 | -2.5 % | - | - | 9391 | +6927.8 % |
| slope (ohm) | 12.72 | 12.73 | +0.1 % | - | - | 42.69 | +235.6 % |
| headroom (mV) | 218.1 | 218 | -0.0 % | - | - | - | - |
| supply (mA) | 0.2704 | 0.2704 | -0.0 % | - | - | - | - |

At ff_rwcs:

| figure | simulated | refined | difference | two-pole | difference | document | difference |
|--------|-----------|---------|------------|----------|------------|----------|------------|
| gain (dBohm) | 63.1 | 63.1 | -0.00 dB | 63.19 | +0.09 dB | 63.62 | +0.52 dB |
| bandwidth (MHz) | 455.4 | 453.5 | -0.4 % | 489.4 | +7.5 % | 4759 | +945.0 % |
| peaking (dB) | 0.5399 | 0.526 | -0.01 dB | - | - | - | - |
| Cin (pF) | 1.754 | 1.754 | +0.0 % | 1.73 | -1.3 % | 1.49 | -15.1 % |
| noise (nA) | 119.9 | 116.5 | -2.8 % | - | - | 2355 | +1863.8 % |
| slope (ohm) | 16.54 | 16.54 | -0.0 % | - | - | 106.7 | +545.3 % |
| headroom (mV) | 244.8 | 244.8 | +0.0 % | - | - | - | - |
| supply (mA) | 0.8201 | 0.8204 | +0.0 % | - | - | - | - |

At ff_rbcs:

| figure | simulated | refined | difference | two-pole | difference | document | difference |
|--------|-----------|---------|------------|----------|------------|----------|------------|
| gain (dBohm) | 61.35 | 61.35 | -0.00 dB | 61.44 | +0.09 dB | 61.96 | +0.61 dB |
| bandwidth (MHz) | 513 | 511 | -0.4 % | 549.1 | +7.0 % | 5583 | +988.3 % |
| peaking (dB) | 0.5962 | 0.5802 | -0.02 dB | - | - | - | - |
| Cin (pF) | 1.754 | 1.754 | +0.0 % | 1.73 | -1.3 % | 1.489 | -15.1 % |
| noise (nA) | 142.8 | 137.7 | -3.5 % | - | - | 2964 | +1976.1 % |
| slope (ohm) | 16.28 | 16.27 | -0.0 % | - | - | 75.06 | +361.1 % |
| headroom (mV) | 252.6 | 252.6 | +0.0 % | - | - | - | - |
| supply (mA) | 0.8356 | 0.8358 | +0.0 % | - | - | - | - |

The refined model stays within 0.01 dB on gain, 0.4 % on bandwidth, 0.1 % on Cin, 3.5 % on
noise, 0.1 % on the least slope, 0.1 % on headroom and 0.04 % on supply at every corner. No
figure misses by more than half of the specification's tolerance (gain 1 dB, bandwidth 30 %, Cin
20 %) or by more than 10 % on noise, slope or supply.

## 3. Terms found

The first version of the model had no gate-bulk capacitance, because the device tables did not
hold one. With it, the refined bandwidth was 5.7 to 9.8 % high and the two-pole bandwidth 13.8 to
14.8 % high at the five corners, the peaking at tt 0.19 dB against 0.71 dB simulated, and the noise
3.6 to 8.2 % high (134.6 nA against 126.9 nA at tt). These figures come from the same evaluation with
Mcomp's gate-bulk capacitance set to zero, a probe run outside the project that is not committed.
Mcomp sits in depletion at rest (Vgs about 1 mV, Vsb 0.57 V), where most of its 200 um2 gate
couples to the bulk. The kit's model reports 201.9 fF of Cgb for Mcomp at tt and 1 uA (an
operating-point run of ngspice with `show ... : cgb`), against 164 fF of Cgs and 147 fF of Cgd.
That capacitance loads `out` to `vss` and is 41 % of Cout. The table sweep now saves cgb as a
column (per um of width, with its edge part), `tests/table_points.test` holds it against an
operating-point run at Mcomp's rest bias (+0.10 %), and both the two-pole and the refined form
carry it.

The least slope of the first version was 0.7 to 1.6 % low. Its current was a straight line in
the logarithm across each Vgs step, which holds gm constant over the step, and a monotone cubic
across Vds through estimated slopes. Hermite interpolation through the stored gm and gds brought
it within 0.1 %.

The noise stays 2.5 to 3.5 % low at every corner. Gate resistance, induced gate noise and flicker
noise are not in the model, and the bias nodes carry only the noise of their own devices. The
difference is inside the 10 % mark and was not traced further.

The two-pole form stays 3.5 to 7.5 % high on bandwidth, because it leaves out the stack nodes and
the bias nodes. Its Cin is 1.3 % low because it counts Cgd of Mn1 and Mp1 once, where the swing of
the stack nodes nearly doubles it.

## 4. The document's equations

The document's equations miss the netlist, as its own simplifications lead one to expect.
Equation (1) is 0.5 to 1.3 dB high, because it leaves out the load of RF on the cascode and the
current that RF feeds forward. Equation (2) gives 4.8 to 9.4 GHz, 10 to 25 times the simulated
bandwidth, because its only pole is at `in`. Equation (7) is 15 % low on Cin, because it holds
neither Mcomp's source side (its Cgs across RF, 164 fF, and its source junction, 76 fF at tt), nor
the rppd body, nor the stack nodes' swing on Cgd. The square-law r_Comp below equation (5),
evaluated at Mcomp's bias at 5 mA, is 300 to 330 ohm, and equation (4) then gives a compressed gain
3.4 to 6.5 times the least slope. Integrated to the bandwidth of equation (2), the noise of
equations (8) and (9) reaches 2.4 to 9.4 uA. The equations are printed for every corner by
`tclsh sizer/size.tcl --evaluate sizer/tia.sizing`.

## 5. Speed

The same run of `tclsh sizer/benchmark.tcl` timed both sides on this machine. The five
`signoff sim` runs took 10.4 s one after another. The evaluation took 8.9 s, of which 7.9 s
loaded the six MOS tables and 0.9 s ran the model at five corners. ngspice took 1.2 times as long
as the whole evaluation and 12 times as long as the model alone. A search loads the tables once,
so the second ratio is the one that bounds it. Of the model's time at one corner, the DC transfer
over the 223 points of the grid takes about 130 ms, the noise integration 28 ms and the bandwidth
search 13 ms.

## 6. Prediction check

`make check-prediction` runs `checks/prediction.tcl` on the committed sizing. It evaluates the
sizing with `tclsh sizer/size.tcl --evaluate` into build/check/size, and runs `signoff sim
signoff/tia.toml ac cin op noise dc --schematic --samples 0 --corner NAME` at the five corners at
once, each with its own `--out` folder under build/check/sim. Gain, bandwidth, noise, least slope,
headroom, supply and peaking are read from the values file that each run leaves. The cin figures
belong to no row, so that file does not hold them, and they are read from the lines that the same
run prints (kept as build/check/sim/NAME.txt). The tolerances, each relative to the simulated
figure, are listed below.

| figure | tolerance |
|--------|-----------|
| gain | 1 dB |
| bandwidth | 30 % |
| Cin, whole | 20 % |
| Cin, fixture part (the run without the cell, against C_PD + C_ESD + C_PAD) | 1 % |
| Cin, cell part (whole minus fixture in both) | 20 % |

Noise, least slope, headroom, supply and peaking are reported without a tolerance. Every figure
and its error go to build/check/prediction.csv. A miss is keyed by figure, corner and the sign of
the prediction, for example `prediction:bandwidth:ss_rbcs:high`, and must stand in
`signoff/pending` under that key. The check fails on a miss that is not listed, on a listed key
that does not miss, and on any corner or figure that a run did not give.

`signoff sim` exits 1 when a figure misses its row on the schematic, which is still a
measurement. The check takes the figures of such a run when every line that it printed is a
figure, a met or missed row or its closing line, and the values file holds every expected
figure. Any other exit status, any other printed line (a measure that found nothing, a row not
measured, a line that cannot be read) and a missing figure fail the check. On the search's second
sizing, whose dc bench at ngspice's default tolerances missed the overload row at ff_rwcs with
9.065 ohm, the check passed with that figure reported against 14.82 ohm predicted (`make
check-prediction` in a scratch clone with the older dc bench). `make test` runs it,
and the planted fault "C_PAD dropped from the sizer's Cin" must make it print
`prediction:cin_fixture:tt:low, not in signoff/pending`.

The errors of the refined model on the hand sizing are given below, from one run of `make
check-prediction` (gain and peaking in dB, the others in percent of the simulated figure).

| corner | gain | bandwidth | Cin | Cin fixture | Cin cell | noise | least slope | headroom | supply | peaking |
|--------|------|-----------|-----|-------------|----------|-------|-------------|----------|--------|---------|
| tt | -0.003 | -0.34 | +0.01 | +0.00 | +0.04 | -3.11 | -0.06 | +0.004 | +0.011 | -0.018 |
| ss_rwcs | -0.004 | -0.36 | +0.00 | +0.00 | +0.02 | -2.46 | -0.09 | -0.018 | -0.006 | -0.015 |
| ss_rbcs | -0.005 | -0.39 | +0.00 | +0.00 | +0.02 | -2.52 | +0.09 | -0.007 | -0.009 | -0.025 |
| ff_rwcs | -0.003 | -0.42 | +0.01 | +0.00 | +0.06 | -2.84 | -0.04 | +0.010 | +0.033 | -0.014 |
| ff_rbcs | -0.003 | -0.39 | +0.01 | +0.00 | +0.07 | -3.52 | -0.03 | +0.013 | +0.024 | -0.016 |

No figure misses, so no prediction row stands in `signoff/pending`. The simulated fixture part is
1.410 pF at every corner, the sum of the stated loads. With C_PAD dropped from the sizer, the
fixture part misses by -10.6 % at every corner, while the whole Cin moves by 8.6 % and the
bandwidth by 4 %, both inside their tolerances. `tests/small_benches.test` holds the cin bench
against a stand-in of 0.2 pF to `vss` and 0.1 pF across an inverting gain of 10, where it reads
1.710 pF whole and 0.300 pF of cell (an open `out` would read 1.3 pF of cell).

## 7. Calibration of the margins

`make calibrate` runs the prediction check and the pulse bench on the schematic of the committed
sizing, and adds that sizing's records to `sizer/calibration.csv`, beside the records of every
sizing signed off before it. The extracted figures come from the values file of the last whole
sign-off (build/signoff/tia/spec/values.csv). For gain, bandwidth, noise, overload (least slope),
headroom, supply and peaking_low at each corner, a record gives the refined, schematic and
extracted figures, the model error (refined minus schematic) and the extraction shift (extracted
minus schematic), in the row's unit and, outside the dB rows, in percent of the schematic figure.
For pulse_dip, pulse_overshoot, pulse_rail, pulse_lift and pulse_undershoot at ss_rbcs, ss_rwcs
and ff_rwcs, a record gives the schematic and extracted figures and the shift at the amplitude
where the extracted figure is worst. The search takes, for each row and corner, the error and the
shift that hurt the row most over every sizing in the file, and adds them to the three sigma of
each row's margin. `make test` writes the file again from its own sign-off to
build/check/calibration.csv and fails if a refined, schematic or extracted figure differs from the
committed one by more than 0.05 %, or a record is in one file only. The tolerance is there
because two whole sign-offs of the same cell differed in the fifth digit (a least slope of 16.1268
against 16.1264 ohm at ff_rwcs, in the values files of two CI runs). The pulse ring and recovery
are left out, because they sit orders of magnitude inside their limits, where a repeated run
moves the fifth digit. The shifts of the hand sizing, from the committed file, are summarised
below.

| row | model error | extraction shift |
|-----|-------------|------------------|
| gain | -0.003 to -0.005 dB | +0.42 to +0.56 dB |
| bandwidth | -0.34 to -0.42 % | -18.5 to -21.0 % |
| noise | -2.5 to -3.5 % | -14.5 to -15.9 % |
| overload (least slope) | -0.09 to +0.09 % | -2.4 to -3.4 % |
| headroom | within 0.02 % | +1.2 to +1.5 % |
| supply | within 0.04 % | -1.1 to -2.4 % |
| peaking_low | -0.014 to -0.025 dB | -0.27 to -0.40 dB |

The extraction shift is far larger than the model error on bandwidth and noise. After extraction
the bandwidth is about a fifth lower, and the noise, integrated to that lower bandwidth, falls
with it. Which of the extracted capacitances cause the drop has not been traced net by net. A
sizing that the search held at a bandwidth margin of a few percent would miss after extraction
unless this shift is in its margin.

The sigmas of the sizer's margins are predicted at tt from the kit's mismatch coefficients
through the model's sensitivities. The following table compares them on the sized cell with the
standard deviation of the 30 seeds of each mismatch row of its sign-off in the CI run of the
commit that made it the committed sizing.

| figure | predicted sigma | 30 seeds | ratio |
|---|---|---|---|
| gain (dB) | 0.0511 | 0.0483 | 1.06 |
| bandwidth (MHz) | 2.535 | 1.809 | 1.40 |
| noise (nA) | 0.692 | 0.681 | 1.02 |
| overload (ohm) | 0.0216 | 0.0227 | 0.95 |
| headroom (mV) | 0.736 | 0.769 | 0.96 |
| supply (mA) | 0.00447 | 0.00494 | 0.91 |
| output at rest (mV) | 0.548 | 0.614 | 0.89 |

A standard deviation from 30 seeds has a relative error of about 13 %, so every figure but the
bandwidth agrees within that. The predicted bandwidth sigma is 40 % high, so its margin is larger
than it need be.

## 8. Limits of the model

The following points are known and not yet covered.

| point | effect |
|-------|--------|
| tables at 27 C only | a corner at another temperature is refused with a one-line error |
| junction columns hold for even finger counts | Mbn1 and Mbp2 (one finger) get the even-count areas, a few fF on bias nodes |
| current below the first Vds point (25 mV) | taken as a straight line to zero, only reached by a device deep in triode |
| current below Vgs 0 | extended exponentially with the stored gm over id, reached by Mcomp at rest |
| rppd | linear at its 0.1 V value; the least slope agrees within 0.1 %, so its voltage dependence was not modelled |
| noise | thermal only, 2.5 to 3.5 % low |
