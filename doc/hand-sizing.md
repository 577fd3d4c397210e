# Hand sizing of the tia

## 1. Approach

The first sizing of `sizer/tia.sizing` was found by hand, before the device tables and the sizer
exist. Each size below is chosen from one row of the specification, using the equations of section
2 of "Transimpedance amplifier with a compression stage for wide dynamic range optical
applications" and the loaded-gain form that the design review (DR-2) adopted. The small-signal
parameters are read from the kit's models at the operating point of the finished sizing, at tt,
by `make oppoint` (deck `tables/oppoint.sp`, output in build/oppoint/tt.log). Every simulated
figure quoted for comparison comes from `signoff sim signoff/tia.toml BENCH --schematic --corner tt`.

The sizes are listed in the following table.

| device | kind | w (um) | l (um) | fingers | set by |
|--------|------|--------|--------|---------|--------|
| Mn1, Mp1 | sg13_lv_nmos, sg13_lv_pmos | 30 | 0.13 | 6 | Gm for gain and bandwidth, trip point |
| Mn2, Mp2 | sg13_lv_nmos, sg13_lv_pmos | 30 | 0.13 | 6 | cascode gain, headroom in the stack |
| RF | rppd | 1.0 | 5.2 | - | gain row at res_bcs, noise |
| Mcomp | sg13_lv_nmos | 400 | 0.5 | 40 | overload and headroom rows at ss |
| Rbn | rppd | 0.5 | 16 | - | current of the `vbn` branch |
| Mbn1, Mbn2 | sg13_lv_nmos | 2, 8 | 0.5 | 1, 2 | `vbn` as two stacked gate-source drops |
| Mbp1, Mbp2 | sg13_lv_pmos | 8, 4 | 0.5 | 2, 1 | `vctl` as vdd less two stacked drops |
| Rbp | rppd | 0.5 | 16 | - | current of the `vctl` branch |

## 2. Operating point

Mn1 and Mp1 have equal widths, so the trip point of the inverter sits at 0.568 V, where the weaker
PMOS is balanced by its lower threshold in this kit. The stack carries 0.457 mA at tt. The bias
branch puts `vbn` at 0.927 V and `vctl` at 0.095 V, which leaves Mn1 0.318 V of drain voltage
(Vdsat 0.178 V) and Mp1 0.395 V (Vdsat 0.227 V). The following table gives the parameters read
at tt with 1 uA of photocurrent.

| device | gm (mS) | gds (mS) | Cgs with overlap (fF) | Cgd with overlap (fF) |
|--------|---------|----------|-----------------------|-----------------------|
| Mn1 | 5.285 | 0.404 | 23.7 | 13.7 |
| Mp1 | 3.763 | 0.321 | 24.1 | 12.4 |
| Mn2 | 5.204 | 0.507 | 24.2 | 14.1 |
| Mp2 | 3.378 | 0.681 | 24.8 | 13.7 |
| Mcomp | 0.0008 | - | 164.1 | 147.2 |

The rppd model gives RF = 1406 ohm at res_typ, 1272 ohm at res_bcs and 1540 ohm at res_wcs
(0.1 V across the resistor).

### 2.1 The same parameters from the device tables

`make oppoint` also looks each device up in the device tables (build/tables, written by
`make tables`) at the Vgs, Vds and Vsb that the operating point reports, and prints the table
below with `tables/oppoint.tcl`. Mcomp is included because its gate capacitance sets the
bandwidth. The difference is that of the tables against the operating point.

