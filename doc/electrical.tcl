#!/usr/bin/env tclsh
# ============================================================================
# electrical.tcl  electrical table of the datasheet from the sign-off
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer corners.tcl]

namespace eval electrical {
    variable start_mark "<!-- Written by doc/electrical.tcl from the sign-off's spec/values.csv; do not edit up to the end mark. -->"
    variable end_mark   "<!-- End of the part written by doc/electrical.tcl. -->"
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
# Least, typical (tt, or its worst where a row has several points there)
# and greatest figure of each row. A binding row whose figure lies
# outside its limit fails, unless the pending list holds it.
proc electrical::table {rows records pending} {
    set values [dict create]
    foreach record $records {
        lassign $record number row where value unit netlist
        if {$netlist ne "layout"} {
            error "electrical: line $number: a $netlist figure where the extracted layout was expected"
        }
        dict lappend values $row [list $where $value]
    }
    set lines [list "| row | conditions | min | typ | max | limit | unit | verdict |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $values $name]} { error "electrical: the values file has no $name" }
        set sense [expr {[dict exists $row min] ? "min" : "max"}]
        set limit [dict get $row $sense]
        set figures [lmap pair [dict get $values $name] { lindex $pair 1 }]
        set least [tcl::mathfunc::min {*}$figures]
        set most [tcl::mathfunc::max {*}$figures]
        set typical {}
        foreach pair [dict get $values $name] {
            if {[regexp {^tt(\s|,|$)} [lindex $pair 0]]} { lappend typical [lindex $pair 1] }
        }
        set typ [expr {[llength $typical] == 0 ? "" : ($sense eq "min" ?
            [tcl::mathfunc::min {*}$typical] : [tcl::mathfunc::max {*}$typical])}]
        set worst [expr {$sense eq "min" ? $least : $most}]
        set met [expr {$sense eq "min" ? $worst >= $limit : $worst <= $limit}]
        set listed [expr {"tia:spec:$name" in $pending || "stretch:$name" in $pending}]
        if {$met} {
            set verdict met
        } elseif {[dict get $row stretch] eq "true"} {
            set verdict "missed (stretch row)"
        } elseif {$listed} {
            set verdict "missed (pending)"
        } else {
            error "electrical: $name reads [number $worst] against $sense $limit, outside its row"
        }
        if {[dict get $row samples] > 0} {
            set conditions "tt, [dict get $row samples] seeds"
        } elseif {[dict exists $row corners]} {
            set conditions [join [regexp -all -inline {[a-z_]+} [dict get $row corners]] ", "]
        } elseif {[string match tia.* [dict get $row figure]]} {
            set conditions "layout"
        } else {
            set conditions "five corners"
        }
        if {[dict exists $row at]} {
            append conditions ", " [string map {\" {} \{ {} \} {} " = " "="} [dict get $row at]]
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s %s | %s | %s |" $name $conditions \
            [number $least] [number $typ] [number $most] $sense $limit [dict get $row unit] $verdict]
    }
    return $lines
}

proc electrical::number {value} {
    if {$value eq ""} { return "" }
    return [format %.4g $value]
}

# The datasheet with the part between the two marks written anew
proc electrical::fill {text lines} {
    variable start_mark
    variable end_mark
    set start [string first $start_mark $text]
    set end [string first $end_mark $text]
    if {$start < 0 || $end < $start} { error "electrical: the datasheet has no marks for the table" }
    set head [string range $text 0 [expr {$start + [string length $start_mark] - 1}]]
    set tail [string range $text $end end]
    return "$head\n[join $lines \n]\n$tail"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: electrical.tcl VALUES CONFIG PENDING DATASHEET"
        exit 2
    }
    lassign $argv values_path config_path pending_path datasheet_path
    if {[catch {
        set lines [electrical::table [corners::read_specs $config_path] [corners::read_values $values_path] \
            [corners::pending_keys $pending_path]]
        set handle [open $datasheet_path r]
        set text [read $handle]
        close $handle
        set text [electrical::fill $text $lines]
    } message]} {
        puts stderr $message
        exit 1
    }
    set handle [open $datasheet_path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $datasheet_path.tmp $datasheet_path
    puts "electrical: [expr {[llength $lines] - 2}] rows, $datasheet_path"
}
