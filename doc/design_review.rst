Second review of the plan
=========================

1. Scope
--------

The second review of the plan raised four cases by reading the plan and the specification. Each
case below was run on the cell as it now stands, at the corners named, and is kept as rows of the
project's own sign-off configuration (``signoff/tia.toml``). The figures come from
``signoff run signoff/tia.toml`` on the extracted netlist unless a schematic run is named. A case
whose rows still miss stands in ``signoff/pending`` with its worst figure.

2. Output during the light pulse
--------------------------------

No row judged ``out`` while the light is on, only 80 to 100 ns after a step, and the return from
5 mA was never run. The case held: the locked rows pass while the output moves the wrong way at
both edges of a strong pulse.

The pulse bench (``benches/pulse.sp``) now states the stimulus: a 100 ns pulse from a 1 uA
baseline, with 0.2 ns edges, at nine amplitudes from 10 uA to 5 mA, and 100 ns of recovery after
it. It prints the figures listed below, each judged at every corner and amplitude by a row of
its own.

=================== ============ =========================================================
row                 limit        figure
=================== ============ =========================================================
pulse_dip           <= 1 %       wrong-way move after the rising edge, of the step
pulse_overshoot     <= 15 %      overshoot above the settled level during the pulse
pulse_ring          <= 1 %       peak-to-peak over the last 20 ns of the pulse
pulse_rail          >= 50 mV     least distance from either rail, during and after
pulse_lift          <= 1 %       wrong-way move after the falling edge, of the step
pulse_undershoot    <= 15 %      undershoot below the baseline after the pulse
pulse_recovery      <= 1 %       largest distance from the baseline 20 to 100 ns after
=================== ============ =========================================================

The wrong-way and settling limits are the 1 % of the settling rows, because a move inside that
band cannot be told from settling. The overshoot limits are the step response of a second-order
loop that peaks by 1 dB, the limit of the peaking rows (14.6 %, rounded to 15 %). The rail limit
is the headroom row's.

The rows for the overshoot (at most 10.1 %), the ring, the rail distance (at least 133.6 mV at
ss_rwcs and 5 mA) and the recovery are met. Three rows miss, each worst at 5 mA: the leading-edge
dip (7.64 % at ss_rbcs), the lift at the falling edge (21.0 % at ss_rbcs) and the undershoot
after the pulse (46.9 % at ff_rwcs). The dip comes from Mcomp's gate-source capacitance, which
pulls ``out`` down with the falling ``in`` before the amplifier answers. The lift and the
undershoot come from the return: when the light falls, Mcomp goes on feeding ``in`` until its
gate-source voltage collapses, so ``in`` overshoots its rest level and the inverter then drives
``out`` below its baseline. These rows stand in the pending list.

A faster amplifier shrinks all three. A schematic trial with the four stack devices at three
times their width (90 um each, ``signoff sim signoff/tia.toml pulse --schematic`` on that sizing)
held the dip to 0.32 %, but left the lift at 5.49 % and the undershoot at 25.7 %, and it drew
2.39 mA at ff_rbcs against the 2.5 mA supply limit (``signoff sim signoff/tia.toml op
--schematic``). It was not adopted.

3. Loop stability between 11 uA and 5 mA
----------------------------------------

Only 1 uA and 5 mA were run in AC. The case held: with Mcomp conducting, peaking passes 1 dB from
about 200 uA and reaches 6.3 to 10.1 dB at 5 mA on the extracted netlist. Seen from ``in``, the follower driven from
the amplifier's output resistance R_out has an inductive source impedance of about
R_out Cgs / gm, which resonates with the input capacitance near 1.6 GHz. The loop does not
oscillate: the pulse ring and recovery rows are met at every amplitude.

The row ``peaking_sweep`` runs the AC bench at three photocurrents a decade from 10 uA to 5 mA at
every corner against the 1 dB of the peaking rows, and is a stretch row like them. The ringing
of the same currents is held by the pulse rows of section 2. A damping network at ``out`` (a
series resistor and capacitor to ``vss``, with added capacitance across RF) was tried on the
schematic at tt and ss_rbcs. It removed the 5 mA peaking, but it roughly halved the low-current
bandwidth and grew the leading-edge dip, so it was not adopted. The rows stand in the pending
list.

4. Binding rows with mismatch
-----------------------------

The only mismatch row was the spread of the quiescent output, a stretch row. The case held for
the plan. Six rows of the project's own now run the binding electrical figures over the 30
fixed mismatch seeds at tt against the same limits: gain, bandwidth, noise, overload, headroom and
supply (``*_mismatch``), and every seed must hold. The sizer is not built yet. Its description
in the pending list carries the rule that it keeps a margin of three sigma of the mismatch
spread at each worst corner, so that a sized cell does not land on a limit.

The locked spread row is judged by the sign-off command as the mean plus three sigma of the
output level itself (0.57 V), not as the spread. The own stretch row ``output_sigma`` holds the
sigma of the same figure to 20 mV, which is the same 60 mV over three sigma.

5. Load at the output
---------------------

No bench loaded ``out``, although the comparator of the next release and its wiring connect
there. The case held for the plan. The largest load at ``out`` is now stated as 100 fF
(C_LOAD), placed by ``benches/fixture.inc`` in every bench, so every dynamic row is judged with
it. On the schematic at ss_rwcs the load lowers the bandwidth from 362.6 to 345.2 MHz and raises
the low-current peaking from 0.48 to 0.72 dB (``signoff sim signoff/tia.toml ac --schematic
--corner ss_rwcs``, with ``--at c_load=0`` for the bare output). The sizer's Cout will include C_LOAD when the sizer is built, and
the datasheet will state it. Both are in the pending list.
