# ============================================================================
# characterise.test  characterisation figures against the sizer's model
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build test characterise]
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
file delete -force $folder
file mkdir $folder
foreach file {tables solve model equations corners footprint search} {
    source [file join $root sizer $file.tcl]
}
source [file join $root netlist sizing.tcl]
source [file join $root tests bench.tcl]
source [file join $root doc plots.tcl]

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# Supply with 5 mA of light
# ----------------------------------------------------------------------------
# Mcomp draws the photocurrent from vdd, so the supply at 5 mA is no row of
# the sign-off. The characterisation deck on the committed sizing's
# schematic at tt against the sizer's table model at the same point.
test characterise-supply {supply at rest and at 5 mA within 3 % of the model} -body {
    set sizing [sizing::read [file join $root sizer tia.sizing]]
    set netlist [file join $folder tia.spice]
    exec tclsh [file join $root netlist tia.tcl] [file join $root sizer tia.sizing] $netlist
    set run [bench::corner_run benches/tia/char_dc.sp $netlist [file join $folder char_dc] tt typ]

    set tables [file join $root build tables]
    set context [dict merge [corners::read_fixture [file join $root benches tia fixture.inc]] [dict create \
        nmos [tables::open_mos $tables tt sg13_lv_nmos] pmos [tables::open_mos $tables tt sg13_lv_pmos] \
        rppd [tables::load_rppd [file join $tables rppd.csv]] res typ vdd 1.2]]
    lassign [search::five_ma $context $sizing] devices bias x rest
    set modelled_rest [expr {[model::supply $devices [model::voltages $bias $rest]] * 1e3}]
    set modelled_light [expr {[model::supply $devices [model::voltages $bias $x]] * 1e3}]
    puts [format "      supply at rest %.4f mA against %.4f, at 5 mA %.4f mA against %.4f" \
        [dict get $run idd_rest_ma] $modelled_rest [dict get $run idd_5ma_ma] $modelled_light]
    list [expr {abs([dict get $run idd_rest_ma] / $modelled_rest - 1.0) < 0.03}] \
         [expr {abs([dict get $run idd_5ma_ma] / $modelled_light - 1.0) < 0.03}]
} -result {1 1}

# The noise density of the characterisation, integrated from 10 kHz to the
# -3 dB point of the noise bench by the trapezoid rule on its 20 points a
# decade, against the noise bench's own integral on the schematic at tt
test characterise-noise {the integrated density within 3 % of the noise bench} -body {
    set netlist [file join $folder tia.spice]
    exec tclsh [file join $root netlist tia.tcl] [file join $root sizer tia.sizing] $netlist
    set bench [bench::corner_run benches/tia/noise.sp $netlist [file join $folder noise] tt typ]
    bench::corner_run benches/tia/char_noise.sp $netlist [file join $folder char_noise] tt typ
    set points [lindex [plots::read_pairs [file join $folder char_noise char_noise.txt]] 0]
    set stop [expr {[dict get $bench bw_mhz] * 1e6}]
    set total 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a f1 d1
        lassign $b f2 d2
        if {$f1 >= $stop} { break }
        if {$f2 > $stop} {
            set d2 [expr {$d1 + ($d2 - $d1) * ($stop - $f1) / ($f2 - $f1)}]
            set f2 $stop
        }
        set total [expr {$total + 0.5 * ($d1 * $d1 + $d2 * $d2) * 1e-24 * ($f2 - $f1)}]
    }
    set integrated [expr {sqrt($total) * 1e9}]
    puts [format "      integrated density %.2f nA against the noise bench's %.2f nA to %.1f MHz" \
        $integrated [dict get $bench in_rms_na] [dict get $bench bw_mhz]]
    expr {abs($integrated / [dict get $bench in_rms_na] - 1.0) < 0.03}
} -result 1

# ----------------------------------------------------------------------------
# Plot data
# ----------------------------------------------------------------------------
test characterise-pairs {two curves of three points} -body {
    plots::read_pairs [write two.txt " 1 2 1 5\n 2 3 2 6\n 3 4 3 7\n"]
} -result {{{1 2} {2 3} {3 4}} {{1 5} {2 6} {3 7}}}

test characterise-pairs-garbled {a garbled figure fails} -body {
    plots::read_pairs [write garbled.txt " 1 2\n 2 x3\n"]
} -returnCodes error -match glob -result {*cannot read 'x3'*}

test characterise-pairs-odd {an odd column count fails} -body {
    plots::read_pairs [write odd.txt " 1 2 3\n 2 3 4\n"]
} -returnCodes error -match glob -result {*3 columns*}

test characterise-pairs-missing {a missing file fails} -body {
    plots::read_pairs [file join $folder none.txt]
} -returnCodes error -match glob -result {*cannot read*}

# A point half a pixel from the last one is left out, and the curve keeps
# its two ends
test characterise-svg {a curve on linear axes, thinned to distinct pixels} -body {
    set text [plots::svg t [list {{0 0} {0.0001 0} {1 1}}] {a} {0 1 0 x} {0 1 0 y} test]
    regexp {points="([^"]*)"} $text -> points
    list [string match "<!-- Written by test*" $text] $points
} -result {1 {70.0,270.0 390.0,30.0}}

cleanupTests
