# ============================================================================
# verify.test  pulse and loop verification of the sizer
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
test verify-rows {the nine pulse rows of the sign-off with their limits, the two crossing rows marked} -body {
    verify::rows [file join $root signoff tia.toml]
} -result {{pulse_lift_cold lift_pct max 1 1} {pulse_undershoot_hot undershoot_pct max 15 1} {pulse_dip dip_pct max 1 0} {pulse_overshoot overshoot_pct max 15 0} {pulse_ring ring_pct max 1 0} {pulse_rail rail_mv min 50 0} {pulse_lift lift_pct max 1 0} {pulse_undershoot undershoot_pct max 15 0} {pulse_recovery recovery_pct max 1 0}}

test verify-rows-at-garbled {a pulse row with a garbled at fails} -body {
    verify::rows [write garbled_at.toml "\[\[spec\]\]\nname = \"pulse_lift_cold\"\nfigure = \"pulse.lift_pct\"\nmax = 1\nat = {temp -40}\n"]
} -returnCodes error -match glob -result {verify: *garbled_at.toml: pulse row pulse_lift_cold: at: cannot read*}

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
    set text [verify::deck_text $root $netlist [verify::corner_condition ss_rwcs] 200u]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $text] [regexp -line {^\.lib cornerRES\.lib res_wcs$} $text] \
        [regexp -line {^\.param amp = 200u$} $text] [regexp -line {^\.param amp = 5m$} $text] \
        [regexp -line {^set num_threads=1$} $text] [regexp -line "^\\.include [file join $root benches tia fixture.inc]\$" $text]
} -result {1 1 1 0 1 1}

test verify-deck-netlist {a missing netlist fails} -body {
    verify::deck_text $root [file join $folder no.spice] [verify::corner_condition tt] 5m
} -returnCodes error -result "verify: cannot read [file join $folder no.spice]"

test verify-deck-bench {a root without the pulse bench fails} -body {
    file mkdir [file join $folder bare]
    verify::deck_text [file join $folder bare] $netlist [verify::corner_condition tt] 5m
} -returnCodes error -result "verify: cannot read [file join $folder bare benches tia pulse.sp]"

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
    set text [verify::deck_text $root $netlist [verify::corner_condition tt] 5m]
    list [regexp -line {^\.options klu$} $text] [regexp -line {^tran } $text]
} -result {0 1}

test verify-deck-tt {the typical corner takes the typical resistors} -body {
    regexp -line {^\.lib cornerRES\.lib res_typ$} [verify::deck_text $root $netlist [verify::corner_condition tt] 5m]
} -result 1

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
set limits     [corners::read_limits [file join $root signoff tia.limits.toml]]
set specs      [corners::read_specs [file join $root signoff tia.toml]]
set conditions [verify::conditions $limits $specs]

test verify-conditions {the three pulse corners, then the four crossings that hold a pulse row} -body {
    lmap condition $conditions { list [dict get $condition name] [dict get $condition temp] [dict get $condition vdd] }
} -result {{ss_rbcs 27 1.2} {ss_rwcs 27 1.2} {ff_rwcs 27 1.2} {ss_rwcs_m40c -40 1.2} {ss_rbcs_m40c -40 1.2} {ff_rwcs_125c_1v08 125 1.08} {ff_rbcs_125c_1v08 125 1.08}}

test verify-conditions-corner {a limits file without a pulse corner fails} -body {
    verify::conditions [corners::read_limits [file join $root tests cases limits_tt.toml]] {}
} -returnCodes error -result {verify: the limits file has no corner ss_rbcs}

# A crossing without a pulse row is left out
test verify-conditions-no-pulse {a crossing that holds no pulse row is not verified} -body {
    set verify::corners {tt}
    set found [verify::conditions [corners::read_limits [file join $root tests cases limits_tt.toml]] \
        [corners::read_specs [file join $root tests cases crossing_tt.toml]]]
    lmap condition $found { dict get $condition name }
} -cleanup {
    set verify::corners {ss_rbcs ss_rwcs ff_rwcs}
} -result tt

