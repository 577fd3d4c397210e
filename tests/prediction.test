# ============================================================================
# prediction.test  prediction check and calibration arithmetic
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks prediction.tcl]
source [file join $root sizer calibrate.tcl]
set calibrated_rows $calibrate::rows

set folder [file join $root build test prediction]
file delete -force $folder
file mkdir $folder

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Predictions and simulations at tt with every compared figure at 1 but
# the one named, so each tolerance is reached through its own row
proc verdict_of {name predicted simulated} {
    set figures {gain ac.zt_dbohm gain bandwidth ac.bw_mhz bandwidth cin cin.cin_pf cin.cin_pf
                 cin_fixture cin.cin_fixture_pf cin.cin_fixture_pf cin_cell cin.cell_pf cin.cell_pf
                 noise noise.in_rms_na noise overload dc.slope_min_ohm overload
                 headroom dc.headroom_mv headroom supply op.idd_ma supply peaking_low ac.peak_db peaking_low
                 loop_phase_margin stability.pm_deg loop_phase_margin loop_gain_margin stability.gm_db loop_gain_margin}
    set predictions [dict create]
    set simulated_values [dict create]
    foreach {figure predicted_figure simulated_figure} $figures {
        set p 1.0
        set s 1.0
        if {$figure eq $name} {
            set p $predicted
            set s $simulated
        }
        dict set predictions $predicted_figure tt [dict create document "" two_pole "" refined $p]
        dict set simulated_values tt $simulated_figure $s
    }
    foreach record [prediction::compare $predictions $simulated_values tt] {
        if {[dict get $record figure] eq $name} { return [dict get $record verdict] }
    }
}

# ----------------------------------------------------------------------------
# Tolerances, just inside and just past, both signs
# ----------------------------------------------------------------------------
test prediction-gain {gain within 1 dB} -body {
    list [verdict_of gain 60.999 60.0] [verdict_of gain 61.001 60.0] \
         [verdict_of gain 59.001 60.0] [verdict_of gain 58.999 60.0]
} -result {within miss:high within miss:low}

test prediction-bandwidth {bandwidth within 30 %} -body {
    list [verdict_of bandwidth 129.9 100.0] [verdict_of bandwidth 130.1 100.0] \
         [verdict_of bandwidth 70.1 100.0] [verdict_of bandwidth 69.9 100.0]
} -result {within miss:high within miss:low}

test prediction-cin {whole Cin within 20 %} -body {
    list [verdict_of cin 2.099 1.75] [verdict_of cin 2.101 1.75] \
         [verdict_of cin 1.401 1.75] [verdict_of cin 1.399 1.75]
} -result {within miss:high within miss:low}

test prediction-cin-fixture {fixture part of Cin within 1 %} -body {
    list [verdict_of cin_fixture 1.4240 1.41] [verdict_of cin_fixture 1.4242 1.41] \
         [verdict_of cin_fixture 1.3960 1.41] [verdict_of cin_fixture 1.3958 1.41]
} -result {within miss:high within miss:low}

test prediction-cin-cell {cell part of Cin within 20 %} -body {
    list [verdict_of cin_cell 0.3599 0.3] [verdict_of cin_cell 0.3601 0.3] \
         [verdict_of cin_cell 0.2401 0.3] [verdict_of cin_cell 0.2399 0.3]
} -result {within miss:high within miss:low}

test prediction-reported {noise, slope, headroom, supply, peaking and loop margins are only reported} -body {
    lmap name {noise overload headroom supply peaking_low loop_phase_margin loop_gain_margin} { verdict_of $name 2.0 1.0 }
} -result {reported reported reported reported reported reported reported}

# 46.77 deg predicted against 42.86 simulated is +3.91 deg, not a percentage
test prediction-loop-error {loop margins take their error as a difference} -body {
    list [format %.2f [prediction::error_of deg 46.77 42.86]] [format %.2f [prediction::error_of dB 14.6 11.12]]
} -result {3.91 3.48}

# Dropping C_PAD takes 0.15 pF from 1.41 pF: -10.6 %, a miss on the fixture
# part, while the whole Cin moves by 8.6 % and stays within
test prediction-cpad {C_PAD dropped misses on the fixture part only} -body {
    list [verdict_of cin_fixture 1.26 1.41] [verdict_of cin 1.598 1.748] \
         [format %.1f [prediction::error_of % 1.26 1.41]]
} -result {miss:low within -10.6}

test prediction-zero {a simulated 0 has no relative error} -body {
    prediction::error_of % 1.0 0.0
} -returnCodes error -match glob -result {*simulated value of 0*}

# A record without a document figure shows "-" in both document columns,
# one with it shows the figure and its error
# Every figure predicted at one value, with the document's figure given to
# the compared figures only
proc every_figure {corner value {document ""}} {
    set predictions [dict create]
    foreach {name predicted_figure simulated_figure unit kind tolerance} $prediction::compared {
        dict set predictions $predicted_figure $corner [dict create document $document two_pole "" refined $value]
    }
    foreach {name predicted_figure simulated_figure unit kind} $prediction::reported {
        dict set predictions $predicted_figure $corner [dict create document "" two_pole "" refined $value]
    }
    return $predictions
}

test prediction-table-document {the document columns with and without a figure} -body {
    set predictions [every_figure tt 1.0 2.0]
    set simulated [dict create tt [dict create]]
    foreach {name predicted_figure simulated_figure unit kind tolerance} $prediction::compared {
        dict set simulated tt $simulated_figure 1.0
    }
    foreach {name predicted_figure simulated_figure unit kind} $prediction::reported {
        dict set simulated tt $simulated_figure 1.0
    }
    set lines [split [prediction::table [prediction::compare $predictions $simulated tt] tt] \n]
    list [lsearch -inline -glob $lines "| gain |*"] [lsearch -inline -glob $lines "| noise |*"]
} -result {{| gain | dBohm | 1 | 1 | +0.00 dB | 1 dB | 2 | +1.00 dB | within |} {| noise | nA | 1 | 1 | +0.0 % | - | - | - | reported |}}

# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------
proc miss {figure corner verdict} {
    dict create figure $figure corner $corner verdict $verdict
}

