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

Every bias voltage is made inside the cell, so the cell holds no ideal element. The abstract view
is committed as `lef/tia.lef`, and the sign-off compares it with the one just built. Device sizes are
kept in `sizer/tia.sizing`, which the netlist generator and the Magic layout script both read. The
current sizing comes from a hand calculation (docs/hand-sizing.md); the equation-driven sizer
will replace it.

## 2. Use

Two commands do all set-up and work on a fresh machine, from the project's root.

| command     | what it does |
|-------------|--------------|
| `make`      | netlist, layout and the whole sign-off (`signoff run signoff/tia.toml`) |
| `make test` | unit tests, own checks and `make`; prints `signoff/pending` and ends with `N passed, N failed` |

Further targets are `netlist`, `layout`, `signoff` and `check-guard` (the guard-ring check).
CI runs `bash .ci/run`, which installs what the machine lacks and calls `make test`.

## 3. Sign-off

The sign-off is the `signoff` command, a required tool. It judges the cell against the locked
specification `signoff/tia.limits.toml` at five corners after Magic RC extraction, and checks DRC,
LVS, extraction, the LEF and the planted faults. Only a last line of `SIGNOFF PASS` is signed off.
Every figure not yet met and every part not yet built stands in `signoff/pending` with its reason.

## 4. Tools

The following tools must be on the machine.

| tool | use |
|------|-----|
| signoff | sign-off of the cell |
| ngspice 45 | benches, with the kit's OSDI models |
| Magic 8.3 | layout from the kit's device generators, extraction |
| Netgen | LVS, run by signoff |
| KLayout with its Python module ($PYTHON_EXE) | EXTBlock step, guard-ring check, DRC run by signoff |
| tclsh 8.6 | netlist generator and tcltest suites |
| IHP SG13G2 kit in $PDK_ROOT | models, device generators, rule decks |
