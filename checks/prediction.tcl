#!/usr/bin/env tclsh
# ============================================================================
# prediction.tcl  sizer predictions against schematic simulation
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {corners compare} {
    source [file join $root sizer $file.tcl]
}
source [file join $root checks stability.tcl]

namespace eval prediction {
    # Figures held to a tolerance: name, predicted figure, simulated figure
    # (a row of the values file or a printed bench figure), unit, how the
    # error is taken and the tolerance
    variable compared {
        gain        ac.zt_dbohm        gain                dBohm  dB  1
        bandwidth   ac.bw_mhz          bandwidth           MHz    %   30
        cin         cin.cin_pf         cin.cin_pf          pF     %   20
        cin_fixture cin.cin_fixture_pf cin.cin_fixture_pf  pF     %   1
        cin_cell    cin.cell_pf        cin.cell_pf         pF     %   20
    }

    # Figures reported for the calibration only, named by their rows
    variable reported {
        noise       noise.in_rms_na    noise               nA     %
        overload    dc.slope_min_ohm   overload            ohm    %
        headroom    dc.headroom_mv     headroom            mV     %
        supply      op.idd_ma          supply              mA     %
        peaking_low ac.peak_db         peaking_low         dB     dB
        loop_phase_margin stability.pm_deg loop_phase_margin deg deg
        loop_gain_margin  stability.gm_db  loop_gain_margin  dB  dB
    }

    # Reported figures that a corner can lack
    variable optional {loop_phase_margin loop_gain_margin}