test verify-deck-cold {a deck at the cold crossing carries its temperature and the corner's supply} -body {
    set text [verify::deck_text $root $netlist [lindex $conditions 4] 5m]
    list [regexp -line {^\.temp -40$} $text] [regexp -line {^\.param vdd=1\.2$} $text] \
        [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $text] [regexp -line {^\.lib cornerRES\.lib res_bcs$} $text] \
        [regexp -line {^\.temp 27$} $text]
} -result {1 1 1 1 0}

test verify-deck-hot {a deck at the hot crossing carries 125 C and 1.08 V} -body {
    set text [verify::deck_text $root $netlist [lindex $conditions 5] 5m]
    list [regexp -line {^\.temp 125$} $text] [regexp -line {^\.param vdd=1\.08$} $text] \
        [regexp -line {^\.lib cornerMOSlv\.lib mos_ff$} $text] [regexp -line {^\.param vdd=1\.2$} $text]
} -result {1 1 1 0}

test verify-deck-condition {a condition without its supply, or with a garbled temperature, fails} -body {
    set cold [lindex $conditions 4]
    list [catch {verify::deck_text $root $netlist [dict remove $cold vdd] 5m} message] $message \
        [catch {verify::deck_text $root $netlist [dict replace $cold temp -4o] 5m} message] $message
} -result {1 {verify: the condition has no vdd} 1 {verify: the condition has temp '-4o'}}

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

# The lift at 27 C and the cold lift at -40 C share one figure; each
# condition judges its own row alone, with the shift of that row there
set crossing_rows {{pulse_lift lift_pct max 1 0} {pulse_lift_cold lift_pct max 1 1} {pulse_undershoot_hot undershoot_pct max 15 1}}
set pair [list [lindex $conditions 0] [lindex $conditions 4]]

test verify-judge-crossing {a crossing judges only its own rows, a corner every row but the crossing rows} -body {
    set figures [dict create ss_rbcs [dict create 5m {lift_pct 0.8 undershoot_pct 16}] \
        ss_rbcs_m40c [dict create 5m {lift_pct 1.001 undershoot_pct 16}]]
    lmap record [verify::judge $figures $crossing_rows {} $pair] { lrange $record 0 1 }
} -result {{pulse_lift ss_rbcs} {pulse_lift_cold ss_rbcs_m40c}}

test verify-judge-crossing-limits {the cold lift just past and just inside, and the shift of the crossing} -body {
    set calibration [dict create pulse_lift_cold {ss_rbcs_m40c {extracted_shift 0.1}} pulse_lift {ss_rbcs {extracted_shift 0.3}}]
    set verdicts {}
    foreach lift {0.999 1.001 0.899 0.901} shifts [list {} {} $calibration $calibration] {
        set figures [dict create ss_rbcs [dict create 5m {lift_pct 0.5}] ss_rbcs_m40c [dict create 5m [list lift_pct $lift]]]
        lappend verdicts [lmap record [verify::misses [verify::judge $figures $crossing_rows $shifts $pair]] { lrange $record 0 1 }]
    }
    set verdicts
} -result {{} {{pulse_lift_cold ss_rbcs_m40c}} {} {{pulse_lift_cold ss_rbcs_m40c}}}

test verify-judge-unknown {figures at a condition that is not given fail} -body {
    verify::judge [dict create ss_rbcs_m40c [dict create 5m {lift_pct 0.5}] ff_rwcs [dict create 5m {lift_pct 0.5}]] \
        $crossing_rows {} $pair
} -returnCodes error -result {verify: no pulse figures at ss_rbcs}

test verify-judge-stray {figures at a condition outside the list fail} -body {
    verify::judge [dict create ss_rbcs [dict create 5m {lift_pct 0.5}] ss_rbcs_m40c [dict create 5m {lift_pct 0.5}] \
        tt [dict create 5m {lift_pct 0.5}]] $crossing_rows {} $pair
} -returnCodes error -result {verify: figures at tt, which is none of the conditions (ss_rbcs, ss_rbcs_m40c)}