test prediction-listed {listed, unlisted and stale keys} -body {
    set records [list [miss bandwidth ss_rbcs miss:high] [miss gain tt within] [miss cin tt miss:low]]
    set result [prediction::verdict $records {prediction:bandwidth:ss_rbcs:high prediction:gain:tt:low}]
    list [dict get $result misses] [dict get $result unlisted] [dict get $result stale]
} -result {{prediction:bandwidth:ss_rbcs:high prediction:cin:tt:low} prediction:cin:tt:low prediction:gain:tt:low}

test prediction-sign {a listed miss of the other sign is not listed} -body {
    set result [prediction::verdict [list [miss bandwidth tt miss:low]] {prediction:bandwidth:tt:high}]
    list [dict get $result unlisted] [dict get $result stale]
} -result {prediction:bandwidth:tt:low prediction:bandwidth:tt:high}

test prediction-pending {keys read from a pending list} -body {
    set path [write pending "sizer                  the search\nprediction:gain:tt:high  0.8 dB over\n\n"]
    prediction::listed $path
} -result {prediction:gain:tt:high}

test prediction-pending-missing {a missing pending list fails} -body {
    prediction::listed [file join $folder no_pending]
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------------
# Values file and printed figures
# ----------------------------------------------------------------------------
set values_text "row,where,value,unit,netlist
gain,tt,62.1113,dBohm,schematic
bandwidth,tt,432.976,MHz,schematic
peaking_sweep,tt iph=10u,0.7013,dB,schematic
noise,tt,126.927,nA,schematic
"
set printed_text "ac tt: zt_dbohm=62.111, bw_mhz=432.98
ac tt iph=10u: zt_dbohm=62.101
cin tt: cin_pf=1.7477, cin_fixture_pf=1.41, cin_cell_pf=0.33768
"

test prediction-values {rows at the corner, photocurrent lines left out} -body {
    prediction::read_values [write values.csv $values_text] tt
} -result {gain 62.1113 bandwidth 432.976 noise 126.927}

test prediction-simulated {printed cin figures and the cell part} -body {
    set values [prediction::simulated [write values.csv $values_text] [write tt.txt $printed_text] tt]
    list [dict get $values cin.cin_pf] [format %.5f [dict get $values cin.cell_pf]]
} -result {1.7477 0.33770}

test prediction-values-missing {a missing values file fails} -body {
    prediction::read_values [file join $folder no_values.csv] tt
} -returnCodes error -match glob -result {*cannot read*}

test prediction-values-garbled {a garbled value fails} -body {
    prediction::read_values [write garbled.csv [string map {432.976 43x.976} $values_text]] tt
} -returnCodes error -match glob -result {*garbled.csv:3: cannot read '43x.976'*}

test prediction-values-short {a short line fails} -body {
    prediction::read_values [write short.csv "${values_text}noise,tt,126.9\n"] tt
} -returnCodes error -match glob -result {*3 fields where 5*}

test prediction-values-header {a file without its header fails} -body {
    prediction::read_values [write headless.csv [join [lrange [split $values_text \n] 1 end] \n]] tt
} -returnCodes error -match glob -result {*header*}

test prediction-values-corner {a run at another corner fails} -body {
    prediction::read_values [write values.csv $values_text] ff_rbcs
} -returnCodes error -match glob -result {*a run at tt where ff_rbcs was asked for*}

test prediction-values-layout {an extracted figure fails} -body {
    prediction::read_values [write layout.csv [string map {,schematic ,layout} $values_text]] tt
} -returnCodes error -match glob -result {*a layout figure where the schematic*}

test prediction-printed-missing {printed lines without the cin figures fail} -body {
    prediction::simulated [write values.csv $values_text] [write tt.txt [lindex [split $printed_text \n] 0]] tt
} -returnCodes error -match glob -result {*has no cin.cin_pf at tt*}

test prediction-printed-garbled {a garbled printed figure fails} -body {
    prediction::simulated [write values.csv $values_text] [write tt.txt [string map {1.7477 1.7x77} $printed_text]] tt
} -returnCodes error -match glob -result {*cannot read 'cin_pf=1.7x77'*}

# ----------------------------------------------------------------------------
# Runs that miss a row
# ----------------------------------------------------------------------------
# Output and values file of `signoff sim` on the search's second sizing at
# ff_rwcs with the dc bench at ngspice's default tolerances, where the
# overload row missed, and of RF halved at ss_rbcs, where a measure failed
set cases [file join $root tests cases]
proc case_text {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test prediction-run-missed {a run whose only complaint is a missed row gives the comparison} -body {
    set printed [case_text sim_missed_row.txt]
    set simulated [dict create ff_rwcs [prediction::simulated [file join $cases sim_missed_row_values.csv] \
        [file join $cases sim_missed_row.txt] ff_rwcs]]
    # the loop margins come from the stability check, not from this run
    dict set simulated ff_rwcs loop_phase_margin 42.6
    dict set simulated ff_rwcs loop_gain_margin 11.2
    set records [prediction::compare [every_figure ff_rwcs 10.0] $simulated ff_rwcs]
    foreach record $records {
        if {[dict get $record figure] eq "overload"} { set overload $record }
    }
    list [prediction::unmeasured $printed 1] [llength $records] \
        [dict get $overload simulated] [dict get $overload verdict]
} -result {{} 12 9.06533 reported}

test prediction-run-status {a missed row with another exit status, or exit 1 with no missed row, fails} -body {
    set printed [case_text sim_missed_row.txt]
    set met [string map {"missed on the schematic" "met on the schematic"} $printed]
    list [prediction::unmeasured $printed 0] [prediction::unmeasured $printed 2] [prediction::unmeasured $met 1]
} -result {{} {exit status 2} {exit status 1}}

test prediction-run-error {a run with an error line fails, whatever its exit} -body {
    set printed [case_text sim_error_line.txt]
    list [prediction::unmeasured $printed 1] [prediction::unmeasured $printed 0]
} -match glob -result {{ac ss_rbcs iph=5m: the measure f_3db found nothing*} {ac ss_rbcs iph=5m: the measure f_3db found nothing*}}

test prediction-run-unread {an unread line fails} -body {
    prediction::unmeasured "[case_text sim_missed_row.txt]dc ff_rwcs: slope_min_ohm=9.07 ohm\n" 1
} -result {dc ff_rwcs: slope_min_ohm=9.07 ohm}

test prediction-run-missing {a run whose values file lacks a figure fails} -body {
    set simulated [dict create ff_rwcs [prediction::simulated [file join $cases sim_missing_figure_values.csv] \
        [file join $cases sim_missed_row.txt] ff_rwcs]]
    prediction::compare [every_figure ff_rwcs 10.0] $simulated ff_rwcs
} -returnCodes error -result {prediction: no simulated overload at ff_rwcs}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Output and values file of `signoff sim` on the committed sizing's
# schematic at ss_rbcs, -40 C and 1.2 V, and predictions typed for that
# crossing: gain +1.0 dB and whole Cin +9.3 % within, bandwidth +30.02 %
# and the cell part of Cin +31 % past
set specs      [corners::read_specs [file join $root signoff tia.toml]]
set conditions [corners::conditions [corners::read_limits [file join $root signoff tia.limits.toml]] $specs]
foreach condition $conditions {
    if {[dict get $condition name] eq "ss_rbcs"} { set slow $condition }
    if {[dict get $condition name] eq "ss_rbcs_m40c"} { set cold $condition }
}

proc stand_in_predictions {} {
    set lines [split [case_text predictions_crossing.csv] \n]
    set path [write predictions_crossing.csv [join [concat {{# Written by sizer/size.tcl --evaluate test; do not edit.}} \
        [lrange $lines 1 end]] \n]]
    prediction::predicted $path
}

proc crossing_simulated {} {
    global cases conditions
    set values [prediction::simulated [file join $cases sim_crossing_values.csv] [file join $cases sim_crossing.txt] \
        ss_rbcs_m40c $conditions]
    dict set values loop_phase_margin 46.1
    dict set values loop_gain_margin 12.9
    dict create ss_rbcs_m40c $values
}

test prediction-crossing-command {a crossing sets its temperature and supply, each with its own --at} -body {
    list [prediction::command $cold out] [prediction::command [lindex $conditions 0] out]
} -result {{signoff sim signoff/tia.toml ac cin op noise dc --schematic --samples 0 --corner ss_rbcs --at temp=-40 --at vdd=1.2 --out out} {signoff sim signoff/tia.toml ac cin op noise dc --schematic --samples 0 --corner tt --out out}}

test prediction-crossing-hot {the hot crossing at low supply} -body {
    lrange [prediction::command [lindex $conditions end] out] 11 end
} -result {--corner ff_rbcs --at temp=125 --at vdd=1.08 --out out}

test prediction-crossing-values {the rows at the crossing, photocurrent lines left out} -body {
    set values [prediction::read_values [file join $cases sim_crossing_values.csv] ss_rbcs_m40c $conditions]
    list [dict get $values gain] [dict get $values overload] [dict get $values overload_cold] [dict exists $values peaking_sweep]
} -result {63.9004 9.88129 9.88129 0}

test prediction-crossing-printed {printed cin figures at the crossing} -body {
    set values [crossing_simulated]
    list [dict get $values ss_rbcs_m40c cin.cin_pf] [format %.4f [dict get $values ss_rbcs_m40c cin.cell_pf]]
} -result {2.0129 0.6029}

test prediction-crossing-corner {at the corner, an own row's line at its crossing is left out} -body {
    set path [write corner_values.csv "row,where,value,unit,netlist\noverload,ss_rbcs,12.4413,ohm,schematic\noverload_cold,ss_rbcs temp=-40,9.88129,ohm,schematic\n"]
    set printed [write corner.txt "dc ss_rbcs: slope_min_ohm=12.441\ndc ss_rbcs temp=-40: slope_min_ohm=9.8813\n"]
    list [prediction::read_values $path ss_rbcs $conditions] [compare::read_sim $printed ss_rbcs $conditions] \
        [prediction::read_values $path ss_rbcs_m40c $conditions] [compare::read_sim $printed ss_rbcs_m40c $conditions]
} -result {{overload 12.4413} {dc.slope_min_ohm 12.441} {overload_cold 9.88129} {dc.slope_min_ohm 9.8813}}

test prediction-crossing-compare {the crossing's figures held to the tolerances of the corners} -body {
    set records [prediction::compare [stand_in_predictions] [crossing_simulated] ss_rbcs_m40c]
    set verdicts [lmap record $records { list [dict get $record figure] [dict get $record verdict] }]
    list $verdicts [dict get [prediction::verdict $records {}] unlisted]
} -result {{{gain within} {bandwidth miss:high} {cin within} {cin_fixture within} {cin_cell miss:high} {noise reported} {overload reported} {headroom reported} {supply reported} {peaking_low reported} {loop_phase_margin reported} {loop_gain_margin reported}} {prediction:bandwidth:ss_rbcs_m40c:high prediction:cin_cell:ss_rbcs_m40c:high}}

test prediction-crossing-table {the table of a crossing} -body {
    set records [prediction::compare [stand_in_predictions] [crossing_simulated] ss_rbcs_m40c]
    lindex [split [prediction::table $records ss_rbcs_m40c] \n] 3
} -result {| bandwidth | MHz | 544.2 | 707.5 | +30.0 % | 30 % | 2100 | +285.9 % | miss:high |}

# The sizer writes a crossing pulse row that it leaves to the pulse bench
# with the list of its conditions and no figure
test prediction-crossing-not-predicted {a row not predicted at a list of conditions is left out} -body {
    set lines [split [string trim [case_text predictions_crossing.csv]] \n]
    set path [write not_predicted.csv [join [concat {{# Written by sizer/size.tcl --evaluate test; do not edit.}} \
        [lrange $lines 1 end] {{pulse_lift_cold,pulse.lift_pct,%,ss_rwcs_m40c ss_rbcs_m40c,,,,max 1,not predicted: judged by the pulse bench}}] \n]]
    list [dict exists [prediction::predicted $path] pulse.lift_pct] [dict get [prediction::predicted $path] ac.zt_dbohm ss_rbcs_m40c refined]
} -result {0 64.9}

test prediction-crossing-unpredicted {a row with no figure that is not marked as not predicted fails} -body {
    set path [write no_figure.csv "# Written by sizer/size.tcl --evaluate test; do not edit.\nrow,figure,unit,corner,document,two_pole,refined,limit,verdict\ngain,ac.zt_dbohm,dBohm,ss_rbcs_m40c,,,,min 56,met\n"]
    prediction::predicted $path
} -returnCodes error -match glob -result {compare: *no_figure.csv:3: no refined figure for ac.zt_dbohm at ss_rbcs_m40c}

test prediction-crossing-missing {a crossing that the predictions file lacks fails} -body {
    set lines [split [case_text predictions_crossing.csv] \n]
    set corner_only [string map {ss_rbcs_m40c ss_rbcs} [join [concat {{# Written by sizer/size.tcl --evaluate test; do not edit.}} \
        [lrange $lines 1 end]] \n]]
    prediction::compare [prediction::predicted [write corner_only.csv $corner_only]] [crossing_simulated] ss_rbcs_m40c
} -returnCodes error -result {prediction: no predicted gain at ss_rbcs_m40c}

test prediction-crossing-unsimulated {a crossing whose run lacks a figure fails} -body {
    set lines [lsearch -all -inline -not [split [case_text sim_crossing_values.csv] \n] gain,*]
    set values [prediction::simulated [write no_gain.csv [join $lines \n]] [file join $cases sim_crossing.txt] \
        ss_rbcs_m40c $conditions]
    prediction::compare [stand_in_predictions] [dict create ss_rbcs_m40c $values] ss_rbcs_m40c
} -returnCodes error -result {prediction: no simulated gain at ss_rbcs_m40c}

test prediction-crossing-garbled {a garbled temperature in a values file fails} -body {
    prediction::read_values [write garbled_place.csv [string map {{temp=-40.0 vdd=1.2,63.9} {temp=-4o vdd=1.2,63.9}} \
        [case_text sim_crossing_values.csv]]] ss_rbcs_m40c $conditions
} -returnCodes error -match glob -result {prediction: *garbled_place.csv:2: compare: cannot read the place 'ss_rbcs temp=-4o vdd=1.2'}

test prediction-crossing-printed-garbled {a garbled temperature in the printed lines fails} -body {
    compare::read_sim [write garbled_place.txt [string map {{ac ss_rbcs temp=-40.0 vdd=1.2:} {ac ss_rbcs temp=-4o vdd=1.2:}} \
        [case_text sim_crossing.txt]]] ss_rbcs_m40c $conditions
} -returnCodes error -result {compare: cannot read the place 'ss_rbcs temp=-4o vdd=1.2'}

test prediction-crossing-other {a run at another corner fails} -body {
    prediction::read_values [file join $cases sim_crossing_values.csv] ff_rwcs_125c_1v08 $conditions
} -returnCodes error -match glob -result {*a run at ss_rbcs temp=-40.0 vdd=1.2 where ff_rwcs_125c_1v08 was asked for}

test prediction-crossing-unknown {a condition that is none of the conditions fails} -body {
    prediction::read_values [file join $cases sim_crossing_values.csv] ss_rbcs_m20c $conditions
} -returnCodes error -result {prediction: ss_rbcs_m20c is none of the conditions}

# ----------------------------------------------------------------------------
# Missing corner or figure
# ----------------------------------------------------------------------------
test prediction-corner-missing {a corner with no simulation fails} -body {
    set predictions [dict create ac.zt_dbohm [dict create tt {document "" two_pole "" refined 62}]]
    prediction::compare $predictions [dict create] tt
} -returnCodes error -match glob -result {*no simulated gain at tt*}

test prediction-figure-missing {a corner with no predicted figure fails} -body {
    prediction::compare [dict create] [dict create tt [dict create gain 62.0]] tt
} -returnCodes error -match glob -result {*no predicted gain at tt*}

# ----------------------------------------------------------------------------
# Loop points without a crossing
# ----------------------------------------------------------------------------
# A point of the stability table: margins given, no other crossing figure
proc loop_point {corner iph args} {
    dict merge [dict create corner $corner iph $iph pm 60.0 fc 1e9 gm 20.0 f180 5e9 peak 30.0 fpeak 1e3 \
        last -60.0 fall 40.0 held "" held_hz ""] $args
}

test prediction-loop-none {a loop margin that one side lacks at a corner is reported, not compared} -body {
    set predictions [every_figure tt 50.0]
    dict unset predictions stability.pm_deg tt
    set simulated [dict create tt [dict create]]
    foreach {name predicted_figure simulated_figure unit kind tolerance} $prediction::compared {
        dict set simulated tt $simulated_figure 50.0
    }
    foreach {name predicted_figure simulated_figure unit kind} $prediction::reported {
        if {$name ne "loop_gain_margin"} { dict set simulated tt $simulated_figure 50.0 }
    }
    set records [prediction::compare $predictions $simulated tt]
    set lines [split [prediction::table $records tt] \n]
    list [lsearch -inline -glob $lines "| loop_phase_margin |*"] [lsearch -inline -glob $lines "| loop_gain_margin |*"]
} -result {{| loop_phase_margin | deg | 50 | none | - | - | - | - | reported |} {| loop_gain_margin | dB | none | 50 | - | - | - | - | reported |}}

test prediction-loop-schematic {a schematic point with no -180 degree crossing and no falling loop gain is left out, and the check goes on} -body {
    set records [list [loop_point tt 1u gm "" f180 "" fall ""] [loop_point tt 1m gm 18.0] [loop_point tt 5m gm 11.0]]
    set figures [stability::least $records tt 0]
    list [dict get $figures tt loop_gain_margin] [catch {stability::least $records tt}]
} -result {11.0 1}

test prediction-crossings {a gain margin that the model misses and the schematic finds is a miss with both figures} -body {
    set form {document "" two_pole ""}
    set predictions [dict create \
        stability.pm_deg [dict create "tt iph=1u" [dict merge $form {refined 69.9}] "tt iph=1m" [dict merge $form {refined 46.8}]] \
        stability.gm_db [dict create "tt iph=1m" [dict merge $form {refined 32.6}]] \
        stability.gm_bound_db [dict create "tt iph=1u" [dict merge $form {refined 58.9}]]]
    set records [list [loop_point tt 1u pm 69.1 gm 43.2] [loop_point tt 1m pm 42.9 gm 18.0] \
        [loop_point tt 10m pm 82.5 gm 10.6]]
    prediction::crossings $predictions $records
} -result {{crossing miss: loop_gain_margin at tt 1u, predicted no crossing (bound 58.9 dB), schematic 43.2 dB}}

test prediction-crossings-schematic {a phase margin that the schematic lacks and the model finds is a miss too} -body {
    set predictions [dict create stability.pm_deg [dict create "tt iph=5m" {document "" two_pole "" refined 55.0}] \
        stability.gm_db [dict create "tt iph=5m" {document "" two_pole "" refined 15.0}]]
    prediction::crossings $predictions [list [loop_point tt 5m pm "" fc "" held 1.2 held_hz 2e9 gm 12.0]]
} -result {{crossing miss: loop_phase_margin at tt 5m, predicted 55.0 deg, schematic no crossing}}

test prediction-predicted {the cell part of a predictions file} -body {
    set path [write predictions.csv [join {
        "# Written by sizer/size.tcl --evaluate test; do not edit."
        "# forms"
        "row,figure,unit,corner,document,two_pole,refined,limit,verdict"
        "cin,cin.cin_pf,pF,tt,1.484,1.725,1.748,none,no row"
        "cin_fixture,cin.cin_fixture_pf,pF,tt,1.41,1.41,1.41,none,no row"
    } \n]]
    set cell [dict get [prediction::predicted $path] cin.cell_pf tt]
    lmap form {document two_pole refined} { format %.3f [dict get $cell $form] }
} -result {0.074 0.315 0.338}

# ----------------------------------------------------------------------------
# CSV fields
# ----------------------------------------------------------------------------
test csv-quoted {a quoted field keeps its commas and quotes} -body {
    corners::csv_fields {output_spread,"tt, sigma of 30 ""samples""",0.0013,V,layout}
} -result {output_spread {tt, sigma of 30 "samples"} 0.0013 V layout}

test csv-unclosed {an unclosed quote fails} -body {
    corners::csv_fields {a,"b,c}
} -returnCodes error -result {an unclosed quote}

# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------
# Conditions of corners alone, at 27 C and 1.2 V
proc plain {names} {
    concat {*}[lmap name $names { compare::at_corner $name }]
}

set check_text "# Written by checks/prediction.tcl; do not edit.
figure,corner,unit,simulated,refined,document,error,document_error,error_unit,tolerance,verdict
gain,tt,dBohm,62.111,62.109,62.859,-0.0020,0.7470,dB,1,within
bandwidth,tt,MHz,432.98,431.51,6604.6,-0.3395,1425.4,%,30,within
gain,ff_rbcs,dBohm,61.35,61.347,61.961,-0.0030,0.6110,dB,1,within
bandwidth,ff_rbcs,MHz,513.02,511.04,5583.1,-0.3860,988.28,%,30,within
"
set signoff_text "row,where,value,unit,netlist
gain,tt,62.5874,dBohm,layout
gain,ff_rbcs,61.861,dBohm,layout
bandwidth,tt,347.53,MHz,layout
bandwidth,ff_rbcs,405.35,MHz,layout
gain_mismatch,tt seed 1,62.5,dBohm,layout
output_spread,\"tt, sigma of 30 samples\",0.0013,V,layout
"

# Bandwidth at tt by hand: 431.51 - 432.98 = -1.47 MHz, -0.340 %; 347.53 -
# 432.98 = -85.45 MHz, -19.735 %
test calibrate-hand {model error and shift by hand, with their signs} -body {
    set calibrate::rows {gain bandwidth}
    set check [calibrate::read_check [write check.csv $check_text]]
    set signoff [calibrate::read_signoff [write signoff.csv $signoff_text] [plain {tt ff_rbcs}]]
    calibrate::records S $check $signoff {tt ff_rbcs}
} -result {{S gain tt dBohm {} 62.109 62.111 62.587 -0.002 {} 0.4764 {}} {S gain ff_rbcs dBohm {} 61.347 61.35 61.861 -0.003 {} 0.511 {}} {S bandwidth tt MHz {} 431.51 432.98 347.53 -1.47 -0.340 -85.45 -19.735} {S bandwidth ff_rbcs MHz {} 511.04 513.02 405.35 -1.98 -0.386 -107.7 -20.987}}

test calibrate-corner-check {a corner missing from the check fails} -body {
    set calibrate::rows {gain bandwidth}
    set check [calibrate::read_check [write check.csv $check_text]]
    set signoff [calibrate::read_signoff [write signoff.csv "${signoff_text}gain,ss_rbcs,61.28,dBohm,layout\nbandwidth,ss_rbcs,306.5,MHz,layout\n"] [plain {tt ss_rbcs ff_rbcs}]]
    calibrate::records S $check $signoff {tt ss_rbcs ff_rbcs}
} -returnCodes error -result {calibrate: the prediction check has no gain at ss_rbcs}

test calibrate-corner-signoff {a corner missing from the sign-off fails} -body {
    set calibrate::rows {gain bandwidth}
    set check [calibrate::read_check [write check.csv $check_text]]
    set lines [lsearch -all -inline -not [split $signoff_text \n] *ff_rbcs*]
    set signoff [calibrate::read_signoff [write signoff.csv [join $lines \n]] [plain {tt ff_rbcs}]]
    calibrate::records S $check $signoff {tt ff_rbcs}
} -returnCodes error -result {calibrate: the sign-off has no gain at ff_rbcs}

# Loop margins of the stability check's table: the least of each corner
# over 1 uA to 5 mA, the 10 mA point left out, in both orders of the lines
set stability_lines {
    {tt,1u,75.0,3.8e8,41.0,1.9e10,32.6,1e3,-60.8,29.7,,}
    {tt,1m,40.0,1.9e9,12.6,4.1e9,30.1,1e3,-61.0,30.2,,}
    {tt,5m,58.5,2.3e9,9.2,4.8e9,22.4,1e3,-63.5,31.0,,}
    {tt,10m,30.0,1.8e9,5.0,5.2e9,12.0,1e3,-66.0,32.0,,}
    {ff_rbcs,1m,38.8,2.1e9,13.1,4.8e9,29.5,1e3,-60.1,29.9,,}
    {ff_rbcs,5m,47.6,2.9e9,8.3,5.3e9,21.8,1e3,-62.0,30.4,,}
}
test calibrate-stability {least margins of each corner from the stability table, in both orders} -body {
    set forward [calibrate::read_stability [write forward.csv "$stability::header\n[join $stability_lines \n]\n"] {tt ff_rbcs}]
    set backward [calibrate::read_stability [write backward.csv "$stability::header\n[join [lreverse $stability_lines] \n]\n"] {tt ff_rbcs}]
    list [dict get $forward loop_phase_margin tt] [dict get $forward loop_gain_margin tt] \
        [dict get $forward loop_phase_margin ff_rbcs] [dict get $forward loop_gain_margin ff_rbcs] \
        [expr {$forward eq $backward}]
} -result {40.0 9.2 38.8 8.3 1}

test calibrate-stability-garbled {a garbled margin in the stability table fails} -body {
    calibrate::read_stability [write garbled_stability.csv "$stability::header\ntt,1m,4x.0,1.9e9,12.6,4.1e9,30.1,1e3,-61.0,30.2,,\n"] {tt}
} -returnCodes error -match glob -result {*cannot read '4x.0'}

test calibrate-stability-unmeasured {a point without a gain margin or a falling loop gain fails} -body {
    calibrate::read_stability [write unmeasured.csv "$stability::header\ntt,1m,40.0,1.9e9,,,30.1,1e3,-61.0,,,\ntt,5m,58.5,2.3e9,9.2,4.8e9,22.4,1e3,-63.5,31.0,,\n"] {tt}
} -returnCodes error -match glob -result {*the check gives no gm at tt 1m}

test calibrate-check-missing {a missing check table fails} -body {
    calibrate::read_check [file join $folder no_check.csv]
} -returnCodes error -match glob -result {*cannot read*}

test calibrate-check-garbled {a garbled check table fails} -body {
    calibrate::read_check [write check.csv [string map {431.51 43l.51} $check_text]]
} -returnCodes error -match glob -result {*check.csv:4: cannot read '43l.51'*}

test calibrate-check-foreign {a table of another writer fails} -body {
    calibrate::read_check [write check.csv [join [lrange [split $check_text \n] 1 end] \n]]
} -returnCodes error -match glob -result {*not a table of checks/prediction.tcl*}

test calibrate-signoff-missing {a missing values file fails} -body {
    calibrate::read_signoff [file join $folder no_values.csv] [plain tt]
} -returnCodes error -match glob -result {*cannot read*}

test calibrate-signoff-garbled {a garbled values file fails} -body {
    calibrate::read_signoff [write signoff.csv [string map {347.53 3#7.53} $signoff_text]] [plain tt]
} -returnCodes error -match glob -result {*signoff.csv:4: cannot read '3#7.53'*}

test calibrate-signoff-short {a short line fails} -body {
    calibrate::read_signoff [write signoff.csv "${signoff_text}gain,tt\n"] [plain tt]
} -returnCodes error -match glob -result {*2 fields where 5*}

test calibrate-signoff-schematic {a schematic figure in the sign-off fails} -body {
    calibrate::read_signoff [write signoff.csv [string map {62.5874,dBohm,layout 62.5874,dBohm,schematic} $signoff_text]] [plain tt]
} -returnCodes error -match glob -result {*a schematic figure where the extracted layout*}

# ----------------------------------------------------------------------------
# Calibration at the crossings
# ----------------------------------------------------------------------------
# The slow corner and its cold crossing, which holds overload_cold and
# pulse_lift_cold
set pair [list $slow $cold]

set crossing_signoff_text "row,where,value,unit,netlist
overload,ss_rbcs,11.8282,ohm,layout
overload_cold,ss_rbcs temp=-40,9.25032,ohm,layout
overload_mismatch,ss_rbcs seed 1,11.7,ohm,layout
pulse_lift_cold,ss_rbcs amp=5m temp=-40,1.0079,%,layout
"

test calibrate-crossing-signoff {an own row at its crossing counts under the crossing's name} -body {
    calibrate::read_signoff [write crossing_signoff.csv $crossing_signoff_text] $conditions
} -result {overload {ss_rbcs 11.8282} overload_cold {ss_rbcs_m40c 9.25032}}

test calibrate-crossing-signoff-garbled {a garbled temperature in the sign-off's place fails} -body {
    calibrate::read_signoff [write crossing_signoff.csv [string map {temp=-40,9 temp=-4o,9} $crossing_signoff_text]] $conditions
} -returnCodes error -match glob -result {calibrate: *crossing_signoff.csv:3: compare: cannot read the place 'ss_rbcs temp=-4o'}

set crossing_check_text "# Written by checks/prediction.tcl; do not edit.
figure,corner,unit,simulated,refined,document,error,document_error,error_unit,tolerance,verdict
overload,ss_rbcs_m40c,ohm,9.88129,10.2,310,3.2254,3037.2,%,,reported
loop_phase_margin,ss_rbcs_m40c,deg,48.0,47.5,,-0.5,,deg,,reported
loop_gain_margin,ss_rbcs_m40c,dB,16.0,14.0,,-2.0,,dB,,reported
"

# overload_cold by hand: 10.2 - 9.88129 = 0.31871 ohm, 3.225 %; 9.25032 -
# 9.88129 = -0.63097 ohm, -6.386 %. Phase margin: -0.5 deg, -1.042 %; 45.2 -
# 48.0 = -2.8 deg, -5.833 %. Gain margin in dB: -2 and 13.1 - 16 = -2.9.
test calibrate-crossing-records {the crossing's own row and loop rows under its name, by hand} -setup {
    set calibrate::rows $calibrated_rows
} -body {
    set check [calibrate::read_check [write crossing_check.csv $crossing_check_text]]
    set signoff [calibrate::read_signoff [write crossing_signoff.csv $crossing_signoff_text] $conditions]
    dict set signoff loop_phase_margin ss_rbcs_m40c 45.2
    dict set signoff loop_gain_margin ss_rbcs_m40c 13.1
    calibrate::crossing_records S $check $signoff $pair $specs
} -result {{S overload_cold ss_rbcs_m40c ohm {} 10.2 9.8813 9.2503 0.3187 3.225 -0.631 -6.386} {S loop_phase_margin ss_rbcs_m40c deg {} 47.5 48 45.2 -0.5 -1.042 -2.8 -5.833} {S loop_gain_margin ss_rbcs_m40c dB {} 14 16 13.1 -2 {} -2.9 {}}}

test calibrate-crossing-check-missing {a crossing that the prediction check lacks fails} -setup {
    set calibrate::rows $calibrated_rows
} -body {
    set check [calibrate::read_check [write crossing_check.csv [string map {overload,ss_rbcs_m40c overload,ss_rbcs} $crossing_check_text]]]
    set signoff [calibrate::read_signoff [write crossing_signoff.csv $crossing_signoff_text] $conditions]
    calibrate::crossing_records S $check $signoff $pair $specs
} -returnCodes error -result {calibrate: the prediction check has no overload at ss_rbcs_m40c}

test calibrate-crossing-signoff-missing {a crossing row that the sign-off lacks fails} -setup {
    set calibrate::rows $calibrated_rows
} -body {
    set check [calibrate::read_check [write crossing_check.csv $crossing_check_text]]
    set signoff [calibrate::read_signoff [write crossing_signoff.csv [string map {overload_cold, overload_warm,} $crossing_signoff_text]] $conditions]
    calibrate::crossing_records S $check $signoff $pair $specs
} -returnCodes error -result {calibrate: the sign-off has no overload_cold at ss_rbcs_m40c}

test calibrate-crossing-loop-missing {a crossing without loop margins fails} -setup {
    set calibrate::rows $calibrated_rows
} -body {
    set check [calibrate::read_check [write crossing_check.csv $crossing_check_text]]
    set signoff [calibrate::read_signoff [write crossing_signoff.csv $crossing_signoff_text] $conditions]
    calibrate::crossing_records S $check $signoff $pair $specs
} -returnCodes error -result {calibrate: the sign-off has no loop_phase_margin at ss_rbcs_m40c}

# The stand-in table of the loop verification: at tt_m40c the least phase
# margin is 45.002 deg at 100u and the least gain margin a bound of 10.001 dB
test calibrate-crossing-stability {least margins of a crossing from the stability table} -body {
    set figures [calibrate::read_stability [file join $cases loop_table_inside.csv] {tt tt_m40c}]
    list [dict get $figures loop_phase_margin tt_m40c] [dict get $figures loop_gain_margin tt_m40c]
} -result {45.002 10.001}

set crossing_pulse_rows {{pulse_lift lift_pct max 1 0} {pulse_lift_cold lift_pct max 1 1}}

test calibrate-crossing-pulse-read {extracted pulse figures at a crossing by its name and amplitude} -body {
    calibrate::read_pulse_signoff [write crossing_pulse.csv "row,where,value,unit,netlist
pulse_lift,ss_rbcs amp=5m,0.82494,%,layout
pulse_lift_cold,ss_rbcs amp=2m temp=-40,0.362212,%,layout
pulse_lift_cold,ss_rbcs amp=5m temp=-40,1.0079,%,layout
pulse_lift_cold,ss_rwcs amp=5m temp=-40,0.948,%,layout
"] $crossing_pulse_rows $pair
} -result {pulse_lift {ss_rbcs {5m 0.82494}} pulse_lift_cold {ss_rbcs_m40c {2m 0.362212 5m 1.0079}}}

test calibrate-crossing-pulse-where {a crossing pulse figure without its amplitude fails} -body {
    calibrate::read_pulse_signoff [write crossing_pulse.csv "row,where,value,unit,netlist\npulse_lift_cold,ss_rbcs temp=-40,1.0079,%,layout\n"] \
        $crossing_pulse_rows $pair
} -returnCodes error -match glob -result {*crossing_pulse.csv:2: cannot read where 'ss_rbcs temp=-40'}

# The cold lift's worst extracted amplitude, in both orders; the crossing
# judges the cold lift alone and the corner the lift alone
proc crossing_pulse_case {first second} {
    global crossing_pulse_rows pair
    set schematic [dict create ss_rbcs [dict create 2m {lift_pct 0.30} 5m {lift_pct 0.77}] \
        ss_rbcs_m40c [dict create 2m {lift_pct 0.35} 5m {lift_pct 0.92}]]
    set extracted [dict create pulse_lift {ss_rbcs {2m 0.31 5m 0.82}} \
        pulse_lift_cold [dict create ss_rbcs_m40c [dict create 2m $first 5m $second]]]
    lmap record [calibrate::pulse_records S $schematic $extracted $crossing_pulse_rows $pair] { lrange $record 1 end }
}

test calibrate-crossing-pulse-records {pulse shifts at the corner and at its crossing, each for its own row, in both orders} -body {
    list [crossing_pulse_case 0.36 1.0079] [crossing_pulse_case 1.1 1.0079]
} -result {{{pulse_lift ss_rbcs % 5m {} 0.77 0.82 {} {} 0.05 {}} {pulse_lift_cold ss_rbcs_m40c % 5m {} 0.92 1.0079 {} {} 0.0879 {}}} {{pulse_lift ss_rbcs % 5m {} 0.77 0.82 {} {} 0.05 {}} {pulse_lift_cold ss_rbcs_m40c % 2m {} 0.35 1.1 {} {} 0.75 {}}}}

test calibrate-crossing-pulse-missing {a crossing that the sign-off lacks fails} -body {
    set schematic [dict create ss_rbcs_m40c [dict create 5m {lift_pct 0.92}]]
    calibrate::pulse_records S $schematic [dict create pulse_lift {ss_rbcs {5m 0.82}}] $crossing_pulse_rows $pair
} -returnCodes error -result {calibrate: the sign-off has no pulse_lift_cold at ss_rbcs_m40c}

# The search reads a crossing's record under its row and condition
test calibrate-crossing-search {records at a crossing read back by the search's reader} -setup {
    set calibrate::rows $calibrated_rows
} -body {
    source [file join $root sizer search.tcl]
    set check [calibrate::read_check [write crossing_check.csv $crossing_check_text]]
    set signoff [calibrate::read_signoff [write crossing_signoff.csv $crossing_signoff_text] $conditions]
    dict set signoff loop_phase_margin ss_rbcs_m40c 45.2
    dict set signoff loop_gain_margin ss_rbcs_m40c 13.1
    set path [file join $folder crossing_calibration.csv]
    calibrate::write $path [calibrate::crossing_records S $check $signoff $pair $specs]
    set calibration [search::read_calibration $path]
    list [dict get $calibration overload_cold ss_rbcs_m40c extracted_shift] \
        [dict get $calibration loop_phase_margin ss_rbcs_m40c extracted_shift]
} -result {-0.631 -2.8}

# ----------------------------------------------------------------------------
# Agreement of two calibration files
# ----------------------------------------------------------------------------
set calibration_text "# Written by sizer/calibrate.tcl from the prediction check, the pulse bench on the schematic and the sign-off of each sizing; do not edit.
sizing,row,corner,unit,amplitude,refined,schematic,extracted,model_error,model_error_pct,extracted_shift,extracted_shift_pct
S,overload,ff_rwcs,ohm,,16.536,16.543,16.1268,-0.0073,-0.044,-0.4162,-2.516
S,gain,tt,dBohm,,62.109,62.111,62.587,-0.002,,0.4764,
S,pulse_lift,ss_rbcs,%,5m,,0.77474,0.98,,,0.2053,
"

proc calibration_with {old new} {
    global calibration_text
    calibrate::read_calibration [write written.csv [string map [list $old $new] $calibration_text]]
}

# 5e-4 of 16.1268 is 0.0081 ohm
test calibrate-agree {a move inside the tolerance agrees, one past it does not, both ways} -body {
    set committed [calibrate::read_calibration [write committed.csv $calibration_text]]
    list [calibrate::differences $committed [calibration_with 16.1268 16.1188]] \
         [llength [calibrate::differences $committed [calibration_with 16.1268 16.1186]]] \
         [llength [calibrate::differences [calibration_with 16.1268 16.1186] $committed]] \
         [llength [calibrate::differences $committed [calibration_with 16.1268 16.1350]]]
} -result {{} 1 1 1}

test calibrate-agree-rows {a row in one file only differs} -body {
    set committed [calibrate::read_calibration [write committed.csv $calibration_text]]
    set fewer [calibrate::read_calibration [write fewer.csv [join [lreplace [split $calibration_text \n] 3 3] \n]]]
    list [calibrate::differences $committed $fewer] [calibrate::differences $fewer $committed]
} -result {{{S: gain tt: not written}} {{S: gain tt: not in the committed file}}}

test calibrate-agree-garbled {a garbled calibration file fails} -body {
    calibration_with 62.587 62.5#7
} -returnCodes error -match glob -result {*written.csv:4: cannot read '62.5#7'*}

# A pulse record has no refined figure; one that gains one differs
test calibrate-agree-pulse {a pulse record without a refined figure agrees with itself only} -body {
    set committed [calibrate::read_calibration [write committed.csv $calibration_text]]
    list [calibrate::differences $committed [calibration_with 5m,,0.77474 5m,,0.77474]] \
         [llength [calibrate::differences $committed [calibration_with 5m,,0.77474 5m,0.8,0.77474]]]
} -result {{} 1}

# ----------------------------------------------------------------------------
# Pulse records and the merge of sizings
# ----------------------------------------------------------------------------
set pulse_rows {{pulse_lift lift_pct max 1} {pulse_rail rail_mv min 50}}

# The extracted worst picks the amplitude, in either order of the two
proc pulse_case {first second} {
    global pulse_rows
    set schematic [dict create ss_rbcs [dict create 2m {lift_pct 0.30 rail_mv 140} 5m {lift_pct 0.77 rail_mv 110}]]
    set extracted [dict create \
        pulse_lift [dict create ss_rbcs [dict create 2m [lindex $first 0] 5m [lindex $second 0]]] \
        pulse_rail [dict create ss_rbcs [dict create 2m [lindex $first 1] 5m [lindex $second 1]]]]
    lmap record [calibrate::pulse_records S $schematic $extracted $pulse_rows] { lrange $record 1 end }
}

test calibrate-pulse-worst {the amplitude of the worst extracted figure, in both orders} -body {
    list [pulse_case {0.35 150} {0.98 120}] [pulse_case {0.99 100} {0.98 120}]
} -result {{{pulse_lift ss_rbcs % 5m {} 0.77 0.98 {} {} 0.21 {}} {pulse_rail ss_rbcs mV 5m {} 110 120 {} {} 10 {}}} {{pulse_lift ss_rbcs % 2m {} 0.3 0.99 {} {} 0.69 {}} {pulse_rail ss_rbcs mV 2m {} 140 100 {} {} -40 {}}}}

test calibrate-pulse-missing {a corner the sign-off lacks fails} -body {
    set schematic [dict create ff_rwcs [dict create 5m {lift_pct 0.3 rail_mv 200}]]
    calibrate::pulse_records S $schematic [dict create pulse_lift {ss_rbcs {5m 0.9}}] $pulse_rows
} -returnCodes error -result {calibrate: the sign-off has no pulse_lift at ff_rwcs}

test calibrate-pulse-where {a garbled place of a pulse figure fails} -body {
    calibrate::read_pulse_signoff [write pulse.csv "row,where,value,unit,netlist\npulse_lift,ss_rbcs 5m,0.9,%,layout\n"] $pulse_rows [plain ss_rbcs]
} -returnCodes error -match glob -result {*cannot read where 'ss_rbcs 5m'*}

test calibrate-pulse-read {pulse figures by row, corner and amplitude; other corners left out} -body {
    calibrate::read_pulse_signoff [write pulse.csv "row,where,value,unit,netlist\npulse_lift,ss_rbcs amp=5m,0.9,%,layout\npulse_lift,tt amp=5m,0.5,%,layout\ngain,tt,62,dBohm,layout\n"] $pulse_rows [plain ss_rbcs]
} -result {pulse_lift {ss_rbcs {5m 0.9}}}

test calibrate-merge {the records of the sizing are replaced, others kept} -body {
    calibrate::merge {{A gain tt 1} {B gain tt 2} {A noise tt 3}} {{A gain tt 9}} A
} -result {{B gain tt 2} {A gain tt 9}}

test calibrate-label {a sizing's name in the file} -body {
    calibrate::label [sizing::read [file join $root tests cases sizing_valid.sizing]]
} -match glob -result {Mn1 30/0.13/6 Mp1 30/0.13/6 *RF 1x5.2 Mcomp 400/0.5/40 *}

test calibrate-agree-missing {a missing calibration file fails} -body {
    calibrate::read_calibration [file join $folder no_calibration.csv]
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# Exit status and message of calibrate.tcl
proc calibrate_run {args} {
    global root
    set code [catch {exec tclsh [file join $root sizer calibrate.tcl] {*}$args} message options]
    set status [expr {$code == 0 ? 0 : [lindex [dict get $options -errorcode] end]}]
    list $status $message
}

# The sizing is missing as well, so a run that reads past the options stops
# at once
test calibrate-options {an option without its value, and an unknown option, exit 2 with one line} -body {
    set missing [file join $folder no.sizing]
    list [calibrate_run --sizing $missing --out] [calibrate_run --sizing $missing --bogus x]
} -result {{2 {calibrate: option --out has no value}} {2 {calibrate: unknown option --bogus}}}

cleanupTests
