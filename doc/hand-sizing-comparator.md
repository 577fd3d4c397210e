# Hand sizing of the comparator

## 1. The design

The comparator is a PMOS differential pair with NMOS diode loads, a gain stage that mirrors both
load currents onto one node (`o2`), and three inverters that drive the 20 fF load at `out`. A PMOS
diode (Mbias) and a resistor (Rbias) to `vss` set the reference current, which Mtail mirrors into
the pair's tail. When `inp` rises above `inn`, Minp carries less, `d1p` falls, Mmir_p and so Mpm
carry less, Mmir_n carries more, `o2` falls and `out` rises. The cell holds only sg13_lv_nmos,
sg13_lv_pmos and rppd devices. The netlist is written by `netlist/comparator.tcl` from
`sizer/comparator.sizing`, and every instance has m=1.

The devices and their sizes are listed in the following table. The width is that of one instance
over its fingers.

| device | kind | drain | gate | source | w (um) | l (um) | fingers | set by |
|--------|------|-------|------|--------|--------|--------|---------|--------|
| Rbias | rppd | pbias | - | vss | 0.5 | 36 | - | reference current, 2.2 |
| Mbias | sg13_lv_pmos | pbias | pbias | vdd | 30 | 0.3 | 6 | reference current, 2.2 |
| Mtail | sg13_lv_pmos | tail | pbias | vdd | 60 | 0.3 | 12 | tail current and headroom, 2.1 and 2.6 |
| Minp_a, Minp_b | sg13_lv_pmos | d1p | inp | tail | 20 | 0.2 | 4 | offset sigma and input capacitance, 2.3 |
| Minn_a, Minn_b | sg13_lv_pmos | d1n | inn | tail | 20 | 0.2 | 4 | as Minp |
| Mdum_1, Mdum_2 | sg13_lv_pmos | vdd | vdd | vdd | 5 | 0.2 | 1 | ends of the pair's row |
| Mload_p, Mload_n | sg13_lv_nmos | d1p, d1n | own drain | vss | 2.4 | 1 | 1 | load mismatch, 2.4 |
| Mmir_p | sg13_lv_nmos | nm | d1p | vss | 4.2 | 0.5 | 2 | gain stage current, 2.5 |
| Mmir_n | sg13_lv_nmos | o2 | d1n | vss | 4.2 | 0.5 | 2 | as Mmir_p |
| Mpd | sg13_lv_pmos | nm | nm | vdd | 12 | 0.2 | 3 | PMOS mirror, 2.5 |
| Mpm | sg13_lv_pmos | o2 | nm | vdd | 12 | 0.2 | 3 | as Mpd |
| Mi1n, Mi1p | nmos, pmos | x1 | o2 | vss, vdd | 0.8, 1.2 | 0.13 | 1 | load on `o2`, systematic offset, 2.5 |
| Mi2n, Mi2p | nmos, pmos | x2 | x1 | vss, vdd | 0.7, 1.4 | 0.13 | 1 | inverter chain, 2.5 |
| Mi3n, Mi3p | nmos, pmos | out | x2 | vss, vdd | 2, 4 | 0.13 | 1, 2 | 20 fF at `out`, 2.5 |

The input devices are drawn as two instances on each input in ABBA order (Mdum_1, Minp_a, Minn_a,
Minn_b, Minp_b, Mdum_2), so the kit's per-instance length and width draws are the same on the
schematic and after extraction. Every bulk is at its own rail.

## 2. Calculation

Every small-signal figure of this section is read at the trip point, at tt and a threshold of
0.38 V, from the operating-point runs of `tclsh study/comparator/hand_check.tcl --only oppoint`
(run from the project root after `tclsh netlist/comparator.tcl sizer/comparator.sizing
build/netlist/comparator.spice`). The kit figures are listed below.