| device | figure | operating point | tables | difference |
|--------|--------|-----------------|--------|------------|
| Mn1 | gm (mS) | 5.285 | 5.273 | -0.22 % |
| Mn1 | gds (mS) | 0.4043 | 0.4038 | -0.11 % |
| Mn1 | Cgs (fF) | 23.73 | 23.72 | -0.05 % |
| Mn1 | Cgd (fF) | 13.75 | 13.75 | -0.01 % |
| Mp1 | gm (mS) | 3.763 | 3.756 | -0.17 % |
| Mp1 | gds (mS) | 0.3211 | 0.3220 | +0.28 % |
| Mp1 | Cgs (fF) | 24.14 | 24.15 | +0.02 % |
| Mp1 | Cgd (fF) | 12.40 | 12.41 | +0.05 % |
| Mn2 | gm (mS) | 5.204 | 5.193 | -0.22 % |
| Mn2 | gds (mS) | 0.5074 | 0.5102 | +0.56 % |
| Mn2 | Cgs (fF) | 24.21 | 24.22 | +0.02 % |
| Mn2 | Cgd (fF) | 14.06 | 14.07 | +0.08 % |
| Mp2 | gm (mS) | 3.378 | 3.364 | -0.41 % |
| Mp2 | gds (mS) | 0.6808 | 0.6873 | +0.96 % |
| Mp2 | Cgs (fF) | 24.82 | 24.76 | -0.25 % |
| Mp2 | Cgd (fF) | 13.67 | 13.70 | +0.21 % |
| Mcomp | gm (uS) | 0.7752 | 0.7792 | +0.52 % |
| Mcomp | gds (uS) | 0.0238 | 0.02393 | +0.54 % |
| Mcomp | Cgs (fF) | 164.1 | 164.1 | +0.00 % |
| Mcomp | Cgd (fF) | 147.2 | 147.2 | +0.00 % |

Every figure lies within 1 % of the operating point. The stack devices sit between the Vds
points of the table (0.2, 0.3 and 0.45 V), where gds changes fastest. A straight line between
those points read gds up to 7.0 % high (Mp2), so the lookup follows a monotone cubic across
Vds, which brought the worst case to the 0.96 % above. The capacitances agree because the
table keeps the part of the overlap capacitance that does not grow with the finger count
apart from the part that does.

## 3. Gain

Equation (6) of the document gives the unloaded cascode gain. The NMOS side is
gm,n2 rds,n2 rds,n1 = 25.4 kohm and the PMOS side 15.5 kohm, so ro = 9.60 kohm and, with
Gm = gm,n1 + gm,p1 = 9.05 mS, Avc = 86.9. Equation (1) then predicts
Zt = RF Avc / (1 + Avc) = 1390 ohm (62.86 dBohm), 0.75 dB above the simulated 62.11 dBohm,
because RF loads the output and feeds current forward.

The loaded form keeps both effects: Avc = Gm (ro || RF) = 11.1 and

    Zt = ro (Gm RF - 1) / (1 + Gm ro) = 1281 ohm (62.15 dBohm),

0.04 dB from simulation. RF was chosen from this form at res_bcs, the low end of rppd, where it
predicts 61.3 dBohm against the 56 dBohm limit. The margin covers the 1 dB tolerance of the
prediction check and the loss of gain in the slow corner. A smaller RF saves area but raises the
noise of RF itself as 1/RF and the bandwidth to which that noise is integrated.

## 4. Bandwidth

Equation (7) gives Cin = 1.41 pF + Cgs,n1 + Cgs,p1 + Cgd,n1 + Cgd,p1 = 1.484 pF, and equation
(2) then gives (1 + Avc) / (2 pi RF Cin) = 6.7 GHz, 15 times the simulated 433 MHz. The
two-pole form solves the nodes `in` and `out` with the feedback admittance Gf + s Cf, where Cf is
Mcomp's gate-source capacitance across RF:

    Zt(s) = (Gf + s Cf - Gm) / (a2 s^2 + a1 s + a0)
    a2 = Cin Cout + Cf (Cin + Cout)
    a1 = Cin (Gf + Go) + Cf Go + Cout Gf + Gm Cf
    a0 = Gf (Go + Gm)

The input node also carries Mcomp's source junction, estimated at 80 fF, so Cin = 1.56 pF. The
output node carries C_LOAD (100 fF), Mcomp's gate-drain overlap to `vdd` (147 fF), the cascodes'
gate-drain capacitance (28 fF) and about 10 fF of drain junction, so Cout = 0.285 pF. With
Cf = 0.164 pF, Gf = 0.711 mS, Go = 0.104 mS and Gm = 9.05 mS the poles have f0 = 469 MHz and
Q = 0.74, which puts the -3 dB point at 491 MHz, 13 % above the simulated 433 MHz, and predicts no
visible peaking where 0.71 dB is simulated. The bandwidth is 2.3 times the limit at the slowest
corner, so the Mcomp gate capacitance that sets Cf and Cout needs no trimming for this row. The
sizer's model later traced most of the 13 % to Mcomp's gate-bulk capacitance, about 200 fF from
`out` to `vss`, which this estimate of Cout leaves out ("Prediction of the hand sizing",
section 3).

## 5. Noise

