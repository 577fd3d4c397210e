#!/usr/bin/env tclsh
# ============================================================================
# attempt_record.tcl  record of one attempt's whole sign-off, outside CI
# ============================================================================

package require json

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

if {[llength $argv] != 5} { fail "usage: tclsh study/attempt_record.tcl TITLE SIZING COMMIT REPORT STABILITY" }
lassign $argv title sizing commit report_path stability_path
set report [read_report $report_path]
set stability [read_text $stability_path]
set loops [regexp -all -inline -line {^stability: loop_\S+: .*$} $stability]
if {[llength $loops] != 2} { fail "the stability log has [llength $loops] lines of loop rows, not 2" }

set lines {}
lappend lines "<!-- Written by study/attempt_record.tcl from the sign-off report and the stability check of this attempt; do not edit. -->"
lappend lines "# Attempt record: $title" ""
lappend lines "- Sizing: `$sizing`."
lappend lines "- Run outside CI: `signoff run signoff/tia.toml`, then `make check-stability`, in a copy of commit $commit whose `sizer/tia.sizing` and `build/size/tia.sizing` were this sizing, after `make netlist layout`."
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