| device | id (uA) | gm (uS) | gm/id (1/V) | vdsat (mV) | cgs (fF) | cgd (fF) | cgb (fF) | cjd (fF) |
|--------|---------|---------|-------------|------------|----------|----------|----------|----------|
| Mtail | 77.78 | 1181.3 | 15.19 | 144.6 | 102.50 | 24.17 | 16.99 | 10.38 |
| Minp_a | 19.45 | 358.4 | 18.43 | 135.4 | 20.55 | 8.54 | 3.24 | 3.15 |
| Mload_p | 38.90 | 240.0 | 6.17 | 273.0 | 18.09 | 1.53 | 1.16 | 0.80 |
| Mmir_p | 104.13 | 702.6 | 6.75 | 249.7 | 15.27 | 2.20 | 0.98 | 0.78 |
| Mpd | 104.13 | 891.7 | 8.56 | 215.5 | 16.24 | 5.05 | 1.54 | 2.47 |
| Mpm | 104.11 | 891.5 | 8.56 | 215.5 | 16.24 | 5.05 | 1.54 | 2.47 |
| Mi1n | 14.79 | 152.3 | 10.29 | 185.3 | 0.76 | 0.49 | 0.03 | 0.27 |
| Mi1p | 14.79 | 138.0 | 9.33 | 210.9 | 1.03 | 0.59 | 0.07 | 0.37 |

The capacitances include the overlap terms. At the trip point `d1p` and `d1n` sit at 0.561 V,
`tail` at 0.868 V, `nm` at 0.602 V and `o2` at 0.603 V. With `inp` 20 mV below the trip point,
`o2` rests at 1.026 V.

### 2.1 Tail current from the delay

The delay at 10 mV is set by the current that the gain stage can put into `o2`. Each side of the
pair has gm_side = 2 x 358.4 = 716.8 uS. The mirror gain k = gm(Mmir)/gm(Mload) = 702.6/240.0 =
2.93, so the gain stage's transconductance from the input is Gm2 = k x gm_side = 2.10 mS, and 10 mV
of overdrive gives 21.0 uA at `o2`. The three nodes before the inverters add the following delays.

| node | capacitance | conductance | delay |
|------|-------------|-------------|-------|
| d1p | 61.9 fF (Mload_p cgs, cgb and cjd, Mmir_p cgs, cgb and cgd, two Minp cjd and cgd) | gm(Mload) 240.0 uS | 0.258 ns |
| nm | 46.1 fF (Mpd cgs, cgb and cjd, Mpm cgs, cgb and cgd, Mmir_p cjd and cgd) | gm(Mpd) 891.7 uS | 0.052 ns |
| o2 | 13.5 fF (Mpm and Mmir_n cjd and cgd, Mi1n and Mi1p gates) | slewed by 21.0 uA over 0.423 V | 0.271 ns |

The three give 0.58 ns from the input to `o2` at tt. The simulated delay at tt and 0.38 V is 0.991
ns, so the inverter chain, driven by the slow edge at `o2`, and the start of the step from 20 mV
below the trip point take the remaining 0.41 ns, which was not calculated. A PMOS pair at gm/id of
18.4 gives gm_side in proportion to the tail current. The tail current and the gain stage's
current were chosen by schematic runs of candidate sizings with the decks of section 4, for a
worst delay of 1.235 ns at ss_rwcs and 0.55 V. The tail carries 77.8 uA at tt and 65.6 uA at
ss_rwcs. The gain stage carries 104 uA in each branch, which sets the speed of `o2`
within the supply row.

### 2.2 Reference current

Mbias and Mtail have the same length, and Mtail is twice as wide, so the tail carries 1.93 times the
reference current (40.35 uA at tt, with 0.743 V across Rbias). Rbias is 72 squares of rppd (18.4
kohm at tt), so the reference current follows the resistor corners. At ss_rwcs the tail carries
65.6 uA and at ff_rbcs the supply reaches its highest figure, 0.412 mA. A ratio of 2 keeps Rbias at
36 um, because a longer resistor would set the width of the cell.

### 2.3 Input pair from the offset sigma and the input capacitance