Equations (8) and (9) refer the output noise to the input. RF contributes 4kT/RF = 1.18e-23 A2/Hz,
or 71 nA integrated from 10 kHz to 433 MHz. The inverter's channel noise, 4kT/Gm = 1.83e-18 V2/Hz
at the input with a noise factor of 1, reaches the input through 1/RF and through Cin, and the
Cin term grows with the cube of the bandwidth: 72 nA. Together they give 102 nA against the
simulated 127 nA at tt. The difference is the cascode and gate-resistance noise that the hand
figure leaves out.

## 6. Overload and headroom

At 5 mA Mcomp carries 4.66 mA with gm,c = 43.9 mS, and the amplifier, whose PMOS side is now in
triode, has a gain of A = 3.0 into about 500 ohm. From the node equations at `in`,

    dVout/dIph = 1 / ((gm,c + Gf) (1 + 1/A) + gmb,c / A) = 16.5 ohm,

against the simulated 15.2 ohm at tt. The square law puts Mcomp's gate-source voltage at 0.517 V
(0.483 V simulated), so `out` reaches 1.016 V and the headroom is 184 mV (218 mV simulated).
Mcomp was sized so that W/L = 800 keeps `out` near 1.0 V at 5 mA in the slow corner, where the
threshold is highest (1.001 V at ss_rwcs). A narrower Mcomp raises the slope but moves `out`
towards the rail, where the amplifier loses its gain and the slope collapses. L = 0.5 um keeps Mcomp near the
square law, which the equation for r_Comp assumes.

## 7. Supply

The stack draws 0.457 mA and the two bias branches 33 uA and 11.5 uA, so the quiescent current
is 0.502 mA at tt. The fast corner raises it to 0.836 mA, a third of the supply limit.

## 8. Schematic and layout

The first layout of this sizing drew 12 % less quiescent current after extraction than the
schematic, 0.439 against 0.502 mA at tt (`signoff sim signoff/tia.toml op --corner tt`, with and
without `--schematic`), at the same levels of `in` and `out` within 0.6 mV. The sizer predicts the
schematic, so the cause was traced on the extracted netlist of `signoff extract signoff/tia.toml`
with operating-point runs of ngspice at tt outside CI. The candidates are listed below with what
each run showed.

| candidate | finding |
|-----------|---------|
| finger form | a 30 um, 6-finger instance and six 5 um fingers with the extracted junction areas carry the same 456.4 uA at Vgs 0.568 V and Vds 0.32 V, so the netlist's w and ng match the layout in DC |
| diffusion sharing | the layout puts the drains on the outer columns (Mn1 drain 7.2 um2, source 5.7 um2), where the kit's default areas for an even finger count put the sources; this moves a few fF of junction capacitance and no current |
| stress and well proximity | the kit's instance passes no sa, sb or sc, and the model reports them as 0 in both netlists |
| source wiring | the sources of Mn1 sat 10.7 mV above `vss` and those of Mp1 15 mV below `vdd`, so each device lost 10 to 15 mV of Vgs |

The source wiring is the whole cause. With every wiring resistor of the extracted netlist set to
1 mohm the cell drew 0.5019 mA, the schematic's figure. Each source strap reached its supply
track through one via1 per column and a single jumper of two via2 cuts, about 27 ohm in all for
Mn1 and 38 ohm for Mp1, which degenerated the inverter by roughly a tenth of its Gm.

The layout script was changed, so the netlist keeps its form. The source straps of Mn1 and Mbn2
now drop in Metal2 straight onto the `vss` track below them, and those of Mp1 and Mbp1 onto the
`vdd` strap of the n-well tap ring. Every strap tall enough holds two via1 cuts per column, and
the supply pins take every free jumper place. The `vss` pin is labelled where Mn1's source meets
its track. After the change the sources of Mn1 sit 0.9 mV and those of Mp1 2.1 mV from their
supplies, and the extracted cell draws the figures below (`signoff sim signoff/tia.toml op
--corner NAME`, with and without `--schematic`).

| corner | schematic (mA) | extracted (mA) | difference |
|--------|----------------|----------------|------------|
| tt | 0.5018 | 0.4932 | -1.7 % |
| ss_rwcs | 0.2650 | 0.2621 | -1.1 % |
| ff_rbcs | 0.8356 | 0.8152 | -2.4 % |

The remaining difference grows with the current, as a wiring drop does. It is one part of the
schematic-to-extracted shift that the sizer's calibration carries.
