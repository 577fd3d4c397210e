#!/usr/bin/env tclsh
# ============================================================================
# calibrate.tcl  model error and extraction shift of each row
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer corners.tcl]
source [file join $root sizer compare.tcl]
source [file join $root sizer verify.tcl]
source [file join $root netlist sizing.tcl]
source [file join $root checks stability.tcl]

namespace eval calibrate {
    variable rows {gain bandwidth noise overload headroom supply peaking_low loop_phase_margin loop_gain_margin}
    # Pulse rows near their limits, beside the crossing rows; ring and
    # recovery sit orders of magnitude inside theirs, where the fifth digit
    # of a repeated run moves
    variable pulse_rows {pulse_dip pulse_overshoot pulse_rail pulse_lift pulse_undershoot}
    variable check_header {figure,corner,unit,simulated,refined,document,error,document_error,error_unit,tolerance,verdict}
    variable header {sizing,row,corner,unit,amplitude,refined,schematic,extracted,model_error,model_error_pct,extracted_shift,extracted_shift_pct}
    variable first_line "# Written by sizer/calibrate.tcl from the prediction check, the pulse bench on the schematic, the sign-off and the stability check of each sizing; do not edit."
}

# Name of a sizing in the file: each device as w/l/nf, or w x l for rppd
proc calibrate::label {sizing} {
    set parts {}
    foreach {name title} {mn1 Mn1 mp1 Mp1 mn2 Mn2 mp2 Mp2 rf RF mcomp Mcomp rbn Rbn mbn1 Mbn1 mbn2 Mbn2 mbp1 Mbp1 mbp2 Mbp2 rbp Rbp} {
        if {[dict exists $sizing ${name}_nf]} {
            lappend parts [format "%s %g/%g/%d" $title [dict get $sizing ${name}_w] [dict get $sizing ${name}_l] [dict get $sizing ${name}_nf]]
        } else {
            lappend parts [format "%s %gx%g" $title [dict get $sizing ${name}_w] [dict get $sizing ${name}_l]]
        }
    }
    return [join $parts " "]
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
proc calibrate::lines {path} {
    if {![file readable $path]} { error "calibrate: cannot read $path" }
    set handle [open $path r]
    set lines [split [read -nonewline $handle] "\n"]
    close $handle
    return $lines
}

# Refined and schematic figure of each row at each corner, from the table
# that the prediction check wrote
proc calibrate::read_check {path} {
    variable check_header
    set lines [lines $path]
    if {[lindex $lines 0] ne "# Written by checks/prediction.tcl; do not edit."} {
        error "calibrate: $path is not a table of checks/prediction.tcl"
    }
    if {[lindex $lines 1] ne $check_header} {
        error "calibrate: $path:2: header is not '$check_header'"
    }
    set figures [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 11} {
            error "calibrate: $path:$number: [llength $fields] fields where 11"
        }
        lassign $fields figure corner unit simulated refined
        foreach value [list $simulated $refined] {
            if {![string is double -strict $value]} {
                error "calibrate: $path:$number: cannot read '$value'"
            }
        }
        dict set figures $figure $corner [dict create unit $unit schematic $simulated refined $refined]
    }
    return $figures
}

# Extracted figure of each row at each condition, from the values file of
# a whole sign-off; an own row at its crossing ("ss_rbcs temp=-40") counts
# under the crossing's name, and sample and photocurrent lines are left out
proc calibrate::read_signoff {path conditions} {
    set figures [dict create]
    foreach record [corners::read_values $path] {
        lassign $record number row where value unit netlist
        if {[catch {compare::place $where $conditions} place]} { error "calibrate: $path:$number: $place" }
        lassign $place name others
        if {$name eq "" || [dict size $others] > 0} { continue }
        if {$netlist ne "layout"} {
            error "calibrate: $path:$number: a $netlist figure where the extracted layout was expected"
        }
        dict set figures $row $name $value
    }
    return $figures
}

# Least loop margins of each corner on the extracted cell, from the table
# of the stability check after the sign-off
proc calibrate::read_stability {path corners} {
    set figures [dict create]
    dict for {corner margins} [stability::least [stability::read_table $path] $corners] {
        dict for {row value} $margins { dict set figures $row $corner $value }
    }
    return $figures
}