The input capacitance is mostly the Miller term of the pair's gate-drain capacitance. With `inn`
held, `tail` follows half of `inp`, and `d1p` moves by A = gm_side/(2 gm(Mload)) = 1.49 times
`inp` in the opposite sense. Each of the two instances on `inp` then gives
cgd (1 + A) + cgs/2 + cgb = 21.3 + 10.3 + 3.2 = 34.8 fF, and the pair gives 69.6 fF, against 66.7
fF simulated at tt and 0.38 V. The gate-drain overlap grows with the width and not with the length,
so the pair is short (0.2 um) and its width is kept at 40 um on each input.

The pair's share of the offset sigma follows from the kit's threshold coefficient for
sg13_lv_pmos (2.2 mV um for one device). Each input has 8 um2 of gate, so the two inputs differ by
sqrt(2) x 2.2/sqrt(8) = 1.10 mV.

### 2.4 Loads from their mismatch

The loads' threshold mismatch is referred to the input by gm(Mload)/gm_side = 0.335, and so is that
of the mirrors Mmir_p and Mmir_n. With the kit's coefficient for sg13_lv_nmos (3.9 mV um), Mload
(2.4 um2) gives 2.52 mV for one device and Mmir (2.1 um2) 2.69 mV, which is 1.75 mV at the input
for the four devices together. The loads are long and narrow (2.4/1 um), so that they run at a low
gm/id (6.2) and the referred share is small, while their gate stays at 0.561 V at tt, below the 0.6
V that keeps the pair saturated at a threshold of 0.38 V. The PMOS mirror adds sqrt(2) x
2.2/sqrt(2.4) x gm(Mpd)/Gm2 = 0.85 mV. The threshold terms sum to 2.23 mV. Over 100 seeds at tt and
0.38 V the schematic gives 2.41 mV, so the current-factor terms and the per-instance length and
width draws add about 0.9 mV in quadrature.

### 2.5 Gain stage and inverter chain

Mmir is 1.75 times as wide as Mload at half its length, so the gain stage carries 2.7 times the
load current (104.1 against 38.9 uA). Mpd and Mpm are short (0.2 um) so that `nm` adds only 0.05 ns. The first inverter is
small (0.8 and 1.2 um), because its gate is part of the capacitance at `o2`, and its ratio puts its
threshold at the level of `nm` (0.603 V at `o2` against 0.602 V at `nm` at tt). That equality nulls
the systematic offset, which would otherwise come from the different drain voltages of Mmir_p and
Mmir_n and of Mpd and Mpm. The second and third inverters grow by about three times per stage, so
that Mi3 (2 and 4 um) drives the 20 fF at `out`.

### 2.6 Headroom of the tail

The tail device must stay in saturation with 50 mV to spare at a threshold of 0.55 V at ss and -40 C
("Design review of the plan", CR-4). The drain of Mtail sits at the threshold plus the pair's
source-gate voltage. Mtail is wide (60/0.3 um) so that it runs near weak inversion, where its
saturation voltage is lowest. The result is listed in the following table (run
by `tclsh study/comparator/hand_check.tcl --only headroom`, with `inp` at the trip point).

| corner at -40 C, vth 0.55 V | Vsd (mV) | Vdsat (mV) | to spare (mV) | tail current (uA) | below its value at vth 0.38 V |
|-----------------------------|----------|------------|---------------|-------------------|-------------------------------|
| ss_rwcs | 128.2 | 114.0 | 14.2 | 55.3 | 10.1 % |
| ss_rbcs | 122.1 | 118.4 | 3.6 | 65.6 | 10.8 % |

The 50 mV is not met. The pair's source-gate voltage at ss and -40 C is about 0.52 V, which leaves
0.13 V across the tail at 0.55 V. Near weak inversion Mtail's Vdsat falls only slowly with its
width, so most of the missing 36 to 46 mV must come from a lower source-gate voltage of the pair.
At the pair's current that takes a much wider pair, whose gate-drain overlap would carry the input
capacitance past the 80 fF row. At 0.55 V the tail still carries 89 %
of its current at 0.38 V. The rows of the specification are judged at 27 C, where the figures of
section 4 hold at 0.55 V.

## 3. Mismatch in the kit

