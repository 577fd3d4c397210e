# ============================================================================
# verify.test  pulse verification of the sizer: rows, decks, runs, verdict
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build test verify]
set cases  [file join $root tests cases verify_runs]
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
file delete -force $folder
file mkdir $folder
source [file join $root sizer corners.tcl]
source [file join $root sizer verify.tcl]

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# Pulse rows of the configuration
# ----------------------------------------------------------------------------
test verify-rows {the seven pulse rows of the sign-off with their limits} -body {
    verify::rows [file join $root signoff tia.toml]
} -result {{pulse_dip dip_pct max 1} {pulse_overshoot overshoot_pct max 15} {pulse_ring ring_pct max 1} {pulse_rail rail_mv min 50} {pulse_lift lift_pct max 1} {pulse_undershoot undershoot_pct max 15} {pulse_recovery recovery_pct max 1}}

test verify-rows-none {a configuration without pulse rows fails} -body {
    verify::rows [write none.toml "\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.zt_dbohm\"\nmin = 56\n"]
} -returnCodes error -match glob -result {*has no pulse row*}

test verify-rows-limit {a pulse row without a limit fails} -body {
    verify::rows [write nolimit.toml "\[\[spec\]\]\nname = \"pulse_lift\"\nfigure = \"pulse.lift_pct\"\nunit = \"%\"\n"]
} -returnCodes error -match glob -result {*pulse row pulse_lift has no limit*}

test verify-rows-missing {a missing configuration fails} -body {
    verify::rows [file join $folder no.toml]
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
set netlist [write tia.spice ".subckt tia in out vdd vss\n.ends tia\n"]

test verify-deck {corner libraries, amplitude and one thread in the deck} -body {
    set text [verify::deck_text $root $netlist ss_rwcs 200u]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $text] [regexp -line {^\.lib cornerRES\.lib res_wcs$} $text] \
        [regexp -line {^\.param amp = 200u$} $text] [regexp -line {^\.param amp = 5m$} $text] \
        [regexp -line {^set num_threads=1$} $text] [regexp -line "^\\.include [file join $root benches fixture.inc]\$" $text]
} -result {1 1 1 0 1 1}

test verify-deck-netlist {a missing netlist fails} -body {
    verify::deck_text $root [file join $folder no.spice] tt 5m
} -returnCodes error -result "verify: cannot read [file join $folder no.spice]"

test verify-deck-bench {a root without the pulse bench fails} -body {
    file mkdir [file join $folder bare]
    verify::deck_text [file join $folder bare] $netlist tt 5m
} -returnCodes error -result "verify: cannot read [file join $folder bare benches pulse.sp]"

# A relative run folder still gives the decks an absolute netlist path
test verify-run-relative {a relative folder runs from any folder} -body {
    cd $root
    set sizing [file join $root tests cases sizing_valid.sizing]
    set verify::corners {tt}
    set verify::amplitudes {10u}
    set figures [verify::run $root $sizing [file join build test verify relative]]
    dict exists $figures tt 10u lift_pct
} -cleanup {
    set verify::corners {ss_rbcs ss_rwcs ff_rwcs}
    set verify::amplitudes {10u 20u 50u 100u 200u 500u 1m 2m 5m}
} -result 1

test verify-run-sizing {a missing sizing fails} -body {
    verify::run $root [file join $folder no.sizing] [file join $folder no_sizing]
} -returnCodes error -result "verify: cannot read [file join $folder no.sizing]"

test verify-deck-solver {the schematic deck keeps the default solver} -body {
    set text [verify::deck_text $root $netlist tt 5m]
    list [regexp -line {^\.options klu$} $text] [regexp -line {^tran } $text]
} -result {0 1}

test verify-deck-tt {the typical corner takes the typical resistors} -body {
    regexp -line {^\.lib cornerRES\.lib res_typ$} [verify::deck_text $root $netlist tt 5m]
} -result 1

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
test verify-run-good {the figures of a finished run} -body {
    dict get [verify::read_run [file join $cases good]] lift_pct
} -result 0.774741

test verify-run-failed {a run that exited with an error fails} -body {
    verify::read_run [file join $cases failed]
} -returnCodes error -match glob -result {*ngspice failed*}

test verify-run-error-line {a run that printed an error fails} -body {
    verify::read_run [file join $cases error_line]
} -returnCodes error -match glob -result {*ngspice failed*}

test verify-run-garbled {a figure that is not a number fails} -body {
    verify::read_run [file join $cases garbled]
} -returnCodes error -match glob -result {*cannot read 'lift_pct = 0.77x741'*}

test verify-run-no-output {a run without its output fails} -body {
    verify::read_run [file join $cases no_output]
} -returnCodes error -match glob -result {*has no out.txt*}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------
set rows {{pulse_lift lift_pct max 1} {pulse_rail rail_mv min 50}}

# The worst amplitude is found in either order of the two
test verify-judge-worst {worst figure over the amplitudes, in both orders} -body {
    set a [dict create ss_rbcs [dict create 2m {lift_pct 0.3 rail_mv 140} 5m {lift_pct 0.9 rail_mv 60}]]
    set b [dict create ss_rbcs [dict create 2m {lift_pct 0.9 rail_mv 60} 5m {lift_pct 0.3 rail_mv 140}]]
    list [lmap record [verify::judge $a $rows {}] { lrange $record 0 3 }] \
         [lmap record [verify::judge $b $rows {}] { lrange $record 0 3 }]
} -result {{{pulse_lift ss_rbcs 5m 0.9} {pulse_rail ss_rbcs 5m 60}} {{pulse_lift ss_rbcs 2m 0.9} {pulse_rail ss_rbcs 2m 60}}}

# Just inside and just past each limit, and a hurting shift of 0.2 points
# on the lift, which a helping shift of the rail does not offset
test verify-judge-limits {a figure just past its limit misses, one just inside meets} -body {
    set inside [dict create ss_rbcs [dict create 5m {lift_pct 0.999 rail_mv 50.001}]]
    set past [dict create ss_rbcs [dict create 5m {lift_pct 1.001 rail_mv 49.999}]]
    set shifted [dict create ss_rbcs [dict create 5m {lift_pct 0.81 rail_mv 50.001}]]
    set calibration [dict create pulse_lift {ss_rbcs {extracted_shift 0.2}} pulse_rail {ss_rbcs {extracted_shift 30}}]
    list [llength [verify::misses [verify::judge $inside $rows {}]]] \
         [lmap record [verify::misses [verify::judge $past $rows {}]] { lindex $record 0 }] \
         [lmap record [verify::misses [verify::judge $shifted $rows $calibration]] { lindex $record 0 }]
} -result {0 {pulse_lift pulse_rail} pulse_lift}

test verify-judge-missing {a figure missing from a run fails} -body {
    verify::judge [dict create ss_rbcs [dict create 5m {lift_pct 0.5}]] $rows {}
} -returnCodes error -result {verify: no rail_mv at ss_rbcs, 5m}

cleanupTests
