#!/usr/bin/env tclsh
# ============================================================================
# calibrate.tcl  model error and extraction shift of each row
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer corners.tcl]

namespace eval calibrate {
    variable rows {gain bandwidth noise overload headroom supply peaking_low}
    variable check_header {figure,corner,unit,simulated,refined,document,error,document_error,error_unit,tolerance,verdict}
    variable header {row,corner,unit,refined,schematic,extracted,model_error,model_error_pct,extracted_shift,extracted_shift_pct}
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

# Extracted figure of each row at each corner, from the values file of a
# whole sign-off; sample and photocurrent lines are left out
proc calibrate::read_signoff {path corners} {
    set figures [dict create]
    foreach record [corners::read_values $path] {
        lassign $record number row where value unit netlist
        if {$where ni $corners} { continue }
        if {$netlist ne "layout"} {
            error "calibrate: $path:$number: a $netlist figure where the extracted layout was expected"
        }
        dict set figures $row $where $value
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------
# Model error is refined minus schematic, the shift extracted minus
# schematic, each in the row's unit and, outside dB rows, in percent of
# the schematic figure
proc calibrate::records {check signoff corners} {
    variable rows
    set records {}
    foreach row $rows {
        foreach corner $corners {
            if {![dict exists $check $row $corner]} {
                error "calibrate: the prediction check has no $row at $corner"
            }
            if {![dict exists $signoff $row $corner]} {
                error "calibrate: the sign-off has no $row at $corner"
            }
            set point [dict get $check $row $corner]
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
            lappend records [list $row $corner $unit [format %.5g $refined] [format %.5g $schematic] \
                [format %.5g $extracted] [format %.4g $model] $model_pct [format %.4g $shift] $shift_pct]
        }
    }
    return $records
}

proc calibrate::write {path records} {
    variable header
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# Written by sizer/calibrate.tcl from the prediction check and the last sign-off; do not edit."
    puts $handle $header
    foreach record $records {
        puts $handle [join $record ,]
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Agreement of two calibration files
# ----------------------------------------------------------------------------
# Figures of each row and corner in a calibration file
proc calibrate::read_calibration {path} {
    variable header
    set lines [lines $path]
    if {![string match "# Written by sizer/calibrate.tcl*" [lindex $lines 0]]} {
        error "calibrate: $path is not a file of sizer/calibrate.tcl"
    }
    if {[lindex $lines 1] ne $header} {
        error "calibrate: $path:2: header is not '$header'"
    }
    set figures [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 10} {
            error "calibrate: $path:$number: [llength $fields] fields where 10"
        }
        lassign $fields row corner unit refined schematic extracted
        foreach value [list $refined $schematic $extracted] {
            if {![string is double -strict $value]} {
                error "calibrate: $path:$number: cannot read '$value'"
            }
        }
        dict set figures "$row $corner" [list $refined $schematic $extracted]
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
            if {abs($a - $b) > $tolerance * max(abs($a), abs($b))} {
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
        --check   [file join $root build check prediction.csv] \
        --signoff [file join $root build signoff tia spec values.csv] \
        --limits  [file join $root signoff tia.limits.toml] \
        --out     [file join $root sizer calibration.csv]]
    if {[llength $argv] % 2 != 0} {
        puts stderr "usage: calibrate.tcl ?--check CSV? ?--signoff CSV? ?--limits TOML? ?--out CSV? ?--compare CSV?"
        exit 2
    }
    foreach {option value} $argv {
        if {![dict exists $options $option] && $option ne "--compare"} {
            puts stderr "calibrate: unknown option $option"
            exit 2
        }
        dict set options $option $value
    }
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
        set corners [lmap corner [dict get [corners::read_limits [dict get $options --limits]] corners] {
            dict get $corner name
        }]
        set check [calibrate::read_check [dict get $options --check]]
        set signoff [calibrate::read_signoff [dict get $options --signoff] $corners]
        set records [calibrate::records $check $signoff $corners]
    } message]} {
        puts stderr $message
        exit 1
    }
    calibrate::write [dict get $options --out] $records
    puts "calibrate: [llength $records] rows and corners, [dict get $options --out]"
}