The kit enables mismatch through the `_mismatch` sections of `cornerMOSlv.lib` (`mos_tt_mismatch`
and the same for ss, ff, sf and fs). These include `sg13g2_moslv_mismatch.lib` with the
coefficients and `sg13g2_moslv_mod_mismatch.lib`, whose device subcircuits carry an instance
parameter `mm_ok=1`. The plain sections (`mos_tt` and so on) have no mismatch. Each instance draws
the terms listed below, each one sigma, with `agauss`.

| term | sg13_lv_nmos | sg13_lv_pmos | scaled by area |
|------|--------------|--------------|----------------|
| threshold (delvto) | 3.9 mV um | 2.2 mV um | yes, 1/sqrt(w l m) |
| current factor (factuo) | 0.5 % um | 0.33 % um | yes |
| width (dw) | 4 nm | 4 nm | no |
| length (dl) | 2 nm | 2 nm | no |

The offset runs use `mos_tt_mismatch` with `res_typ`, one seed per run set by `.option seed=N`
in the deck (seeds 1 to 30).

## 4. Schematic figures

All figures below come from `tclsh study/comparator/hand_check.tcl` run from the project root on
`build/netlist/comparator.spice` (80 ngspice runs, one thread each). Its decks place ideal sources,
`inn` at `vth` and 20 fF at `out`. The trip point is found from a sweep of `inp` from `vth` - 300
mV to `vth` + 300 mV in 1 mV steps, then over 2 mV around the crossing of `out` through 0.6 V in
0.05 mV steps. The delays run from `inp` crossing the trip point to `out` crossing 0.6 V, with
steps from 20 mV below the trip point to 10 mV or 500 mV above it, 0.2 ns edges and 20 ns at the
top. Recovery is the falling delay after 100 ns at 500 mV. The input capacitance is taken at 1
MHz with `inp` 20 mV below the trip point, and the supply and the output low level with `inp` 20
mV below `inn` (the output low level also at 0.3 V, the output high level 20 mV above `inn` and at
1.15 V). These are the scratch checks of this sizing, not the project's benches.

The figures at every corner and threshold are listed in the following table.

| corner | vth (V) | delay (ns) | delay_fall (ns) | dispersion (ns) | recovery (ns) | offset (mV) | input_cap (fF) | supply (mA) | output_low (mV) | output_high (mV) | delay at 500 mV (ns) |
|--------|---------|-----------|-----------------|-----------------|---------------|-------------|----------------|-------------|-----------------|------------------|----------------------|
| tt | 0.38 | 0.991 | 0.683 | 0.575 | 1.386 | -0.03 | 66.7 | 0.3357 | 0.0 | 1200.0 | 0.416 |
| tt | 0.55 | 1.021 | 0.697 | 0.592 | 1.420 | 0.17 | 65.9 | 0.3179 | 0.0 | 1200.0 | 0.429 |
| ss_rwcs | 0.38 | 1.192 | 0.804 | 0.701 | 1.585 | -0.77 | 64.0 | 0.2747 | 0.0 | 1200.0 | 0.491 |
| ss_rwcs | 0.55 | 1.235 | 0.828 | 0.721 | 1.637 | -0.47 | 63.6 | 0.2570 | 0.0 | 1200.0 | 0.514 |
| ss_rbcs | 0.38 | 1.087 | 0.747 | 0.634 | 1.438 | -1.38 | 65.6 | 0.3292 | 0.0 | 1200.0 | 0.453 |
| ss_rbcs | 0.55 | 1.130 | 0.769 | 0.653 | 1.488 | -1.02 | 65.4 | 0.3064 | 0.0 | 1200.0 | 0.477 |
| ff_rwcs | 0.38 | 0.925 | 0.633 | 0.539 | 1.343 | 1.43 | 68.1 | 0.3448 | 0.0 | 1200.0 | 0.386 |
| ff_rwcs | 0.55 | 0.946 | 0.645 | 0.552 | 1.369 | 1.57 | 67.0 | 0.3296 | 0.0 | 1200.0 | 0.394 |
| ff_rbcs | 0.38 | 0.839 | 0.585 | 0.484 | 1.214 | 0.78 | 69.8 | 0.4121 | 0.0 | 1200.0 | 0.355 |
| ff_rbcs | 0.55 | 0.858 | 0.596 | 0.496 | 1.239 | 0.97 | 68.7 | 0.3932 | 0.0 | 1200.0 | 0.363 |
| sf | 0.38 | 0.963 | 0.675 | 0.556 | 1.369 | -0.28 | 68.6 | 0.3466 | 0.0 | 1200.0 | 0.407 |
| sf | 0.55 | 0.989 | 0.687 | 0.572 | 1.399 | -0.07 | 67.4 | 0.3296 | 0.0 | 1200.0 | 0.416 |
| fs | 0.38 | 1.019 | 0.690 | 0.592 | 1.401 | 0.27 | 65.2 | 0.3253 | 0.0 | 1200.0 | 0.427 |
| fs | 0.55 | 1.055 | 0.707 | 0.611 | 1.442 | 0.47 | 64.6 | 0.3063 | 0.0 | 1200.0 | 0.444 |

