# Review table

## 1. Entries of the design review

The design review of the plan lists nine failing cases, each with its fix. The following table
names, for each entry, the test or run in this project that covers it, or the step that will.

| entry | case | covered by |
|-------|------|------------|
| DR-1 | overload out of reach with Mcomp from `in` to `out` | netlist/tia.tcl draws Mcomp as a follower (drain `vdd`, gate `out`, source `in`); the overload and headroom rows of `signoff run signoff/tia.toml` at five corners on the extracted netlist; docs/study-feasibility.md on the schematic |
| DR-2 | the document's equations do not describe the netlist | docs/hand-sizing.md compares equations (1), (2) and (6) with the loaded gain and the two-pole form at tt; the sizer and the prediction check will hold the refined model to simulation (pending) |
| DR-3 | noise follows the real bandwidth | benches/noise.sp integrates to the -3 dB point of its own run, judged at every corner by the noise row; the sizer's per-corner integration is pending |
| DR-4 | the C_PAD fault cannot fail a 20 % Cin comparison | the prediction check with its fixture-part comparison and the C_PAD fault (pending) |
| DR-5 | the device tables do not describe the devices where they sit | the device tables and their two point tests (pending) |
| DR-6 | the DC grid had no 5 mA point | benches/dc.sp steps 20 points a decade to 1 mA and 25 uA to 5 mA and takes central differences; tests/dc_bench.test checks the slope and headroom on resistor and diode networks against hand figures, including the 5 mA point |
| DR-7 | an infeasible specification stopped the flow | the sizer's closest-candidate output (pending) |
| DR-8 | the 5 mA sink and the ff supply current fought over Mn1 | the follower takes the photocurrent off the stack; the supply row at ff_rbcs in `signoff run`; the trip-point search of the sizer is pending |
| DR-9 | the sizer's budget could not hold a full grid | the sizer's capped search and its unit test (pending) |
