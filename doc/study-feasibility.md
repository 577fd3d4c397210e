# Feasibility of the follower connection at five corners

## 1. Circuit and conditions

The study simulates the connection of the plan's devices table: Mcomp is a follower with its drain
on `vdd`, its gate on `out` and its source on `in`, and the photocurrent leaves `in`. The cell is
the schematic netlist that `make netlist` writes from the hand sizing, with its own bias branch
(Rbn with Mbn1 and Mbn2 for `vbn`, Mbp1 and Mbp2 with Rbp for `vctl`), so no ideal source is left
in the cell. The benches load `in` with 1.41 pF (C_PD, C_ESD and C_PAD) and `out` with the stated
largest load of 100 fF (C_LOAD). All runs are at 1.2 V and 27 C.

Each figure below was printed by one command of the form

    signoff sim signoff/tia.toml BENCH --schematic

with BENCH as named in the column heading (op, ac, noise, dc). The command runs every corner of the
specification and, where a row asks for it, the 30 mismatch seeds at tt.

## 2. Results

The following table gives the figures at each corner. Bold marks the worst corner of each row.

| corner  | gain (dBohm, ac) | bandwidth (MHz, ac) | noise (nA, noise) | least slope to 5 mA (ohm, dc) | headroom (mV, dc) | supply (mA, op) | peaking (dB, ac) |
|---------|------|------|------|------|------|------|------|
| tt      | 62.11 | 432.98 | 126.93 | 15.206 | 218.07 | 0.502 | 0.712 |
| ss_rwcs | 62.62 | **345.15** | 112.68 | 13.534 | **198.99** | 0.265 | **0.721** |
| ss_rbcs | **60.73** | 378.01 | 133.63 | **12.720** | 218.06 | 0.270 | 0.634 |
| ff_rwcs | 63.10 | 455.38 | 119.92 | 16.543 | 244.75 | 0.820 | 0.540 |
| ff_rbcs | 61.35 | 513.02 | **142.77** | 16.278 | 252.60 | **0.836** | 0.596 |
| limit   | >= 56 | >= 150 | <= 200 | >= 10 | >= 50 | <= 2.5 | <= 1 (stretch) |

Every binding row that the schematic can judge is met at every corner. The least slope lies at the
5 mA grid point at every corner, and the headroom there is the distance of `out` (0.947 to 1.001 V)
from `vdd`. The quiescent current grows 3.2 times from ss_rwcs to ff_rbcs but stays a third of
the supply limit, because the photocurrent never flows through the stack (DR-8 of the design
review).

## 3. Margins

The worst-corner margins are 4.7 dB of gain, 2.3 times the bandwidth, 57 nA of noise, 2.7 ohm of
slope, 149 mV of headroom and 1.66 mA of supply current. Over the 30 mismatch seeds at tt the
spread is small: the least slope moves by a sigma of 0.076 ohm, the headroom by 2.1 mV, the gain
by 0.10 dB and the bandwidth by 3.4 MHz (same commands).

## 4. Findings outside the binding rows

Peaking grows once Mcomp conducts. At 5 mA it is 7.7 to 10.7 dB above the 1 MHz value, against the
stretch limit of 1 dB (`signoff sim signoff/tia.toml ac_high --schematic`). The cause is the
follower: seen from `in`, Mcomp driven from the amplifier's output resistance R_out has an
inductive impedance of about R_out Cgs/gm, which resonates with the input capacitance near
1.6 GHz. The figure stands in the pending list, and the pulse figures that follow from it are
given in the project's design review.