The offset sigma over 30 seeds at tt is 2.546 mV at 0.38 V (mean -0.50 mV, from -4.58 to 5.77 mV)
and 2.501 mV at 0.55 V (mean -0.26 mV). Over 100 seeds at 0.38 V (`tclsh
study/comparator/hand_check.tcl --only sigma --vth 0.38 --seeds 100`) it is 2.408 mV. The sigma of
30 seeds scatters by about 13 % about its true value, and a deck that draws the same seeds in
another order (with more instances or other model sections) gives a different sample, so the row
needs that much margin.

The worst figure of each row is compared with its limit in the following table.

| row | limit | worst on the schematic | at |
|-----|-------|------------------------|----|
| delay | <= 1.5 ns | 1.235 ns | ss_rwcs, 0.55 V |
| delay_fall | <= 1.5 ns | 0.828 ns | ss_rwcs, 0.55 V |
| dispersion | <= 1.0 ns | 0.721 ns | ss_rwcs, 0.55 V |
| recovery | <= 2.5 ns | 1.637 ns | ss_rwcs, 0.55 V |
| offset | <= 3 mV | 1.57 mV | ff_rwcs, 0.55 V |
| offset_sigma | <= 3 mV | 2.546 mV | tt, 0.38 V, 30 seeds |
| input_cap | <= 80 fF | 69.8 fF | ff_rbcs, 0.38 V |
| supply | <= 0.5 mA | 0.412 mA | ff_rbcs, 0.38 V |
| output_low | <= 100 mV | 0.0 mV | every corner |
| output_high | >= 1100 mV | 1200.0 mV | every corner |
| walk (stretch) | <= 0.5 ns | 0.721 ns, not met | ss_rwcs, 0.55 V |

Every binding row holds on the schematic at the seven corners and both thresholds. The delay has
0.27 ns to its limit for extraction, and the offset sigma 0.45 mV. The stretch row (walk) is not
met, and neither is the tail's 50 mV to spare of section 2.6.

## 5. Area