# ----------------------------------------------------------------------------
# Loop verdict
# ----------------------------------------------------------------------------
# Stand-in tables at tt and a cold crossing of it: every worst just inside
# its limit (45.001 deg at tt 1m, 10.001 dB at tt 5m, 45.002 deg at the
# crossing's 100u, a bound of 10.001 dB at its 1u and a held-gates rise of
# 2.299 dB at its 5m), and the same just past; the 10 mA points lie far
# below both limits and are only printed
set loop_conditions [list [verify::corner_condition tt] \
    [dict create name tt_m40c corner tt process tt res typ temp -40 vdd 1.2 rows overload_cold crossing 1]]

proc case_text {name} {
    global root
    set handle [open [file join $root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc loop_records {name {map {}}} {
    stability::read_table [write $name [string map $map [case_text $name]]]
}

proc loop_verdicts {records {calibration {}}} {
    global loop_conditions
    lmap record [verify::loop_judge $records $loop_conditions $calibration] {
        lassign $record row condition iph value margin short how
        list $row $condition $iph $value [format %.4g $short] $how
    }
}

test verify-loop-inside {every worst just inside its limit meets} -body {
    loop_verdicts [loop_records loop_table_inside.csv]
} -result {{loop_phase_margin tt 1m 45.001 -0.001 measured} {loop_gain_margin tt 5m 10.001 -0.001 measured} {loop_phase_margin tt_m40c 100u 45.002 -0.002 measured} {loop_gain_margin tt_m40c 1u 10.001 -0.001 bound}}

test verify-loop-past {every worst just past its limit misses, the held-gates rise included} -body {
    loop_verdicts [loop_records loop_table_past.csv]
} -result {{loop_phase_margin tt 1m 44.999 0.001 measured} {loop_gain_margin tt 5m 9.999 0.001 measured} {loop_phase_margin tt_m40c 5m {} 0.001 held} {loop_gain_margin tt_m40c 1u 9.999 0.001 bound}}

test verify-loop-order {the worst of each row in both orders of the lines} -body {
    set lines [split [string trim [case_text loop_table_inside.csv]] \n]
    set reversed [stability::read_table [write reversed.csv [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]\n]]
    expr {[loop_verdicts $reversed] eq [loop_verdicts [loop_records loop_table_inside.csv]]}
} -result 1

test verify-loop-agrees {at no margin the verdicts are those of stability::meets} -body {
    set verdicts {}
    foreach name {loop_table_inside.csv loop_table_past.csv} {
        set records [loop_records $name]
        foreach condition {tt tt_m40c} {
            set mine [lmap record $records { expr {[dict get $record corner] eq $condition ? $record : [continue]} }]
            foreach {row figure least unit} $stability::rows {
                lappend verdicts [stability::meets [stability::worst $mine $figure $stability::currents] $least]
            }
        }
        lappend verdicts [lmap record [verify::loop_judge $records $loop_conditions {}] { expr {[lindex $record 5] <= 0.0} }]
    }
    set verdicts
} -result {1 1 1 1 {1 1 1 1} 0 0 0 0 {0 0 0 0}}

# 45.001 deg less a shift of 0.5 deg misses by 0.499; a shift that helps
# earns nothing
test verify-loop-shift {a hurting shift is held against the margin, a helping one is not} -body {
    set records [loop_records loop_table_inside.csv]
    list [lindex [loop_verdicts $records [dict create loop_phase_margin {tt {extracted_shift -0.5}}]] 0] \
        [lindex [loop_verdicts $records [dict create loop_phase_margin {tt {extracted_shift 0.5}}]] 0]
} -result {{loop_phase_margin tt 1m 45.001 0.499 measured} {loop_phase_margin tt 1m 45.001 -0.001 measured}}

# The crossing of tt has no record, so it takes tt's, whichever of the two
# corners' shifts is the worse
test verify-loop-crossing-shift {a crossing with no record takes the shift at its own corner, in both orders} -body {
    set three [list [verify::corner_condition tt] [verify::corner_condition ss_rbcs] [lindex $loop_conditions 1]]
    set a [dict create loop_gain_margin {tt {extracted_shift -0.4} ss_rbcs {extracted_shift -1.5}}]
    set b [dict create loop_gain_margin {tt {extracted_shift -1.5} ss_rbcs {extracted_shift -0.4}}]
    set own [dict merge $a [dict create loop_gain_margin {tt {extracted_shift -0.4} ss_rbcs {extracted_shift -1.5} tt_m40c {extracted_shift -0.2}}]]
    list [verify::loop_margin $a $three loop_gain_margin [lindex $three 2]] \
        [verify::loop_margin $b $three loop_gain_margin [lindex $three 2]] \
        [verify::loop_margin $own $three loop_gain_margin [lindex $three 2]] \
        [verify::loop_margin $a $three loop_gain_margin [lindex $three 0]]
} -result {0.4 1.5 0.2 0.4}

test verify-loop-unmeasured {a judged point with no gain margin and no falling loop gain misses} -body {
    lindex [loop_verdicts [loop_records loop_table_inside.csv {-10.001,25.0 -10.001,}]] 3
} -result {loop_gain_margin tt_m40c 1u {} inf unmeasured}

test verify-loop-point-missing {a table without a judged photocurrent of a condition fails} -body {
    loop_verdicts [loop_records loop_table_inside.csv {tt_m40c,1m, tt_m40c,10m,}]
} -returnCodes error -result {verify: the stability table has no point at tt_m40c, 1m}

test verify-loop-garbled {a garbled table fails} -body {
    loop_records loop_table_inside.csv {45.002 45.0o2}
} -returnCodes error -match glob -result {stability: *loop_table_inside.csv:8: cannot read '45.0o2'}

test verify-loop-missing {a missing table fails} -body {
    verify::loop_judge [stability::read_table [file join $folder no_table.csv]] $loop_conditions {}
} -returnCodes error -result "stability: cannot read [file join $folder no_table.csv]"

test verify-loop-calibration {a garbled shift in the calibration fails} -body {
    loop_verdicts [loop_records loop_table_inside.csv] [dict create loop_phase_margin {tt {extracted_shift -0.x}}]
} -returnCodes error -result {verify: the calibration of loop_phase_margin at tt has extracted shift '-0.x'}

test verify-loop-text {the loop file, a miss and a meet} -body {
    verify::loop_text [list {loop_phase_margin tt 1m 44.999 0.5 0.501 measured} {loop_gain_margin tt_m40c 5m {} 0.0 -0.001 held}] test
} -result {# Written by test; do not edit.
row,corner,iph,schematic,margin,shortfall,how,verdict
loop_phase_margin,tt,1m,44.999,0.5,0.501,measured,missed
loop_gain_margin,tt_m40c,5m,,0,-0.001,held,met
}

# One judged point at the typical corner of a stored sizing, two ngspice runs
test verify-loop-run {the loop of a sizing's schematic, from netlist to verdict} -body {
    set stability::currents {1m}
    set stability::printed {}
    set records [verify::loop $root [file join $root tests cases sizing_valid.sizing] [file join $folder loop] \
        [list [verify::corner_condition tt]] {}]
    list [lmap record $records { lrange $record 0 2 }] [file exists [file join $folder loop stability.csv]] \
        [file exists [file join $folder loop stability tt_1m_voltage run.sp]]
} -cleanup {
    set stability::currents {1u 100u 1m 5m}
    set stability::printed {10m}
} -result {{{loop_phase_margin tt 1m} {loop_gain_margin tt 1m}} 1 1}

test verify-loop-sizing {a missing sizing fails} -body {
    verify::loop $root [file join $folder no.sizing] [file join $folder no_loop] [list [verify::corner_condition tt]] {}
} -returnCodes error -result "verify: cannot read [file join $folder no.sizing]"

cleanupTests
