Design review of the tia
========================

1. Review table
---------------

Severity is high when a binding row or the whole flow fails, medium when a figure is wrong or
unguarded but the flow stands, and low when only the verdict of a stretch row or a report is
wrong. Figures said to come from the latest sign-off are those of the hand sizing, the worst over
the five corners of ``signoff run signoff/tia.toml`` on the extracted layout with the supply straps dropped straight
onto the vss track and the n-well tap strap. The following table gives one row for each entry of
the design review of the plan (DR-1 to DR-9 and the lock repair after the first cell), one for
each entry of its review of the sizer plan (SR-1 to SR-5), one for each entry of the review of
the sizer's first search (TR-1 to TR-11, section 3), one for each case of the second review of
the plan (section 2), one for each entry of the review of the comparator plan and the crossing
repair (CR-1 to CR-6, section 4), one for each entry of the second look at the sized cell
(ST-1 to ST-3), and one for each entry of the review of the stability check that this release
takes up (ST-4 to ST-10 and ST-15), with those of the review of the compensation capacitor
(ST-11 to ST-14).

.. list-table::
   :header-rows: 1
   :widths: 22 8 32 38

   * - case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - DR-1. The overload row is out of reach with Mcomp from ``in`` to ``out``.
     - high
     - Mcomp becomes a follower (drain ``vdd``, gate ``out``, source ``in``) and the photocurrent
       leaves ``in``, so Mcomp supplies it from ``vdd`` as the current divider of equation (4)
       needs.
     - Covered. ``netlist/tia.tcl`` draws the follower. The overload and headroom rows of
       ``signoff run signoff/tia.toml`` hold it at five corners on the extracted netlist, with
       12.29 ohm at ss_rbcs and 201.8 mV at ss_rwcs in the latest sign-off. The study
       "Feasibility of the follower connection at five corners", section 2, covers it on the
       schematic.
   * - DR-2. The document's equations do not describe the netlist.
     - high
     - The sizer decides on a refined model (the loaded gain with the forward term, and two poles
       with Cout and the capacitance across RF) and prints the document's equations beside it.
     - Partly covered. ``tclsh sizer/size.tcl --evaluate`` prints the document's equations, the
       two-pole form and the refined nodal model at every corner. "Prediction of the hand
       sizing", section 2, holds them against the schematic (``tclsh sizer/benchmark.tcl``): the
       refined model within 0.01 dB and 0.4 % of bandwidth at every corner, equation (1) 0.5 to
       1.3 dB high and equation (2) 10 to 25 times high. ``tests/sizer.test`` holds the nodal
       solve to the two-pole form and the loaded gain on an ideal inverter. The prediction check,
       which will hold the model to simulation in CI, is pending.
   * - DR-3. The noise row follows the real bandwidth, which the first plan never bounded.
     - high
     - The sizer integrates the predicted noise at every corner to that corner's own predicted
       bandwidth. The capacitance across RF (Mcomp's Cgs) sets the bandwidth.
     - Covered. ``benches/tia/noise.sp`` integrates to the -3 dB point of its own run, and the noise
       row judges it at every corner, with at most 120.1 nA at ff_rbcs in the latest sign-off.
       The sizer integrates its predicted noise to each corner's own predicted bandwidth, 2.5 to
       3.5 % below the schematic ("Prediction of the hand sizing", section 2).
       ``tests/sizer.test`` holds the integration to a hand figure on a resistor network.
   * - DR-4. The C_PAD fault cannot fail a 20 % Cin comparison.
     - medium
     - The prediction check compares the fixture part of Cin with C_PD + C_ESD + C_PAD within
       1 % and the cell part within 20 %. Listed misses are keyed by figure, corner and sign.
     - Covered. ``make check-prediction`` holds the fixture part within 1 % and the cell part
       within 20 % at every corner ("Prediction of the hand sizing", section 6). The planted
       fault ``tests/faults/cpad_dropped.patch`` drops C_PAD from the sizer's stated input load,
       and the sign-off's fault run requires the check to fail on it with
       ``prediction:cin_fixture:tt:low``. The fixture part then misses by -10.6 % at every
       corner, while the whole Cin (8.6 %) and the bandwidth (4 %) stay inside their
       tolerances.
   * - DR-5. The device tables do not describe the devices where they sit.
     - medium
     - The tables gain a Vsb axis, Vds down to 25 mV and L up to 4 um. Cgd is cgd plus cgdol.
     - Covered. ``tables/sweep.tcl`` (``make tables``) writes ``build/tables/CORNER_DEVICE.csv``
       and ``build/tables/rppd.csv`` with Vgs from 0 V, Vsb to 0.9 V, Vds from 25 mV, L to 4 um
       and finger widths of 0.5, 1, 2, 4, 5 and 10 um. Cgs is cgs plus cgsol and Cgd is cgd plus
       cgdol, as the model reports them. The lookup package ``sizer/tables.tcl`` is tested by
       ``tests/tables.test``. ``tests/table_points.test`` compares Id, gm, gds and gmb of the
       cell's 30 um, 6-finger NMOS at Vsb 0.6 V with a separate operating-point run (2 %), one
       PMOS point the same way, Cgd with an AC measurement (5 %) and rppd with a resistor run
       at each resistor corner (1 %).
   * - DR-6. The DC grid had no 5 mA point, and its slope method changed the verdict.
     - high
     - The grid runs at 20 points a decade to 1 mA and then in 25 uA steps to 5 mA, stepped from
       the control section. The figure is the least central difference. The 5 to 10 mA segment
       and the dynamic range run in benches of their own.
     - Covered. ``benches/tia/dc.sp`` steps that grid, and ``benches/tia/dc10.sp`` and
       ``benches/tia/dr.sp`` hold the stretch segments. ``tests/dc_bench.test`` checks both grids,
       and the slope and headroom on resistor and diode networks against hand figures,
       including the 5 mA point.
   * - DR-7. An infeasible specification stopped the whole flow.
     - high
     - The sizer always writes its closest candidate with a header naming the rows it misses,
       and exits non-zero only for a missed row that is not in ``signoff/pending``.
     - Covered. ``tclsh sizer/size.tcl`` writes the closest candidate with a ``# missed:`` line
       for each row and corner, and exits non-zero only for a missed row that is not listed as
       ``tia:spec:ROW``, ``stretch:ROW`` or ``sizer:ROW``. ``tests/search.test`` runs it on a
       limits copy that asks for 5 GHz of bandwidth, with and without the misses listed.
   * - DR-8. The 5 mA sink and the ff supply current fought over Mn1.
     - high
     - The follower of DR-1 takes the photocurrent off the stack. The Mp1 to Mn1 ratio (the trip
       point) is a search variable with the supply row held at ff_rbcs.
     - Covered. The search steps the Mp1 to Mn1 ratio over 1, 1.5 and 2 and holds the supply
       row at every corner, ff_rbcs included, before it sizes RF and Mcomp. The bias branch
       keeps the hand sizing's devices, which the pending row ``sizer`` records.
   * - DR-9. The sizer's two-minute budget could not hold a full grid.
     - high
     - A staged search is capped at 3,000 evaluated candidates, with shared lengths, RF in closed
       form, Mcomp's width by bisection and a cached quiescent solve.
     - Covered. Mn1 and Mp1 share a length, as do Mn2 and Mp2, RF comes from the loaded gain in
       closed form, and Mcomp's width from a scan and a bisection. Small-signal evaluations are
       capped at 3,000 and DC transfers at 1,200 a round, both written into the predictions file
       and tested in ``tests/search.test``.
   * - Lock repair after the first cell. The locked output_spread row judged the mean plus three
       sigma of the output level against 60 mV.
     - low
     - The locked row now uses the statistic "sigma" with at most 20 mV, the same 60 mV over
       three sigma. The locked specification was copied again from the lock, and the 'tool:' row
       of ``signoff/pending`` and the stand-in row output_sigma were removed.
     - Covered. ``signoff/tia.limits.toml`` holds the repaired row, which the latest sign-off
       met at 1.29 mV over 30 seeds at tt.
   * - SR-1. The tables do not cover Mcomp where it sits.
     - high
     - Vgs starts at 0 V (12.5 mV steps to 0.3 V), Vsb reaches 0.9 V, and 4 um is on the
       finger-width axis.
     - Covered by the device tables of DR-5. ``tests/table_points.test`` holds Mcomp at its rest
       bias (Vgs 0 V, Vsb 0.57 V) against an operating-point run, Cgs and Cgb included. Cgb was
       added to the tables when the sizer's model found Mcomp's gate-bulk capacitance (about
       200 fF at rest) missing from Cout ("Prediction of the hand sizing", section 3).
   * - SR-2. Cheap rows were judged before Mcomp was sized.
     - high
     - Mcomp is sized for each stack before bandwidth, noise and the pulse proxy are judged.
     - Covered. For each stack the search finds Mcomp's least passing width at each length
       and then judges the small-signal rows, going to wider passing widths when they miss.
       ``tests/search.test`` holds a stack (hand sizing with RF 3.0 um) that misses 200 nA with
       Mcomp at 100 um and meets it at 400 um.
   * - SR-3. The overload row is not monotonic in Mcomp's width.
     - high
     - A coarse scan of finger counts finds the passing window and a bisection runs inside it. A
       length without a window is reported, and the chosen width is checked on the full grid.
     - Covered. ``search::comp_window`` scans 5, 10, 20, 30 and 40 fingers without skipping,
       then bisects between the first pass and the failing count below it. The winner is
       judged again on the full grid at five corners. ``tests/search.test`` holds a
       fail-pass-fail-pass and a pass-fail-pass case and a length with no window.
   * - SR-4. Two minutes hold about sixteen full DC evaluations.
     - high
     - Small-signal and DC evaluations have separate count caps. The search solves a reduced
       grid at the binding corners with warm starts, and the full grid runs on the winner only.
     - Covered. The search solves a grid of 43 points (every second decade point from 10 uA,
       every eighth linear step and the three points about 5 mA) at ss_rbcs, and the full grid
       at five corners on the winner. Both caps are tested.
   * - SR-5. Three-sigma margins cover mismatch but not the model's own error.
     - high
     - Each margin is three sigma plus the row's measured model error at that corner plus the
       schematic-to-extracted shift of the last sign-off. The prediction check also reports
       noise, slope, headroom and supply.
     - Partly covered. The prediction check reports noise, least slope, headroom, supply and
       peaking at every corner, and ``make calibrate`` writes each row's model error and
       schematic-to-extracted shift to ``sizer/calibration.csv`` ("Prediction of the hand
       sizing", sections 6 and 7). On the hand sizing the model error is within 3.5 %, while the
       extraction shift is -18.5 to -21 % on bandwidth and -14.5 to -15.9 % on noise. The
       search that adds these to its margins stands in ``signoff/pending`` (row ``sizer``).
   * - TR-1. The search's axes exclude the region that meets the pulse rows.
     - high
     - RF is tried at 1, 1.5, 2 and 2.5 times its least length, the cascodes get a width ratio of
       their own, and the level of ``vbn`` becomes a variable.
     - Covered. ``sizer/search.tcl`` steps RF at 1, 1.5, 2 and 2.5 times its least length, the
       cascodes at 1, 2 and 3 times their input device, Mp1 at 0.5, 0.75 and 1 times Mn1, and Rbn
       at 16 and 8 um (``vbn`` 0.996 and 1.058 V at ss_rbcs). Its winner (RF 6.83 um, 2.5 times
       its least length of 2.73 um, Rbn 8 um) met every binding and pulse row at all five corners
       after extraction ("Sizing of the tia", section 2). The search now also steps the cascode
       length over 0.13, 0.18 and 0.25 um. Runs of the sizer at each length alone gave 1623.0,
       1739.1 and 1852.8 um2, the pulse proxy binding at each, so 0.13 um stays on that
       measurement ("Sizing of the tia", section 10.5).
   * - TR-2. The pulse proxy does not separate passing from failing sizings.
     - high
     - The proxy becomes the stack's small-signal gain at the 5 mA point, calibrated at three or
       more stated sizings, and the pulse bench runs on the schematic of each winner at ss_rbcs,
       ss_rwcs and ff_rwcs.
     - Covered, with a second proxy. On 17 sizings run on the schematic at ss_rbcs and 5 mA the
       gain alone did not separate passing from failing sizings when Mcomp was wide and the stack
       weak (2.0 and a 2.45 % lift), so Mcomp's Cgs over the gm of Mn1 and Mp1 (the coupling
       time) is held too. Both are calibrated on those 17 sizings ("Sizing of the tia", section 4).
       ``tests/search.test`` (search-proxy-ngspice) holds both against an AC and an operating
       point run of the hand sizing within 5 % (1.399 against 1.417, and 340.5 against 339.0 ps).
   * - TR-3. The least slope carries the convergence error of one point.
     - high
     - The dc, dc10 and dr benches solve every grid point to reltol = 1e-6 and vntol = 1 nV.
     - Covered. ``tests/dc_bench.test`` (dc-slope-tf) holds the dc bench's least slope against
       ``tf v(out) Iph`` at the same photocurrent within 2 % on the search's second sizing at
       ff_rwcs: 14.834 against 14.833 ohm at 5 mA. The same deck at the default tolerances gave
       9.065 ohm at 4.625 mA, where ``tf`` gives 15.876 ohm (-42.9 %). Section 3 gives the least
       slope of the committed sizing before and after the change.
   * - TR-4. Gate area does not predict the cell's area.
     - medium
     - The objective becomes the cell area predicted from the layout script's footprints, fitted
       to the sign-off's area of two sizings and tested on a third.
     - Covered. ``sizer/footprint.tcl`` predicts the area from the layout script's own geometry.
       With one fitted constant (the implant overhang, 0.03 um) it gives 1321.60 and 2104.33 um2
       on the two sign-off areas and 1479.12 um2 on a third sizing measured at 1479.1 um2
       (``tests/footprint.test``). It predicted the sized cell at 1623.0 um2, and the sign-off
       measured 1623 um2.
   * - TR-5. The RF and Mcomp faults patch one sizing's values.
     - high
     - ``tests/faults/rf_halved.patch`` and ``tests/faults/mcomp_tenth.patch`` patch the sizing
       reader ``netlist/sizing.tcl``, which halves RF's length or divides Mcomp's finger count by
       ten (keeping its finger width) after reading, for the netlist and the layout alike.
     - Covered. The fault run of ``signoff run signoff/tia.toml`` catches both on the committed
       sizing in CI, and caught both once outside CI on the search's first sizing (section 3).
   * - TR-6. The prediction check stops on a sizing that misses a row on the schematic.
     - medium
     - ``checks/prediction.tcl`` takes the figures of a run that exits 1 when its only complaints
       are missed rows and every expected figure is in its values file. Any other exit status,
       any other printed complaint (a failed measure, a row not measured, an unread line) and a
       missing figure fail the check.
     - Covered. ``tests/prediction.test`` holds the printed lines and values file of the second
       sizing's run at ff_rwcs (overload missed at 9.065 ohm) as a run that gives the comparison,
       the same values without the overload figure as a failure, and a run of RF halved whose
       5 mA AC measure found nothing as a failure. Section 3 gives the run of ``make calibrate``
       on the second sizing.
   * - TR-7. A long RF leaves the RF-halved fault uncaught.
     - medium
     - The sizer prints the predicted gain with RF halved, and where it still meets the row the
       fault stands in ``signoff/pending`` as a listed miss with that figure. RF is never
       shortened to keep the fault caught.
     - Covered as a listed miss. The predictions file prints the least gain with RF halved
       (57.94 dBohm at ss_rbcs for the sized cell). The fault run of the sign-off gave 58.71 dBohm
       at ss_rbcs after extraction, so the fault is not caught. The least area at 1, 1.25, 1.5,
       1.75, 2 and 2.5 times RF's least length is none (noise), 2105.7, none through the pulse bench, 1711.2,
       1711.2 and 1623.0 um2. Three attempts with a shorter RF, each signed off whole outside CI,
       gave 56.04 (not caught), 54.89 and 53.66 dBohm (caught) with RF halved, at 1711.2, 1755.3
       and 2105.7 um2. The cell stays, since each is larger, and the fault stands in
       ``signoff/pending`` as ``tia:faults:rf_halved`` with the records and the best figure
       ("Sizing of the tia", section 10). ``tests/search.test`` (search-rf-halved-signoff) holds
       the model's 53.62 dBohm against the fault run's 54.89 dBohm on the second attempt.
   * - TR-8. The pulse margin had no measured source.
     - medium
     - ``make calibrate`` writes each pulse row's shift from the verification's schematic figures
       and the sign-off's extracted ones at the same corner and amplitude.
     - Covered. ``make calibrate`` runs the pulse bench on the schematic at ss_rbcs, ss_rwcs and
       ff_rwcs and writes, for the dip, overshoot, rail, lift and undershoot rows, the shift at the
       amplitude where the extracted figure is worst. ``tests/prediction.test``
       (calibrate-pulse-worst) holds the choice of amplitude in both orders.
   * - TR-9. Each calibration round moved the sizing, and the loop had no end.
     - medium
     - Every error and shift of the calibration file is the worst over every sizing signed off so
       far, and the loop of sizing, sign-off and calibration stops after at most three rounds.
     - Covered. ``sizer/calibration.csv`` holds one record for each sizing signed off (the hand
       sizing, the search's first sizing and the sized cell), and the search takes the error and
       shift that hurt each row most (``tests/search.test``, search-calibration-worst, in both
       orders). One calibration round reached the fixed point: the search with the three
       sizings' records returned the sizing just signed off.
   * - TR-10. A verification miss did not change what the search looked for.
     - medium
     - A miss raises the proxy's least value at that corner above the missed candidate's proxy.
     - Covered. ``search::after_miss`` raises the least proxy at the missed corner to 1.02 times
       the candidate's figure, and after a dip or lift miss lowers the greatest coupling time to
       0.98 times its figure (``tests/search.test``, search-after-miss). The sized cell passed its
       first verification, so the rule did not act in the committed run.
   * - TR-11. The larger search space did not fit the caps.
     - high
     - Each combination is judged first on the small-signal rows, the supply and the proxy, and
       only passing ones get the Mcomp scan in order of predicted area. The caps count over the
       whole run, and a cap that is reached writes the closest candidate.
     - Covered. The caps count over the whole run, and a cap that is reached returns the closest
       candidate (``tests/search.test``, search-cap-closest, and search-infeasible, which reaches
       the small-signal cap with a 5 GHz bandwidth row, both caps set to 300 for the test). The committed run judged 224 stacks, 140 of which
       passed the supply and the proxy and got the Mcomp scan, with 1,349 small-signal
       evaluations and 1,951 DC solves.
   * - Output during the light pulse (section 2.1). No row judged ``out`` while the light is on,
       and the return from 5 mA was never run.
     - high
     - None adopted. A faster amplifier shrinks the three misses, but the trial of section 2.1
       left two of them unmet and came close to the supply limit.
     - Covered by the sized cell. ``benches/tia/pulse.sp`` feeds seven own rows in
       ``signoff/tia.toml``, and ``tests/pulse_bench.test`` tests its figures on stand-ins. On the
       hand sizing pulse_dip (1.78 %), pulse_lift (17.3 %) and pulse_undershoot (42.7 %) missed
       at 5 mA. The sized cell meets all seven at five corners after extraction, with at most a
       0.33 % dip, a 0.82 % lift and a 13.5 % undershoot ("Sizing of the tia", section 2).
   * - Loop stability between 11 uA and 5 mA (section 2.2). Only 1 uA and 5 mA were run in AC.
     - medium
     - None adopted. A damping network at ``out`` removed the 5 mA peaking, but it roughly
       halved the low-current bandwidth and grew the dip.
     - The stretch row peaking_sweep of ``signoff/tia.toml`` judges nine photocurrents. It missed
       from 200 uA up in the latest sign-off (9.09 dB at ss_rbcs, 5 mA), and on the sized cell
       from 500 uA up (6.61 dB at ff_rwcs, 5 mA). It stands in ``signoff/pending`` with
       peaking_high, each with three attempts signed off whole outside CI ("Sizing of the tia",
       section 11). Mcc of about 580 fF gave 1.10 dB at 5 mA but 3.06 dB at 500 uA and missed
       pulse_overshoot and pulse_undershoot. A shorter stack gave 2.67 dB at worst over the sweep
       but missed the overload row. Without Mcc the 5 mA peaking rises with the amplifier's gain
       there, which the overload row needs. The pulse ring and recovery rows hold the ringing.
   * - Binding rows with mismatch (section 2.3). The only mismatch row was the spread of the
       quiescent output, a stretch row.
     - medium
     - Six own rows judge the binding figures over the 30 fixed seeds at tt, every seed against
       the locked limit.
     - Covered by the six ``*_mismatch`` rows in ``signoff/tia.toml``, all met in the latest
       sign-off and on the sized cell. The sizer holds three sigma of each row's predicted spread
       as part of its margin. "Sizing of the tia", section 5, compares the predicted sigmas with
       the 30 seeds.
   * - Load at the output (section 2.4). No bench loaded ``out``, where the comparator of the
       next release connects.
     - medium
     - The largest load at ``out`` is stated as C_LOAD (100 fF).
     - Covered for the benches and the sizer. ``benches/tia/fixture.inc`` places C_LOAD in every
       bench, so every dynamic row is judged with it, and the sizer reads it from there into its
       Cout. The datasheet statement is pending.

   * - CR-1. A three-sigma margin on the offset row leaves no sizing of the comparator.
     - high
     - No comparator row is judged on every seed, so no corner row takes a three-sigma margin. The
       offset row holds the systematic offset with the model error and the extraction shift, and
       the offset_sigma row holds the predicted sigma with its calibrated model error.
     - Open. The comparator is not built yet; it stands in ``signoff/pending`` as
       ``comparator``. The rows come with the issue "The comparator from a hand sizing, through
       Magic layout and a whole signoff run in CI", and the margins with the issue "The sizer's
       comparator model, its evaluate mode and prediction check, with the sizer split by block
       and mismatch sigmas that carry the per-instance draws".
   * - CR-2. The sigma model leaves out the per-instance length and width draws.
     - medium
     - The sigma model adds the kit's per-instance dl and dw through each device's sensitivity to
       L and W, for both blocks, and the netlist writes each input device of the comparator as
       the instances that the layout draws.
     - Open. The TIA's sigmas still carry the area terms alone ("Sizing of the tia", section 5).
       The repair comes with the issue "The sizer's comparator model, its evaluate mode and
       prediction check, with the sizer split by block and mismatch sigmas that carry the
       per-instance draws".
   * - CR-3. The trip-point sweep cannot see the half-width fault.
     - high
     - The offset bench sweeps 300 mV either side of ``vth`` in 1 mV steps, then 2 mV in 0.05 mV
       steps, so a large offset is printed and fails the row by value.
     - Open. The offset bench comes with the issue "The comparator from a hand sizing, through
       Magic layout and a whole signoff run in CI".
   * - CR-4. The thresholds did not fit the TIA's signal or the pair's headroom.
     - high
     - The comparator's rows hold for thresholds from 0.38 to 0.55 V, the sizer keeps the tail in
       saturation with 50 mV to spare at 0.55 V, and the receiver bench sets its threshold 10 mV
       above the TIA's rest level of the same run.
     - Open. The thresholds are in the locked ``signoff/comparator.limits.toml``; the benches
       and the sizer's tail rule come with the comparator's issues named under CR-1.
   * - CR-5. The CI budget did not close on two cores.
     - high
     - Each step of ``make test`` prints its CPU-minutes and ngspice runs, and the total stands
       before the closing line. The TIA's steps are cut by counts with the signed-off figures
       unchanged within their benches' precision (section 4).
     - Covered for the TIA. ``tests/run.sh`` prints the figures of each step, and
       ``tests/usage.test`` holds the CPU time against a hand sum and against a process's own
       rusage. Section 4 gives the figures of each step before and after the cuts and every
       row's worst figure in both runs.
   * - CR-6. The drafted comparator limits could not be met together.
     - high
     - The locked limits are those that a simple design meets with margin (delay 1.5 ns,
       dispersion 1.0 ns, recovery 2.5 ns, offset and its sigma 3 mV), with the walk as a stretch
       row.
     - Covered for the lock. ``signoff/comparator.limits.toml`` is the lock's copy, unchanged,
       and the lock check of ``signoff run signoff/tia.toml`` compares it. No configuration
       includes it until the comparator's issue.
   * - ST-1. No row sees the loop's margin.
     - high
     - A loop-gain check on the extracted cell with own rows (phase margin at least 45 degrees,
       gain margin at least 10 dB, 1 uA to 5 mA, five corners), which the sizer predicts and
       holds.
     - Covered by the check and the search, with both rows out of reach. ``checks/stability.tcl``
       gives 38.7 degrees at ff_rwcs and 1 mA and 8.2 dB at ff_rwcs and 5 mA on the extracted cell.
       The search holds both rows at every condition on the model and runs the stability check on its
       winner's schematic; no candidate meets them with their margins, and three recorded attempts
       reached 45.5 degrees and 12.5 dB only by missing pulse rows at 27 C ("Sizing of the tia",
       section 9), so both stand in ``signoff/pending`` with those records.
   * - ST-2. Two pulse rows miss at the crossings.
     - high
     - pulse_lift at ss and -40 C and pulse_undershoot at ff, 125 C and 1.08 V become own rows
       beside overload_cold, and the sizer mends all three in one new sizing.
     - Covered by own rows; the cold rows out of reach, the hot one open. pulse_lift_cold and
       pulse_undershoot_hot are own rows of ``signoff/tia.toml`` beside overload_cold, judged in CI.
       The sizer judges all three at their crossings. The three recorded attempts of "Sizing of the
       tia", section 9, met the cold rows only by missing pulse_undershoot at 27 C, and those rows
       carry the records in their ``out_of_reach`` lists. The three sizings with a shorter RF of
       section 10 met the hot undershoot (12.37, 11.96 and 9.15 %) with every row that the cell
       meets, at 1711.2 to 2105.7 um2, while the least-area cell misses it (16.72 %); the search's
       hot proxy does not rank them above the cell, and the row stays open in ``signoff/pending``.
   * - ST-3. Mn2 does not cascode at rest.
     - medium
     - The search reaches lower ``vbn`` levels, and the sizer's model shows Mn2's region in its
       predictions.
     - Covered. The search steps Rbn to 24 and 32 um. At 32 um the model puts Mn2 of the committed
       stack in saturation at rest at every condition but 125 C and 1.08 V, and the predictions file gives Mn2's drain-source and saturation voltage
       at rest and at 5 mA with its region at every condition (rows mn2_rest and mn2_end). The
       committed cell keeps Rbn at 8 um, where Mn2 has 67 to 101 mV against 168 to 217 mV at rest.
   * - ST-4. The stability check fails a loop that is stable at every frequency.
     - high
     - A point whose loop gain stays below 0 dB over the sweep is printed with its greatest loop
       gain and that frequency and never ends the check. At a judged photocurrent it meets the
       phase-margin row only under the rule of ST-10. A loop gain above 0 dB over the sweep, a
       probe that did not run, an unreadable output and a missing point still fail.
     - Covered. In ``tests/stability.test``, ``stability-no-crossover`` expects the printed
       result on a stand-in whose loop gain is 0.5, ``stability-check-printed`` runs the whole
       check on a stand-in whose loop gain falls to about -50 dB at 10 mA (printed only) and
       passes, ``stability-margins-above`` fails a loop gain of 2 at every frequency, and
       ``stability-run-garbled`` and ``stability-netlist-missing`` fail an unreadable probe file
       and a missing netlist.
   * - ST-5. The 1 mA phase margin and the cold slope pull against each other.
     - high
     - The search steps the lengths of Mn1, Mp1 and Mcomp, the cascode ratio and ``vbn``
       together, with both rows held with their margins.
     - Covered by the search, with the rows out of reach. The search steps the stack length from
       0.13 um, seven Mcomp lengths, cascode ratios to 5, Rbn to 32 um and Mcc together, with the cold
       slope and the loop rows held at their crossings. Its best candidate on the phase margin had 50.5
       degrees predicted against the 54.6 that the margin asks for, and the attempts of "Sizing of the
       tia", section 9, record the trade against the pulse rows.
   * - ST-6. A crossing row with no corners of its own stops the sizer.
     - high
     - A crossing row names its own corners, each with a table, and the stability check runs at
       each crossing that an own row names.
     - Covered. Each crossing row names its corners, the sizer reads the tables of each condition
       and ends with one line where a condition has none (``sizer-cli-condition-table``), and
       ``checks/stability.tcl`` runs at every crossing that an own row names
       (``stability-check-crossing``).
   * - ST-7. The table grid cannot reach the lengths that ST-5 measured.
     - medium
     - The MOS tables add L of 0.15 and 0.20 um at every corner.
     - Covered. ``tables/sweep.tcl`` sweeps both lengths at tt, ff and ss. In
       ``tests/table_points.test``, ``points-nmos-0.15``, ``points-nmos-0.20``,
       ``points-pmos-0.15`` and ``points-pmos-0.20`` hold a 30 um, 6-finger device at each new
       length against a separate operating-point run within 2 %. ``make tables JOBS=2`` pinned to
       two cores took 1.14 CPU-minutes before and 1.50 after, against the step's budget of 4. The
       search's steps are unchanged, and ``make size`` still writes the committed sizing.
   * - ST-8. The model's gain margin is missing where the schematic has one.
     - medium
     - The gain margin is the least over every crossing of -180 degrees modulo 360. The
       prediction check prints a point where the model finds no crossing and the schematic does
       as a miss, and the search runs the stability check on its winner's schematic.
     - Covered. ``prediction-crossings`` and ``prediction-crossings-schematic`` in
       ``tests/prediction.test`` hold the printed misses in both directions, which gate nothing. The
       search runs the stability check on its winner's schematic at every condition
       (``verify::loop``), and a miss there moves the row's least predicted margin past the missed
       candidate (``search-after-miss-loop``).
   * - ST-9. The crossing pulse rows had no verification and no shift.
     - high
     - The pulse verification and the prediction check also run at each crossing row's corners
       and condition, and the calibration keeps each crossing's error and shift apart.
     - Covered. The pulse verification runs at each crossing that holds a pulse row and judges there
       only its rows, the prediction check runs at every crossing, and ``sizer/calibration.csv`` keeps
       each crossing's error and shift under its condition's name, from a whole sign-off of the
       committed cell. A crossing with no record yet takes the record of its row's counterpart at its
       own corner (``search-crossing-margin``).
   * - ST-10. A loop gain below 0 dB does not prove that the cell cannot ring.
     - high
     - A point whose loop gain stays below 0 dB meets the phase-margin row only if the
       transimpedance with the input gates held still rises by at most 2.3 dB. The check runs
       that bench at such judged points, and the sizer's model computes the same rise.
     - Covered. ``stability-check-held-met`` and ``stability-check-held-missed`` run the whole
       check on stand-ins whose held transimpedance rises 2.005 and 2.517 dB (closed forms 2.001
       and 2.513 dB) and meet and miss the row. ``stability-verdict-held`` holds 2.29 dB as met,
       2.31 dB and a point with no held run as missed. ``sizer-loop-held`` in
       ``tests/sizer.test`` holds the model's rise to its closed form.
   * - ST-11. No sizing without a compensation capacitor holds the loop and cold rows inside the
       area row.
     - high
     - The cell gains Mcc, a MOS gate from ``out`` to a supply, drawn, extracted and modelled like
       every other device and sized by the search, zero included.
     - Covered for the device and the search. An NMOS on ``vss`` is kept by measurement ("Sizing of
       the tia", section 8.1). ``netlist/tia.tcl``, ``layout/tia.tcl``, the footprint model and the
       sizer's model hold it, and the search sizes it at none and three levels up to about 290 fF. The
       committed sizing with 290 fF gained 4.7 degrees and 3.4 dB after extraction and missed
       pulse_overshoot and pulse_undershoot at 27 C ("Sizing of the tia", section 9.3), so no Mcc is
       kept.
   * - ST-12. A sizing with no Mcc cannot be read.
     - high
     - Mcc's keys are optional. A sizing without them has no Mcc, and the sizer writes them only
       when Mcc has fingers.
     - Covered. In ``tests/netlist.test``, ``netlist-mcc`` and ``netlist-mcc-none`` write a
       sizing with and without Mcc, ``netlist-mcc-part`` refuses two of its three keys and
       ``netlist-mcc-zero`` a finger count of 0. ``search-sizing-text-mcc`` in
       ``tests/search.test`` writes its keys only where it has fingers, and every stored sizing of
       the tests and the committed sizing still read; the sign-off's rebuilt check holds the
       committed sizing equal to the one ``make size`` writes.
   * - ST-13. After a miss, the search shuts out the Mcc that would mend it.
     - high
     - After a pulse or loop miss, the search verifies the same candidate with the next larger
       Mcc before it moves any limit.
     - Covered. After a pulse or loop miss the search verifies the same candidate with the next
       larger Mcc first, where the model holds it, and a moved limit holds only candidates with no more
       Mcc than the missed one (``search-after-miss-level``, in both orders of two misses).
   * - ST-14. Mcc costs the cell's height, not only its gate.
     - medium
     - Mcc is placed where it adds least area, and the footprint model counts it as drawn.
     - Covered. ``layout/tia.tcl`` places Mcc at the left end of the resistor row. With 193 fF of
       Mcc the committed sizing keeps its 1623.0 um2, and three larger forms drew 1998.5, 2008.3
       and 2120 um2 against 1998.46, 2008.27 and 2119.96 um2 from ``sizer/footprint.tcl``
       (``footprint-mcc``, ``footprint-mcc-tall`` and ``footprint-mcc-wide`` in
       ``tests/footprint.test``).
   * - ST-15. The probe's best point misses after extraction, and the check cannot judge it.
     - high
     - A point whose phase does not reach -180 degrees in the sweep meets the gain-margin row
       only where its loop gain at the last frequency lies at least the limit below 0 dB and
       falls over the last decade; the prediction check reports such a point and goes on. The
       search takes the extraction shifts of each sized cell into its margins, with Mcc and
       wider supply straps.
     - Covered for the check. ``stability-margins-bound`` and ``stability-margins-rising`` hold
       the loop gain at the last frequency and its fall against a two-pole form, with and
       without three zeros that make it rise. ``stability-verdict-bound`` holds 10.01 dB below
       0 dB as met and 9.99 dB as missed. ``prediction-loop-schematic`` and
       ``prediction-loop-none`` show that the prediction check goes on past a point with no
       figure, while ``calibrate-stability-unmeasured`` keeps the calibration failing on it. The
       extracted copy with Mcc of "Sizing of the tia", section 8.2, has such a point (ff_rwcs,
       100 uA, 60.3 dB below 0 dB and falling), which the bound meets. Its supply wiring drops
       6.74 mV at Mp1's sources at 5 mA and -40 C, and a wider tap strap changed neither that nor
       the cold slope (section 8.3). The sizing part is open until the issue "The crossings
       mended by the sizer: tables at -40 C and 125 C, every own row's condition judged, and one
       new sizing that meets the crossing and stability rows".

2. Second review of the plan
----------------------------

The second review of the plan raised four cases by reading the plan and the specification. Each
case was run on the cell as it now stands and is kept as rows of ``signoff/tia.toml``. Figures
are from the latest sign-off on the extracted netlist unless a schematic run or the first cell's
run is named. The layout of the latest sign-off lowered the resistance of the source wiring of
Mn1 and Mp1, which raised the extracted quiescent current at tt from 0.439 to 0.493 mA.

2.1 Output during the light pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked rows pass while the output moves the wrong way at both edges of a strong pulse. The
pulse bench (``benches/tia/pulse.sp``) runs a 100 ns pulse from a 1 uA baseline, with 0.2 ns edges,
at nine amplitudes from 10 uA to 5 mA, and 100 ns of recovery after it. Each of its figures is
judged at every corner and amplitude by an own row. The following table gives the rows and their
worst figures in the latest sign-off. Percentages are of the step.

=================== ========== ================================================ ========= ===============
row                 limit      figure                                           worst     where
=================== ========== ================================================ ========= ===============
pulse_dip           <= 1 %     wrong-way move after the rising edge             1.78 %    ss_rbcs, 5 mA
pulse_overshoot     <= 15 %    overshoot above the settled level                9.91 %    ss_rwcs, 10 uA
pulse_ring          <= 1 %     peak-to-peak over the last 20 ns of the pulse    0 %       every corner
pulse_rail          >= 50 mV   least distance from either rail                  133.5 mV  ss_rwcs, 5 mA
pulse_lift          <= 1 %     wrong-way move after the falling edge            17.3 %    ss_rbcs, 5 mA
pulse_undershoot    <= 15 %    undershoot below the baseline after the pulse    42.7 %    ff_rwcs, 5 mA
pulse_recovery      <= 1 %     largest distance from the baseline 20 to 100 ns  0.0004 %  tt, 10 uA
=================== ========== ================================================ ========= ===============

The wrong-way and settling limits are the 1 % of the settling rows, because a move inside that
band cannot be told from settling. The overshoot limits are the step response of a second-order
loop that peaks by 1 dB (14.6 %, rounded to 15 %), and the rail limit is the headroom row's.

The dip misses only at 5 mA at ss_rwcs and ss_rbcs. The lift misses from 500 uA up at the ss
corners, from 1 mA up at tt and from 2 mA up at the ff corners. The undershoot misses from 2 mA up
at every corner. In the first cell's run the dip was 7.64 %, the lift 21.0 % and the undershoot
46.9 %. The dip comes from Mcomp's gate-source capacitance, which pulls ``out`` down with the
falling ``in`` before the amplifier answers. When the light falls, Mcomp goes on feeding ``in``
until its gate-source voltage collapses, so ``in`` overshoots its rest level and the inverter then
drives ``out`` below its baseline. This causes both the lift and the undershoot.

A schematic trial with the four stack devices at three times their width (90 um each,
``signoff sim signoff/tia.toml pulse --schematic`` on that sizing) held the dip to 0.32 %, but
left the lift at 5.49 % and the undershoot at 25.7 %. It drew 2.39 mA at ff_rbcs against the
2.5 mA supply limit (``signoff sim signoff/tia.toml op --schematic``), and was not adopted.

2.2 Loop stability between 11 uA and 5 mA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Mcomp conducting, the peaking exceeds 1 dB from 200 uA up at tt, ss_rwcs, ff_rwcs and
ff_rbcs and from 500 uA up at ss_rbcs, and reaches 5.29 to 9.09 dB at 5 mA. Seen from ``in``, the
follower driven from the amplifier's output resistance R_out has an inductive source impedance of
about R_out Cgs / gm. By this estimate it resonates with the input capacitance near 1.6 GHz. The
pulse ring and recovery rows are met at every amplitude and corner, so the loop settles.

The stretch row peaking_sweep runs the AC bench at three photocurrents a decade from 10 uA to
5 mA at every corner against the 1 dB of the peaking rows. The ringing at the same currents is
held by the pulse rows of section 2.1. A damping network at ``out`` (a series resistor and
capacitor to ``vss``, with added capacitance across RF) was tried on the schematic at tt and
ss_rbcs, and was not adopted for the reasons given in the table of section 1.

2.3 Binding rows with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Six own rows (``*_mismatch``) run gain, bandwidth, noise, overload, headroom and supply over the
30 fixed mismatch seeds at tt against the locked limits, and every seed must hold. The following
table gives the worst seed of each row in the latest sign-off.

=================== ============== ============ ======
row                 limit          worst seed   seed
=================== ============== ============ ======
gain_mismatch       >= 56 dBohm    62.48 dBohm  10
bandwidth_mismatch  >= 150 MHz     341.7 MHz    30
noise_mismatch      <= 200 nA      109.3 nA     5
overload_mismatch   >= 10 ohm      14.72 ohm    10
headroom_mismatch   >= 50 mV       218.1 mV     12
supply_mismatch     <= 2.5 mA      0.509 mA     20
=================== ============== ============ ======

The sizer is not built yet. Its entry in ``signoff/pending`` carries the rule that it keeps a
margin of three sigma of the mismatch spread at each worst corner, so that a sized cell does not
land on a limit.

2.4 Load at the output
~~~~~~~~~~~~~~~~~~~~~~

The comparator of the next release and its wiring connect at ``out``, and their largest load is
stated as C_LOAD (100 fF). ``benches/tia/fixture.inc`` places it in every bench. On the schematic at
ss_rwcs the load lowers the bandwidth from 362.6 to 345.2 MHz and raises the low-current peaking
from 0.48 to 0.72 dB (``signoff sim signoff/tia.toml ac --schematic --corner ss_rwcs``, with
``--at c_load=0`` for the bare output). The sizer's Cout will include C_LOAD, and the datasheet
will state it. Both stand in ``signoff/pending``.

3. Review of the sizer's first search
-------------------------------------

The review of the search's first sizings (TR-1 to TR-11) was answered in two parts. The repairs
of TR-3, TR-5 and TR-6 below are built, and the rest wait for the rebuilt search. Two sizings of
the search are named here. The first is the output of ``make size`` with the committed
calibration (stack 90/0.25 um, cascodes 90/0.13 um, RF 1 x 4.12 um, Mcomp 300/0.13 um in 30
fingers). The second is the output of ``make size`` after ``make calibrate`` on the first, with
RF 5.71 um long and the rest unchanged; it is kept as ``tests/cases/sizing_second_search.sizing``.
Both were made again in a scratch clone with the sizer as it stands, and gave the figures of the
review (first sizing: least slope 9.875 ohm at ss_rbcs and a 1.22 % lift after extraction).

3.1 Least slope to the circuit's precision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dc, dc10 and dr benches now solve each grid point to reltol = 1e-6 and vntol = 1 nV. The
following table gives the least slope of the committed sizing before and after the change. The
schematic figures come from ``signoff sim signoff/tia.toml dc --schematic --corner NAME`` (before,
in the prediction check of a CI run), the extracted ones from two whole sign-offs.

========= ================= ================= ================= =================
corner    schematic before  schematic after   extracted before  extracted after
========= ================= ================= ================= =================
tt        15.2059 ohm       15.2059 ohm       14.8366 ohm       14.8366 ohm
ss_rwcs   13.5337 ohm       13.5337 ohm       13.1403 ohm       13.1403 ohm
ss_rbcs   12.7203 ohm       12.7203 ohm       12.2922 ohm       12.2922 ohm
ff_rwcs   16.5430 ohm       16.5430 ohm       16.1262 ohm       16.1261 ohm
ff_rbcs   16.2780 ohm       16.2780 ohm       15.8368 ohm       15.8367 ohm
========= ================= ================= ================= =================

On this sizing every point had already converged, so the figures agree to the fifth digit and
the committed calibration holds. The second sizing of the search is where the default
tolerances strayed. Its dc bench at ff_rwcs gave 9.065 ohm at 4.625 mA before the change and
14.834 ohm at 5 mA after it, and ``tf v(out) Iph`` gives 15.876 ohm at 4.625 mA and 14.833 ohm
at 5 mA. The other four corners gave the same figure either way (11.235 to 14.862 ohm).

3.2 Faults on every sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~

The faults RF halved and Mcomp at one tenth now patch the sizing reader. The following table
gives the result of the fault run of ``signoff run signoff/tia.toml`` on three sizings, the
committed one in CI and the two of the search in scratch clones with the sizing copied over
``sizer/tia.sizing``.

=================== ================ ================ ===========================
fault               committed sizing first sizing     second sizing
=================== ================ ================ ===========================
rf_halved           caught           caught           not caught, 57.48 dBohm
mcomp_tenth         caught           not judged       caught
mn1_drain_open      caught           caught           caught
guard_ring_removed  caught           caught           caught
cpad_dropped        caught           caught           caught
=================== ================ ================ ===========================

Every patch applied to every sizing. On the first sizing the overload row already fails without
the fault (9.875 ohm at ss_rbcs after extraction), so the sign-off could not judge mcomp_tenth
there. On the second sizing, with RF 5.71 um long, RF halved still met the gain row at every
corner (57.48 dBohm at worst after extraction), which is the case of TR-7. A run of ``signoff run
signoff/tia.toml --only faults`` on the first sizing without a whole sign-off before it ran the
clean specification in one process and stopped at its 60-minute time-out, so both results come
from whole sign-offs.

3.3 Prediction check on a sizing that misses a row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the dc bench at its former tolerances, the second sizing's schematic missed the overload
row at ff_rwcs (9.065 ohm), and ``signoff sim`` exited 1. The changed check took the figures of
that run and passed, reporting 14.82 ohm predicted against 9.065 ohm simulated. With the
changed benches, ``make calibrate`` on the second sizing ran to its end after a whole sign-off
and wrote 35 rows. Its largest extraction shifts were -20.2 % of bandwidth at ff_rbcs, -14.1 %
of noise at ss_rbcs and -8.3 % of least slope at ss_rbcs, against -21.0 %, -15.9 % and -3.4 %
on the hand sizing.


4. CI budget on two cores
-------------------------

The repair of CR-5 cuts the TIA's steps by counts and keeps every signed-off figure. Each step of
``make test`` now prints its CPU-minutes (the user and system time of every process that it
started, read with the shell's ``times``) and its count of ngspice runs (counted by a shim ahead
of ngspice on PATH), and the total of both stands before the closing line. Two runs of ``bash
.ci/run`` on clean clones with an empty HOME are compared below.

- Before: commit b3bc89b (the sized cell of b81a351 with the per-step figures added), pinned to
  four cores (``taskset -c 0-3``) while other simulations ran on the other four cores of the
  machine.
- After: commit ee42f42, pinned to two cores (``taskset -c 0,1``) with nothing else heavy
  running. It took 16 min 25 s of wall time and 28.60 CPU-minutes (user 1666 s, system 50 s),
  against the 60 minutes of the plan and the 45 minutes and 70 CPU-minutes asked of the TIA.

On this machine the same code took up to 25 % more CPU time in one run than in another (the
sizer's loading of the tables took 9.1 s in one run and 11.6 s in another), so a figure below
that spread says nothing. The machine of the review took 121 CPU-minutes for the commit that
took 70.45 here.

4.1 Cuts
~~~~~~~~

The cuts are listed below. None drops a row, a corner, a seed, a fault or a point of a grid.

- The dc, dc10 and dr benches solve each run of three or more grid points with equal steps or
  equal ratios as one dc sweep of the index of a grid source, which starts each point from the
  solution before it. Before, each of the 221, 101 or 321 points was a cold operating point. The
  tolerances (reltol 1e-6, vntol 1 nV) and the points are unchanged, and the sweep's currents are
  checked against the grid.
- The step bench runs at a time-step ceiling of 25 ps in place of 10 ps, so each of its two
  transients has 40 % of the time points.
- The pulse, step, dc and dc10 benches factor the matrix with KLU. This is not a cut of a count:
  the time points are the same (20,520 in the pulse run at ss_rbcs and 5 mA) and the Newton
  iterations nearly so (41,257 against 41,207), while the factor time fell from 17.9 to 5.1 s. The
  noise and dr benches keep the default solver, because ngspice runs no noise analysis with KLU.
  The sizer's pulse verification drops the option on the schematic, where KLU took 3.6 s against
  2.1 s.
- The table sweep reads each data line as a Tcl list and writes each row with one format; the
  seven tables are byte for byte those of the former code (compared in full for two of them, and
  for the small grid by ``tests/tables.test``).
- The two searches of ``tests/search.test`` on the impossible limits stop at caps of 300
  evaluations in place of 3,000, because ``make size`` has already run a whole search.

4.2 CPU-minutes by step
~~~~~~~~~~~~~~~~~~~~~~~

The following table gives each step of the two runs, with its count of ngspice runs. The steps
not named took under 0.1 CPU-minute in both. The after run has two more ngspice runs, those of
the two new cases of ``tests/dc_bench.test``.

====================== ============ ============ ============
step                   before       after        ngspice runs
====================== ============ ============ ============
tables                 1.44         1.15         9
size                   1.80         2.14         27
evaluate               0.16         0.16         0
check-prediction       0.82         0.62         75
search.test            3.00         1.02         1
sizer.test             0.25         0.20         3
table_points.test      0.10         0.06         12
signoff                61.60        21.87        412
calibration            0.91         1.07         27
total                  70.45        28.60        607, 609
====================== ============ ============ ============

The sign-off's share of the total fell from 87 to 76 %. Against the budget of section 8.1 of
the architecture the after run gives 1.15 of 4 CPU-minutes for the tables, 2.14 of 6 for the
sizers, 0.01 of 2 for the netlist and layout, 0.62 of 6 for the prediction checks, 21.87 of 45
for the TIA's sign-off and 2.86 of 15 for the unit tests and own checks. The following table
gives the sign-off's benches, from the times of their run folders (one core each).

========= ===== ===================== =====================
bench     runs  before (s, each run)  after (s, each run)
========= ===== ===================== =====================
pulse     45    1584.5 (35.2)         983.5 (21.9)
dc        37    1292.4 (34.9)         48.7 (1.3)
dr        5     260.8 (52.2)          15.4 (3.1)
step      5     166.8 (33.4)          43.7 (8.7)
dc10      5     81.5 (16.3)           3.4 (0.7)
ac        80    49.8 (0.6)            52.6 (0.7)
noise     35    52.6 (1.5)            46.7 (1.3)
op        35    13.0 (0.4)            12.7 (0.4)
========= ===== ===================== =====================

4.3 Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

All 609 figures of ``spec/values.csv`` were compared between the two runs. Every figure of the
dc, dc10, dr, step, op and ac benches at 1 uA is the same as printed. The others moved by at
most 2e-4 percentage points (pulse_overshoot), 7e-5 dB (peaking_high) and 1e-4 nA
(noise_mismatch). The noise and ac_high benches were not changed at all. Their moves come from
the extracted netlist: both two-core runs extracted the same resistors and capacitors as both
four-core runs, under other node names, which order the matrix otherwise. A four-core run of the cuts without the geometric
sweep and the step ceiling (commit 831e2c3), whose extracted netlist was that of the before run,
moved no figure but pulse_recovery, by 2.2e-7 percentage points. The following table gives the
worst figure of each row of the specification in both runs.

================== =========== =========== ===== ==============
row                before      after       unit  where
================== =========== =========== ===== ==============
gain               64.2633     64.2633     dBohm ss_rbcs
bandwidth          332.082     332.082     MHz   ff_rwcs
noise              99.7915     99.7915     nA    ss_rbcs
overload           11.8282     11.8282     ohm   ss_rbcs
headroom           153.382     153.382     mV    ss_rwcs
supply             1.94944     1.94944     mA    ff_rbcs
area               1623.013    1623.013    um2   cell
settling_low       0           0           %     every corner
settling_high      0           0           %     every corner
overload_10ma      5.26022     5.26022     ohm   ss_rbcs
headroom_10ma      113.001     113.001     mV    ss_rwcs
dynamic_range      95.3612     95.3612     dB    ss_rbcs
peaking_low        0.21994     0.21994     dB    ss_rwcs
peaking_high       6.60778     6.60771     dB    ff_rwcs
output_spread      0.000614129 0.000614129 V     tt, 30 seeds
gain_mismatch      65.0961     65.0961     dBohm tt, seed 19
bandwidth_mismatch 371.027     371.027     MHz   tt, seed 13
noise_mismatch     87.0889     87.0889     nA    tt, seed 12
overload_mismatch  13.9887     13.9887     ohm   tt, seed 28
headroom_mismatch  211.333     211.333     mV    tt, seed 28
supply_mismatch    1.40172     1.40172     mA    tt, seed 1
peaking_sweep      6.60778     6.60771     dB    ff_rwcs, 5 mA
overload_cold      9.25032     9.25032     ohm   ss_rbcs, -40 C
pulse_dip          0.326483    0.3265      %     ss_rwcs, 5 mA
pulse_overshoot    13.3648     13.3647     %     ff_rbcs, 2 mA
pulse_ring         0           0           %     every corner
pulse_rail         127.508     127.508     mV    ss_rwcs, 5 mA
pulse_lift         0.824944    0.824944    %     ss_rbcs, 5 mA
pulse_undershoot   13.4954     13.4954     %     ss_rwcs, 5 mA
pulse_recovery     0.00024381  0.000243835 %     tt, 10 uA
================== =========== =========== ===== ==============

4.4 Precision of the cut benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each point of the dc benches is solved to reltol 1e-6, about 0.7 uV at ``out``. On the extracted
cell at ss_rbcs the warm-started sweep left ``out`` at most 0.50 uV from a cold solve at reltol
1e-10 in the geometric run and 1.6 nV in the linear run, where the cold operating points had
been within 10 pV. The least slope was 11.828186 ohm at 5 mA in all three. The step bench's
figures are 0 at every corner with either ceiling. The pulse bench keeps its time points; a 5 ps
ceiling in place of 10 ps moved its dip by 0.015 and its lift by 0.006 percentage points at
ss_rbcs and 5 mA, so the bench is good to about 0.02 percentage points, a hundred times the
largest move above.
