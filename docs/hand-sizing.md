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
corner, so the Mcomp gate capacitance that sets Cf and Cout needs no trimming for this row.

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