    variable benches {ac cin op noise dc}
    variable header {figure,corner,unit,simulated,refined,document,error,document_error,error_unit,tolerance,verdict}
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# Rows of a values file left by `signoff sim --schematic` at one
# condition; lines at a photocurrent ("tt iph=10u") or at another condition
# of the same corner ("ss_rbcs temp=-40", an own row's crossing) are left
# out. Without conditions, the condition is a corner at 27 C and 1.2 V.
proc prediction::read_values {path corner {conditions {}}} {
    if {[llength $conditions] == 0} { set conditions [compare::at_corner $corner] }
    set base ""
    foreach condition $conditions {
        if {[dict get $condition name] eq $corner} { set base [dict get $condition corner] }
    }
    if {$base eq ""} { error "prediction: $corner is none of the conditions" }
    set values [dict create]
    foreach record [corners::read_values $path] {
        lassign $record number row where value unit netlist
        if {$netlist ne "schematic"} {
            error "prediction: $path:$number: a $netlist figure where the schematic was asked for"
        }
        if {[catch {compare::place $where $conditions} place]} { error "prediction: $path:$number: $place" }
        lassign $place name others named
        if {$named ne $base} {
            error "prediction: $path:$number: a run at $where where $corner was asked for"
        }
        if {$name eq $corner && [dict size $others] == 0} { dict set values $row $value }
    }
    return $values
}

# Simulated figures of one condition: the rows of its values file, and the
# printed cin figures, which belong to no row and so are not in that file
proc prediction::simulated {values_path printed_path corner {conditions {}}} {
    set values [read_values $values_path $corner $conditions]
    set printed [compare::read_sim $printed_path $corner $conditions]
    foreach figure {cin.cin_pf cin.cin_fixture_pf} {
        if {![dict exists $printed $figure]} {
            error "prediction: $printed_path has no $figure at $corner"
        }
        dict set values $figure [dict get $printed $figure]
    }
    dict set values cin.cell_pf [expr {[dict get $values cin.cin_pf] - [dict get $values cin.cin_fixture_pf]}]
    return $values
}

# Predicted forms of every figure at every corner, with the cell part of
# Cin as whole minus fixture in each form
proc prediction::predicted {path} {
    set predictions [compare::read_predictions $path]
    if {![dict exists $predictions cin.cin_pf] || ![dict exists $predictions cin.cin_fixture_pf]} {
        error "prediction: $path has no cin figures"
    }
    dict for {corner whole} [dict get $predictions cin.cin_pf] {
        if {![dict exists $predictions cin.cin_fixture_pf $corner]} {
            error "prediction: $path has no cin_fixture figure at $corner"
        }
        set fixture [dict get $predictions cin.cin_fixture_pf $corner]
        set cell [dict create]
        foreach form {document two_pole refined} {
            set a [dict get $whole $form]
            set b [dict get $fixture $form]
            dict set cell $form [expr {$a eq "" || $b eq "" ? "" : $a - $b}]
        }
        dict set predictions cin.cell_pf $corner $cell
    }
    return $predictions
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
# Error of a prediction relative to the simulated value: a difference in
# dB or degrees, or a percentage of the simulated value
proc prediction::error_of {kind predicted simulated} {
    if {$predicted eq ""} { return "" }
    if {$kind in {dB deg}} { return [expr {$predicted - $simulated}] }
    if {$simulated == 0} { error "prediction: a simulated value of 0 has no relative error" }
    return [expr {100.0 * ($predicted / $simulated - 1.0)}]
}

# Verdict of one error: within, or a miss with the sign of the prediction
proc prediction::judge {error tolerance} {
    if {abs($error) <= $tolerance} { return within }
    return [expr {$error > 0 ? "miss:high" : "miss:low"}]
}

# A loop margin that the check or the model finds at no point of a corner
# is reported as missing, never as a figure
proc prediction::record {name corner unit kind tolerance predictions simulated predicted_figure simulated_figure} {
    variable optional
    set missing [expr {$tolerance eq "" && $name in $optional}]
    if {![dict exists $simulated $corner $simulated_figure]} {
        if {!$missing} { error "prediction: no simulated $name at $corner" }
        dict set simulated $corner $simulated_figure ""
    }
    if {![dict exists $predictions $predicted_figure $corner]} {
        if {!$missing} { error "prediction: no predicted $name at $corner" }
        dict set predictions $predicted_figure $corner [dict create document "" two_pole "" refined ""]
    }
    set sim [dict get $simulated $corner $simulated_figure]
    set forms [dict get $predictions $predicted_figure $corner]
    set refined [dict get $forms refined]
    set document [dict get $forms document]
    if {$sim eq ""} {
        return [dict create figure $name corner $corner unit $unit simulated "" refined $refined \
            document $document error "" document_error "" error_unit $kind tolerance "" verdict reported]
    }
    set error [error_of $kind $refined $sim]
    set verdict [expr {$tolerance eq "" ? "reported" : [judge $error $tolerance]}]
    return [dict create figure $name corner $corner unit $unit simulated $sim refined $refined \
        document $document error $error document_error [error_of $kind $document $sim] \
        error_unit $kind tolerance $tolerance verdict $verdict]
}

# Every compared and reported figure at every corner
proc prediction::compare {predictions simulated corners} {
    variable compared
    variable reported
    set records {}
    foreach corner $corners {
        foreach {name predicted_figure simulated_figure unit kind tolerance} $compared {
            lappend records [record $name $corner $unit $kind $tolerance $predictions $simulated \
                $predicted_figure $simulated_figure]
        }
        foreach {name predicted_figure simulated_figure unit kind} $reported {
            lappend records [record $name $corner $unit $kind "" $predictions $simulated \
                $predicted_figure $simulated_figure]
        }
    }
    return $records
}

proc prediction::key {record} {
    set sign [lindex [split [dict get $record verdict] :] 1]
    return "prediction:[dict get $record figure]:[dict get $record corner]:$sign"
}

# Keys of the pending rows that list a prediction miss
proc prediction::listed {path} {
    lmap key [corners::pending_keys $path] { expr {[string match prediction:* $key] ? $key : [continue]} }
}

# Misses, listed misses and pending rows under which nothing misses
proc prediction::verdict {records listed} {
    set misses {}
    foreach record $records {
        if {[string match miss:* [dict get $record verdict]]} { lappend misses [key $record] }
    }
    set unlisted {}
    foreach key $misses {
        if {$key ni $listed} { lappend unlisted $key }
    }
    set stale {}
    foreach key $listed {
        if {$key ni $misses} { lappend stale $key }
    }
    return [dict create misses $misses unlisted $unlisted stale $stale]
}

# Points of the loop where the model and the schematic disagree on whether
# a margin exists: a crossing of 0 dB or of -180 degrees that one of them
# finds and the other does not. These are reported as misses and gate
# nothing, because the model's phase is known to lag the schematic's.
proc prediction::crossings {predictions records} {
    set lines {}
    foreach record $records {
        if {[dict get $record iph] ni $stability::currents} { continue }
        set where "[dict get $record corner] iph=[dict get $record iph]"
        foreach {row key figure unit other text} {
            loop_phase_margin pm stability.pm_deg deg stability.held_db     "held gates rise"
            loop_gain_margin  gm stability.gm_db  dB  stability.gm_bound_db "bound"
        } {
            set simulated [dict get $record $key]
            set predicted [expr {[dict exists $predictions $figure $where] ?
                [dict get $predictions $figure $where refined] : ""}]
            if {($simulated eq "") == ($predicted eq "")} { continue }
            set model [expr {$predicted eq "" ? "no crossing" : [format "%.1f %s" $predicted $unit]}]
            if {[dict exists $predictions $other $where]} {
                append model [format " (%s %.1f dB)" $text [dict get $predictions $other $where refined]]
            }
            set schematic [expr {$simulated eq "" ? "no crossing" : [format "%.1f %s" $simulated $unit]}]
            lappend lines "crossing miss: $row at [dict get $record corner] [dict get $record iph],\
                predicted $model, schematic $schematic"
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
proc prediction::text {value {format %.5g}} {
    if {$value eq ""} { return "" }
    return [format $format $value]
}

proc prediction::figure {value} {
    if {$value eq ""} { return "none" }
    return [text $value %.4g]
}

proc prediction::write {path records} {
    variable header
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# Written by checks/prediction.tcl; do not edit."
    puts $handle $header
    foreach record $records {
        set fields {}
        foreach column [split $header ,] {
            set value [dict get $record $column]
            if {$column in {simulated refined document}} { set value [text $value %.7g] }
            if {$column in {error document_error}} { set value [text $value %.4f] }
            lappend fields $value
        }
        puts $handle [join $fields ,]
    }
    close $handle
}

proc prediction::show {record field} {
    set value [dict get $record $field]
    if {$value eq ""} { return "-" }
    if {[dict get $record error_unit] eq "dB"} { return [format "%+.2f dB" $value] }
    if {[dict get $record error_unit] eq "deg"} { return [format "%+.1f deg" $value] }
    return [format "%+.1f %%" $value]
}

proc prediction::table {records corner} {
    set lines [list \
        "| figure | unit | simulated | refined | error | tolerance | document | error | verdict |" \
        "|--------|------|-----------|---------|-------|-----------|----------|-------|---------|"]
    foreach record $records {
        if {[dict get $record corner] ne $corner} { continue }
        set tolerance [dict get $record tolerance]
        set tolerance [expr {$tolerance eq "" ? "-" : "$tolerance [dict get $record error_unit]"}]
        set document [dict get $record document]
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
            [dict get $record figure] [dict get $record unit] \
            [figure [dict get $record simulated]] [figure [dict get $record refined]] \
            [show $record error] $tolerance [expr {$document eq "" ? "-" : [text $document %.4g]}] \
            [show $record document_error] [dict get $record verdict]]
    }
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Printed lines other than figures, met or missed rows and the closing line
proc prediction::complaints {printed} {
    set pair {[a-z0-9_]+=[-+0-9.eE]+}
    set figure "^\[a-z0-9_\]+ \[a-z0-9_\]+( \[a-z0-9_\]+=\[^\\s:\]+)*: ${pair}(, ${pair})*\$"
    set complaints {}
    foreach line [split $printed "\n"] {
        if {$line eq "" || [regexp $figure $line]
                || [regexp {^row [a-z0-9_]+, (met|missed) on the schematic: } $line]
                || [string match "Not a sign-off. *" $line]} {
            continue
        }
        lappend complaints $line
    }
    return $complaints
}

# A run is measured when it exits 0, or exits 1 with missed rows as its
# only complaints; anything else gives the reason
proc prediction::unmeasured {printed status} {
    set complaints [complaints $printed]
    if {[llength $complaints] > 0} { return [lindex $complaints 0] }
    if {$status == 0} { return "" }
    if {$status == 1 && [regexp -line {^row [a-z0-9_]+, missed on the schematic: } $printed]} { return "" }
    return "exit status $status"
}

# Command of `signoff sim` at one condition: a crossing sets its
# temperature and supply, each with --at of its own, because one --at with
# both keys is read as a sweep of the first
proc prediction::command {condition out} {
    variable benches
    set command [list signoff sim signoff/tia.toml {*}$benches --schematic --samples 0 \
        --corner [dict get $condition corner]]
    if {[dict get $condition crossing]} {
        lappend command --at temp=[dict get $condition temp] --at vdd=[dict get $condition vdd]
    }
    lappend command --out $out
}

# One `signoff sim` a condition, each in its own folder, all at once; its
# printed lines are kept beside the folder, which the command empties
proc prediction::simulate {root folder conditions} {
    set pipes [dict create]
    foreach condition $conditions {
        set corner [dict get $condition name]
        file mkdir $folder
        set command [command $condition [file join $folder $corner]]
        dict set pipes $corner [open |[list {*}$command 2>@1] r]
    }
    set failed {}
    dict for {corner pipe} $pipes {
        set printed [read $pipe]
        set handle [open [file join $folder $corner.txt] w]
        puts -nonewline $handle $printed
        close $handle
        set status 0
        if {[catch {close $pipe} message options]} {
            lassign [dict get $options -errorcode] kind - code
            set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        }
        set reason [unmeasured $printed $status]
        if {$reason ne ""} { lappend failed "$corner ($reason)" }
    }
    if {[llength $failed] > 0} {
        error "prediction: signoff sim failed at [join $failed {, }]"
    }
}

proc prediction::evaluate {root sizing folder} {
    set command [list tclsh [file join $root sizer size.tcl] --evaluate $sizing --out $folder]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "prediction: the sizer failed on $sizing: [lindex [split $message \n] end]"
    }
    return [file join $folder predictions.csv]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: prediction.tcl SIZING"
        exit 2
    }
    cd $root
    set sizing [lindex $argv 0]
    set folder [file join build check]
    set output [file join $folder prediction.csv]
    file delete -force $output
    if {[catch {
        set conditions [corners::conditions [corners::read_limits signoff/tia.limits.toml] \
            [corners::read_specs signoff/tia.toml]]
        set corners [lmap condition $conditions { dict get $condition name }]
        set listed [prediction::listed signoff/pending]
        set predictions [prediction::predicted [prediction::evaluate $root $sizing [file join $folder size]]]
        prediction::simulate $root [file join $folder sim] $conditions
        set simulated [dict create]
        foreach corner $corners {
            dict set simulated $corner [prediction::simulated [file join $folder sim $corner spec values.csv] \
                [file join $folder sim $corner.txt] $corner $conditions]
        }
        lassign [stability::check $root [file join $root build netlist tia.spice] $conditions \
            [file join $root $folder stability schematic] [llength $corners]] - loop_records
        stability::write [file join $folder stability schematic stability.csv] $loop_records
        dict for {corner margins} [stability::least $loop_records $corners 0] {
            dict set simulated $corner [dict merge [dict get $simulated $corner] $margins]
        }
        set records [prediction::compare $predictions $simulated $corners]
        set result [prediction::verdict $records $listed]
    } message]} {
        puts "prediction: FAIL, $message"
        exit 1
    }
    prediction::write $output $records
    puts "loop margins of the schematic, checks/stability.tcl\n"
    puts "[join [stability::table $loop_records] \n]\n"
    foreach line [prediction::crossings $predictions $loop_records] { puts $line }
    foreach corner $corners {
        puts "$corner\n\n[prediction::table $records $corner]\n"
    }
    set misses [dict get $result misses]
    set unlisted [dict get $result unlisted]
    set stale [dict get $result stale]
    foreach key $misses {
        puts "miss: $key[expr {$key in $unlisted ? ", not in signoff/pending" : ", listed"}]"
    }
    foreach key $stale {
        puts "listed in signoff/pending but not missed: $key"
    }
    set count [llength [lsearch -all -not -exact [lmap r $records {dict get $r verdict}] reported]]
    if {[llength $unlisted] > 0 || [llength $stale] > 0} {
        puts "prediction: FAIL, [llength $unlisted] unlisted misses and [llength $stale] stale rows of $count figures, $output"
        exit 1
    }
    puts "prediction: PASS, $count figures at [llength $corners] corners and crossings, [llength $misses] listed misses, $output"
}
