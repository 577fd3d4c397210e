cin bench of the tia: input capacitance with out held
* ============================================================================
* cin.sp  input capacitance at 1 MHz, cell and fixture alone
* ============================================================================
.include benches/tia/fixture.inc

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia
Iph   in 0 DC 1u AC 1

* out is tied to Vhold through Rhold, open for the operating point and
* closed at the level it found before the AC run
Rhold out hold 1e12
Vhold hold 0 DC 0

* the same stated loads on a node of their own, with no cell
.subckt loads in out
.include benches/tia/fixture.inc
.ends loads
Xbare bare bare_out loads
Rbare bare 0 1e9
Ibare bare 0 DC 0 AC 1

.control
op
let level = v(out)
alter Vhold dc = $&level
alter Rhold resistance = 1e-3
ac lin 1 1e6 1e6
let cin_pf         = imag(-1 / v(in)) / (2 * pi * 1e6) * 1e12
let cin_fixture_pf = imag(-1 / v(bare)) / (2 * pi * 1e6) * 1e12
let cin_cell_pf    = cin_pf - cin_fixture_pf
echo "cin_pf = $&cin_pf"
echo "cin_fixture_pf = $&cin_fixture_pf"
echo "cin_cell_pf = $&cin_cell_pf"
.endc
.end
