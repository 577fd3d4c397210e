cin bench of the comparator: capacitance at inp at 1 MHz
* ============================================================================
* cin.sp  input capacitance at 1 MHz, cell and fixture alone
* ============================================================================
.include benches/comparator/fixture.inc

Vdd   vdd 0 {vdd}
Xdut  inp inn out vdd 0 comparator

* inp is driven by an ideal source, 20 mV below the trip point with a 1 V AC
* part, so its AC current over the drive is the admittance at inp
Vinp  inp 0 DC {vth} AC 1

* the same fixture on nodes of its own, with no cell, driven alike
.subckt loads inp inn out
.include benches/comparator/fixture.inc
.ends loads
Xbare bare bare_inn bare_out loads
Vbare bare 0 DC {vth} AC 1

.include benches/comparator/trip.inc

.control
let start = trip - 20m
alter Vinp dc = $&start
alter Vbare dc = $&start
ac lin 1 1e6 1e6

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let cin_ff         = imag(-i(Vinp)) / (2 * pi * 1e6) * 1e15
let cin_fixture_ff = imag(-i(Vbare)) / (2 * pi * 1e6) * 1e15
echo "cin_ff = $&cin_ff"
echo "cin_fixture_ff = $&cin_fixture_ff"
.endc
.end
