#!/usr/bin/env tclsh
# ============================================================================
# attempt_record.tcl  record of one attempt's whole sign-off, outside CI
# ============================================================================

package require json
package require csv

proc fail {message} {
    puts stderr "attempt_record: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc read_report {path} {
    if {[catch {json::json2dict [read_text $path]} report]} { fail "$path is not a sign-off report: $report" }
    foreach key {verdict checks} {
        if {![dict exists $report $key]} { fail "$path has no $key" }
    }
    foreach check {lock drc lvs pex lef spec rebuilt faults} {
        if {![dict exists $report checks $check items]} { fail "$path has no check $check" }
    }
    return $report
}

# Items of a fault's own run, as "check/item: text": every row of its
# spec check and every failing item of another check, without its pending
# items
proc read_report_part {path} {
    if {[catch {json::json2dict [read_text $path]} report]} { fail "$path is not a sign-off report: $report" }
    if {![dict exists $report checks]} { fail "$path has no checks" }
    set parts {}
    dict for {name check} [dict get $report checks] {
        if {![dict exists $check items]} { fail "$path: check $name has no items" }
        foreach item [dict get $check items] {
            if {[string match pending/* [dict get $item name]]} { continue }
            if {$name eq "spec" || [dict get $item status] eq "fail"} {
                lappend parts "$name/[dict get $item name]: [dict get $item text]"
            }
        }
    }
    if {[llength $parts] == 0} { fail "$path has no row and no failing item" }
    return $parts
}

proc cell {text} { string map {| /} $text }

# Values of the named rows from the sign-off's values file, as a table for
# each row: a column for each corner and a line for each condition, in the
# order of the file
proc read_values {path rows} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$path has no header of a values file" }
    set found [dict create]
    set corners_of [dict create]
    foreach line [lrange $lines 1 end] {
        if {[catch {csv::split $line} fields]} { fail "$path: unreadable line '$line'" }
        if {[llength $fields] != 5} { fail "$path: unreadable line '$line'" }
        lassign $fields row where value unit
        if {$row ni $rows} { continue }
        if {![string is double -strict $value]} { fail "$path: $row at $where has no number: '$value'" }
        # the corner is the first word, without the comma before a
        # statistic ("tt, sigma of 30 samples")
        set corner [string trimright [lindex $where 0] ,]
        set condition [join [lrange $where 1 end] " "]
        if {$condition eq ""} { set condition "-" }
        dict set found $row unit $unit
        dict set found $row value $condition $corner $value
        if {![dict exists $corners_of $row] || $corner ni [dict get $corners_of $row]} {
            dict lappend corners_of $row $corner
        }
    }
    set tables {}
    foreach row $rows {
        if {![dict exists $found $row]} { fail "$path has no value of $row" }
        set corners [dict get $corners_of $row]
        lappend tables "" "### $row ([dict get $found $row unit])" ""
        lappend tables "| condition | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"
        dict for {condition values} [dict get $found $row value] {
            set cells [lmap corner $corners {
                expr {[dict exists $values $corner] ? [dict get $values $corner] : "-"}
            }]
            lappend tables "| $condition | [join $cells { | }] |"
        }
    }
    return $tables
}

if {[llength $argv] ni {5 6}} { fail "usage: tclsh study/attempt_record.tcl TITLE SIZING COMMIT REPORT STABILITY ?ROWS?" }
lassign $argv title sizing commit report_path stability_path rows
set report [read_report $report_path]
# the rows given by name, comma-separated, are tabulated at every corner
# and condition from the values file beside the report
set tables {}
if {[llength $argv] == 6} {
    set rows [split $rows ,]
    if {[llength $rows] == 0 || "" in $rows} { fail "the list of rows '[lindex $argv 5]' names no row" }
    set tables [read_values [file join [file dirname $report_path] spec values.csv] $rows]
}
set stability [read_text $stability_path]
set loops [regexp -all -inline -line {^stability: loop_\S+: .*$} $stability]
if {[llength $loops] != 2} { fail "the stability log has [llength $loops] lines of loop rows, not 2" }

set lines {}
lappend lines "<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->"
lappend lines "# Attempt record: $title" ""
lappend lines "- Sizing: `$sizing`."
# the rebuilt check passes only where build/size/tia.sizing and
# lef/tia.lef were set to this attempt's
set rebuilt [dict get $report checks rebuilt status]
if {$rebuilt eq "pass"} {
    lappend lines "- Run outside CI: `signoff run signoff/tia.toml`, then `make check-stability`, in a copy of commit $commit whose `sizer/tia.sizing` and `build/size/tia.sizing` were this sizing, after `make netlist layout`."
} else {
    lappend lines "- Run outside CI: `signoff run signoff/tia.toml`, then `make check-stability`, in a copy of commit $commit whose `sizer/tia.sizing` was this sizing, after `make netlist layout`; the sizer's own output and `lef/tia.lef` were left as committed, so the rebuilt check is $rebuilt."
}
lappend lines "- Verdict: [dict get $report verdict]." ""
lappend lines "| check | status | items |" "|---|---|---|"
dict for {name check} [dict get $report checks] {
    set items [dict get $check items]
    set passed [llength [lmap item $items { expr {[dict get $item status] eq "pass" ? 1 : [continue]} }]]
    lappend lines "| $name | [dict get $check status] | $passed of [llength $items] passed |"
}
lappend lines "" "## Rows" "" "| row | status | worst figure |" "|---|---|---|"
foreach item [dict get $report checks spec items] {
    lappend lines "| [dict get $item name] | [dict get $item status] | [cell [dict get $item text]] |"
}
if {[llength $tables] > 0} {
    lappend lines "" "## Values at every corner and condition"
    lappend lines {*}$tables
}
lappend lines "" "## Faults" "" "| fault | status | result |" "|---|---|---|"
foreach item [dict get $report checks faults items] {
    set name [dict get $item name]
    set text [dict get $item text]
    # a fault that patches a row names its own run's figure of that row
    set run [file join [file dirname $report_path] faults $name run report.json]
    if {[file exists $run]} {
        set fault [read_report_part $run]
        append text "; its run: [join [lmap part $fault { cell $part }] {; }]"
    }
    lappend lines "| $name | [dict get $item status] | [cell $text] |"
}
lappend lines "" "## Loop rows" ""
foreach line $loops { lappend lines "- $line" }
puts [join $lines \n]