The cell is drawn by `layout/comparator.tcl` (`make layout`) and measures 49.38 by 17.62 um, or
874.1 um2 by the sign-off's area figure, against the 800 um2 row. Every PMOS device sits in one
n-well row (Mbias, Mtail, the pair between its dummies, Mpd, Mpm and the inverters' PMOS), which
sets the width. The NMOS row, one routing channel and Rbias (36 um) lie below it. The two loads
sit side by side under the middle of the pair, each drawn as one instance of the kit's generator,
so they are not interdigitated, and that stands in `signoff/pending`. The device
footprints alone sum to 254.9 um2 with the rules of `sizer/footprint.tcl` (`tclsh
study/comparator/footprint_sum.tcl`). Drawing Mtail and Mbias in fewer, wider fingers made the
cell taller and larger (915.4 and 982.5 um2 with Mtail in 8 and 6 fingers and Mbias in 4 and 3,
from `make layout` and `signoff run signoff/comparator.toml --only drc,lvs` on copies of the
sizing). With the pair in two fingers the layout script found no free place for a jumper of
`d1p` and drew nothing. The area row is not met and stands in `signoff/pending`.

## 6. After extraction

The whole sign-off, `signoff run signoff/comparator.toml` on the drawn cell with RC extraction,
passed DRC, LVS, extraction, the LEF, the rebuilt LEF and the three planted faults. It took 8.0
CPU-minutes on two cores (`/usr/bin/time` of the run, 471.5 s user and 11.1 s system). The
figures of every corner and threshold are listed in the following table.

| corner | vth (V) | delay (ns) | delay_fall (ns) | dispersion (ns) | recovery (ns) | offset (mV) | input_cap (fF) | supply (mA) | output_low (mV) | output_high (mV) |
|--------|---------|-----------|-----------------|-----------------|---------------|-------------|----------------|-------------|-----------------|------------------|
| tt | 0.38 | 1.450 | 0.973 | 0.871 | 1.898 | 0.925 | 69.3 | 0.338 | 0.0 | 1199.7 |
| tt | 0.55 | 1.497 | 0.995 | 0.896 | 1.951 | 1.027 | 69.1 | 0.320 | 0.0 | 1199.7 |
| ss_rwcs | 0.38 | 1.785 | 1.176 | 1.087 | 2.209 | 0.021 | 67.4 | 0.276 | 0.0 | 1199.8 |
| ss_rwcs | 0.55 | 1.852 | 1.213 | 1.115 | 2.289 | 0.225 | 67.4 | 0.258 | 0.0 | 1199.8 |
| ss_rbcs | 0.38 | 1.633 | 1.088 | 0.991 | 2.007 | 0.475 | 68.8 | 0.331 | 0.0 | 1199.7 |
| ss_rbcs | 0.55 | 1.699 | 1.123 | 1.017 | 2.083 | 0.225 | 69.1 | 0.308 | 0.0 | 1199.8 |
| ff_rwcs | 0.38 | 1.321 | 0.883 | 0.793 | 1.808 | 2.473 | 70.2 | 0.347 | 0.1 | 1199.7 |
| ff_rwcs | 0.55 | 1.357 | 0.900 | 0.815 | 1.849 | 2.482 | 69.7 | 0.332 | 0.0 | 1199.7 |
| ff_rbcs | 0.38 | 1.200 | 0.813 | 0.716 | 1.635 | 1.999 | 71.7 | 0.415 | 0.1 | 1199.7 |
| ff_rbcs | 0.55 | 1.230 | 0.831 | 0.733 | 1.675 | 2.073 | 71.2 | 0.396 | 0.1 | 1199.7 |
| sf | 0.38 | 1.407 | 0.960 | 0.844 | 1.873 | 0.725 | 70.6 | 0.349 | 0.1 | 1199.7 |
| sf | 0.55 | 1.446 | 0.979 | 0.864 | 1.919 | 0.825 | 70.2 | 0.332 | 0.0 | 1199.7 |
| fs | 0.38 | 1.494 | 0.984 | 0.896 | 1.920 | 1.174 | 68.3 | 0.327 | 0.0 | 1199.7 |
| fs | 0.55 | 1.547 | 1.012 | 0.922 | 1.984 | 1.324 | 68.3 | 0.308 | 0.0 | 1199.8 |

The offset sigma over 30 seeds at tt is 2.745 mV at 0.38 V and 2.697 mV at 0.55 V (at most 3 mV).
The offset is printed as a magnitude. The delay misses its row at ss_rwcs and ss_rbcs at both
thresholds and at fs and 0.55 V (1.852 ns at worst), and the dispersion at ss_rwcs at both
thresholds and at ss_rbcs and 0.55 V (1.115 ns at worst). Every other binding row holds.
Extraction adds 0.36 to 0.62 ns to the rising delay. The wiring adds 17.0
fF to `d1p`, 11.4 fF to `nm` and 9.9 fF to `o2` (the sum of the extracted capacitors on each net at
ss_rwcs), which nearly doubles `o2`, the node that the gain stage slews.

Probes of the extracted delay at ss_rwcs and 0.55 V, each `signoff sim signoff/comparator.toml delay
--corner ss_rwcs --samples 0 --at vth=0.55` on a copy with the sizing changed and the layout
redrawn, are listed below with the supply at ff_rbcs and 0.38 V on the schematic.

| change | delay (ns) | dispersion (ns) | supply (mA) |
|--------|------------|-----------------|-------------|
| none | 1.853 | 1.115 | 0.412 |
| Rbias 28 um | 1.663 | 0.992 | 0.514 |
| Mmir 6/0.5 um | 1.731 | 1.039 | 0.524 |
| Mload 1.8/1 um | 1.698 | 1.005 | 0.507 |
| Mi1 1.6 and 2.4 um | 1.781 | 1.075 | 0.412 |
| Mpd and Mpm 8/0.2 um in 2 fingers | 1.761 | 1.060 | 0.409 |
| Rbias 32 um, Mpd and Mpm 6/0.2 um in 2 fingers | 1.609 | 0.962 | 0.451 |

More current brought the delay down only with the supply near or over its row, and the last
change, the best of the probes, moved the systematic offset to -4.43 mV at ss_rbcs on the
schematic, because `nm` no longer sits at the level where the first inverter trips. The hand
sizing therefore stays as it is, and the delay, dispersion and area rows stand in
`signoff/pending` for the sizer's search.

## 7. Hand comparisons

The figures of section 2 are compared with the schematic at tt and a threshold of 0.38 V by
`tclsh study/comparator/hand_compare.tcl` (from the project root, on
`build/netlist/comparator.spice`), and `tests/comparator_hand.test` runs the same comparisons.
Each one passes when the simulated figure divided by the calculated one lies within the tolerance
of 1. The results are listed in the following table.

| figure | calculated | simulated | simulated over calculated | tolerance |
|--------|------------|-----------|---------------------------|-----------|
| input capacitance | 65.4 fF | 66.7 fF | 1.021 | 15 % |
| offset sigma, 30 seeds | 2.512 mV | 2.546 mV | 1.013 | 30 % |
| delay at 10 mV | 0.977 ns | 0.991 ns | 1.014 | 20 % |
| dispersion | 0.646 ns | 0.575 ns | 0.890 | 20 % |

The input capacitance is the sum of cgs, cgb and cgd with their overlaps for Minp_a and Minp_b, read
from the operating point with `inp` 20 mV below the trip point. There the pair is not balanced, so
`tail` follows `inp` by gm(Minp)/(gm(Minp) + gm(Minn)), which is 0.557, and `d1p` moves by 1.35
times `inp`. The cgs terms are weighted by the part of `inp` that reaches the gate-source voltage,
and the cgd terms by 1 plus that gain. The simulated figure is Im(Y)/(2 pi f) at 1 MHz.

The offset is compared through the first stage alone, with Mtail replaced by an ideal current of
77.78 uA (its current at the trip point), the four input instances and the two loads, and `inp` and
`inn` at 0.38 V. Its offset is the `inp` at which `d1p` and `d1n` balance. Over seeds 1 to 30 it
has a sigma of 1.825 mV. The threshold terms of sections 2.3 and 2.4, recalculated from the
operating point and the netlist's gate areas, give the first stage 0.727 of the whole sigma. The
first stage's sigma divided by that share is the calculated figure, and the whole comparator over
the same 30 seeds gives the simulated one.

The delay is calculated as the step response of the stages. The pair's current on each side is
limited to half the tail current, and `d1p` and `nm` are single poles with the capacitances and
conductances of section 2.1. `o2` starts at its rest level of 1.026 V and integrates the gain
stage's current. Each inverter's current grows in proportion to its input's distance past 0.6 V,
up to the current of its pulling device at full drive and 0.6 V across it (207 uA for Mi1p, 238 uA
for Mi2n and 681 uA for Mi3p). The node capacitances of `x1`, `x2` and `out` are the drains and
gates on each node, with 20 fF at `out`. The dispersion is the delay at 10 mV less that at 500 mV
(0.331 ns calculated, 0.416 ns simulated). The close delay at 10 mV hides two errors that cancel.
The calculation brings `o2` through 0.603 V at 0.780 ns, against 0.667 ns in a transient run of
the same step, and it crosses the inverter chain in 0.197 ns against 0.324 ns.