# Extracted pulse figures of the sign-off as row, condition and amplitude;
# a crossing row's place names its temperature and supply beside the
# amplitude ("ss_rbcs amp=5m temp=-40")
proc calibrate::read_pulse_signoff {path rows conditions} {
    set names [lmap spec $rows { lindex $spec 0 }]
    set figures [dict create]
    foreach record [corners::read_values $path] {
        lassign $record number row where value unit netlist
        if {$row ni $names} { continue }
        if {[catch {compare::place $where $conditions} place]} { error "calibrate: $path:$number: $place" }
        lassign $place name others
        if {[dict keys $others] ne "amp"} {
            error "calibrate: $path:$number: cannot read where '$where'"
        }
        if {$name eq ""} { continue }
        if {$netlist ne "layout"} {
            error "calibrate: $path:$number: a $netlist figure where the extracted layout was expected"
        }
        dict set figures $row $name [dict get $others amp] $value
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------
# Model error is refined minus schematic, the shift extracted minus
# schematic, each in the row's unit and, outside dB rows, in percent of
# the schematic figure. The prediction check's figure is found by its name,
# the extracted figure and the record by the row.
proc calibrate::record {label row name corner check signoff} {
    if {![dict exists $check $name $corner]} {
        error "calibrate: the prediction check has no $name at $corner"
    }
    if {![dict exists $signoff $row $corner]} {
        error "calibrate: the sign-off has no $row at $corner"
    }
    set point [dict get $check $name $corner]
    set schematic [dict get $point schematic]
    set refined [dict get $point refined]
    set extracted [dict get $signoff $row $corner]
    set unit [dict get $point unit]
    set model [expr {$refined - $schematic}]
    set shift [expr {$extracted - $schematic}]
    if {$unit in {dB dBohm}} {
        set model_pct ""
        set shift_pct ""
    } else {
        if {$schematic == 0} { error "calibrate: $row at $corner is 0 on the schematic" }
        set model_pct [format %.3f [expr {100.0 * $model / $schematic}]]
        set shift_pct [format %.3f [expr {100.0 * $shift / $schematic}]]
    }
    list $label $row $corner $unit "" [format %.5g $refined] [format %.5g $schematic] \
        [format %.5g $extracted] [format %.4g $model] $model_pct [format %.4g $shift] $shift_pct
}

# Every calibrated row at every corner
proc calibrate::records {label check signoff corners} {
    variable rows
    set records {}
    foreach row $rows {
        foreach corner $corners {
            lappend records [record $label $row $row $corner $check $signoff]
        }
    }
    return $records
}

# At each crossing, the own rows that it holds outside the pulse rows and
# the loop rows, under the crossing's name. An own row takes the
# prediction check's figure of the calibrated row with its figure
# (overload for overload_cold).
proc calibrate::crossing_records {label check signoff conditions specs} {
    variable rows
    set figures [dict create]
    foreach spec $specs {
        if {[dict exists $spec figure]} { dict set figures [dict get $spec name] [dict get $spec figure] }
    }
    set records {}
    foreach condition $conditions {
        if {![dict get $condition crossing]} { continue }
        set corner [dict get $condition name]
        foreach row [dict get $condition rows] {
            if {![dict exists $figures $row]} { error "calibrate: crossing row $row has no figure" }
            set figure [dict get $figures $row]
            if {[string match pulse.* $figure]} { continue }
            set name ""
            foreach candidate $rows {
                if {[dict exists $figures $candidate] && [dict get $figures $candidate] eq $figure} { set name $candidate }
            }
            if {$name eq ""} {
                error "calibrate: crossing row $row holds $figure, which no calibrated row holds"
            }
            lappend records [record $label $row $name $corner $check $signoff]
        }
        foreach row {loop_phase_margin loop_gain_margin} {
            lappend records [record $label $row $row $corner $check $signoff]
        }
    }
    return $records
}

# Shift of each pulse row at each condition of the verification that
# judges it: at the amplitude where the extracted figure is worst,
# extracted minus the schematic figure there, in the row's unit. Without
# conditions, every condition of the schematic figures is a corner.
proc calibrate::pulse_records {label schematic extracted rows {conditions {}}} {
    set records {}
    dict for {corner by_amplitude} $schematic {
        set condition [verify::find $conditions $corner]
        foreach spec $rows {
            if {![verify::judged $condition $spec]} { continue }
            lassign $spec row figure sense limit
            if {![dict exists $extracted $row $corner]} {
                error "calibrate: the sign-off has no $row at $corner"
            }
            set worst ""
            set at ""
            dict for {amplitude value} [dict get $extracted $row $corner] {
                if {$worst eq "" || ($sense eq "max" ? $value > $worst : $value < $worst)} {
                    set worst $value
                    set at $amplitude
                }
            }
            if {![dict exists $by_amplitude $at $figure]} {
                error "calibrate: the pulse bench has no $figure at $corner, $at"
            }
            set value [dict get $by_amplitude $at $figure]
            lappend records [list $label $row $corner [expr {[string match *_mv $figure] ? "mV" : "%"}] $at "" \
                [format %.5g $value] [format %.5g $worst] "" "" [format %.4g [expr {$worst - $value}]] ""]
        }
    }
    return $records
}

# Records of the base file, with those of the sizing replaced
proc calibrate::merge {base records label} {
    set kept [lmap record $base { expr {[lindex $record 0] eq $label ? [continue] : $record} }]
    return [concat $kept $records]
}

# Records of a calibration file, as lists in the order of the header
proc calibrate::read_records {path} {
    variable header
    set lines [lines $path]
    if {![string match "# Written by sizer/calibrate.tcl*" [lindex $lines 0]]} {
        error "calibrate: $path is not a file of sizer/calibrate.tcl"
    }
    if {[lindex $lines 1] ne $header} {
        error "calibrate: $path:2: header is not '$header'"
    }
    set records {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 12} {
            error "calibrate: $path:$number: [llength $fields] fields where 12"
        }
        foreach value [lrange $fields 6 7] {
            if {![string is double -strict $value]} {
                error "calibrate: $path:$number: cannot read '$value'"
            }
        }
        lappend records $fields
    }
    return $records
}

proc calibrate::write {path records} {
    variable header
    variable first_line
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $first_line
    puts $handle $header
    foreach record $records {
        puts $handle [join $record ,]
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Agreement of two calibration files
# ----------------------------------------------------------------------------
# Figures of each sizing, row and corner in a calibration file
proc calibrate::read_calibration {path} {
    set figures [dict create]
    foreach record [read_records $path] {
        lassign $record label row corner unit amplitude refined schematic extracted
        dict set figures "$label: $row $corner" [list $refined $schematic $extracted]
    }
    return $figures
}

# Rows and corners where two files differ: a row or corner in one only, or
# a refined, schematic or extracted figure that moved by more than the
# relative tolerance. Repeated whole sign-offs differ in the fifth digit.
proc calibrate::differences {committed written {tolerance 5e-4}} {
    set found {}
    dict for {key figures} $written {
        if {![dict exists $committed $key]} {
            lappend found "$key: not in the committed file"
            continue
        }
        foreach a [dict get $committed $key] b $figures name {refined schematic extracted} {
            if {$a eq "" && $b eq ""} { continue }
            if {$a eq "" || $b eq "" || abs($a - $b) > $tolerance * max(abs($a), abs($b))} {
                lappend found "$key: $name $a committed, $b written"
            }
        }
    }
    dict for {key figures} $committed {
        if {![dict exists $written $key]} { lappend found "$key: not written" }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create \
        --sizing  [file join $root sizer tia.sizing] \
        --check   [file join $root build check prediction.csv] \
        --signoff [file join $root build signoff tia spec values.csv] \
        --limits  [file join $root signoff tia.limits.toml] \
        --config  [file join $root signoff tia.toml] \
        --base    [file join $root sizer calibration.csv] \
        --pulse   [file join $root build calibrate pulse] \
        --stability [file join $root build check stability extracted stability.csv] \
        --out     [file join $root sizer calibration.csv]]
    foreach {option value} $argv {
        if {![dict exists $options $option] && $option ne "--compare"} {
            puts stderr "calibrate: unknown option $option"
            exit 2
        }
    }
    if {[llength $argv] % 2 != 0} {
        puts stderr "calibrate: option [lindex $argv end] has no value"
        exit 2
    }
    set options [dict merge $options $argv]
    if {[dict exists $options --compare]} {
        if {[catch {
            set found [calibrate::differences \
                [calibrate::read_calibration [dict get $options --compare]] \
                [calibrate::read_calibration [dict get $options --out]]]
        } message]} {
            puts stderr $message
            exit 1
        }
        foreach line $found { puts "calibrate: $line" }
        if {[llength $found] > 0} {
            puts "calibrate: [dict get $options --compare] is stale; make calibrate renews it"
            exit 1
        }
        puts "calibrate: [dict get $options --out] agrees with [dict get $options --compare]"
        exit 0
    }
    if {[catch {
        set limits [corners::read_limits [dict get $options --limits]]
        set specs [corners::read_specs [dict get $options --config]]
        set conditions [corners::conditions $limits $specs]
        set names [lmap condition $conditions { dict get $condition name }]
        set corners [lmap condition $conditions { expr {[dict get $condition crossing] ? [continue] : [dict get $condition name]} }]
        set sizing_path [dict get $options --sizing]
        set label [calibrate::label [sizing::read $sizing_path]]
        set base [expr {[dict get $options --base] eq "none" ? {} : [calibrate::read_records [dict get $options --base]]}]
        set check [calibrate::read_check [dict get $options --check]]
        set signoff [calibrate::read_signoff [dict get $options --signoff] $conditions]
        set signoff [dict merge $signoff [calibrate::read_stability [dict get $options --stability] $names]]
        set records [calibrate::records $label $check $signoff $corners]
        lappend records {*}[calibrate::crossing_records $label $check $signoff $conditions $specs]

        # pulse bench on the schematic, against the extracted figures
        set rows [lmap row [verify::rows [dict get $options --config]] {
            expr {[lindex $row 0] in $calibrate::pulse_rows || [lindex $row 4] ? $row : [continue]}}]
        set pulse_conditions [verify::conditions $limits $specs]
        set schematic [verify::run $root $sizing_path [dict get $options --pulse] $pulse_conditions]
        set extracted [calibrate::read_pulse_signoff [dict get $options --signoff] $rows $pulse_conditions]
        lappend records {*}[calibrate::pulse_records $label $schematic $extracted $rows $pulse_conditions]
        set all [calibrate::merge $base $records $label]
    } message]} {
        puts stderr $message
        exit 1
    }
    calibrate::write [dict get $options --out] $all
    puts "calibrate: [llength $records] rows and corners of $label; [llength $all] in [dict get $options --out]"
}
