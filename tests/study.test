# ============================================================================
# study.test  record of an attempt's whole sign-off
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build test study]
set cases  [file join $root tests cases attempt_record]
file delete -force $folder
file mkdir $folder

proc record {args} {
    global root
    if {[catch {exec tclsh [file join $root study attempt_record.tcl] {*}$args 2>@1} result]} {
        return -code error [string map {"\nchild process exited abnormally" ""} $result]
    }
    return $result
}

# A copy of the case with one file replaced by a text, or removed; its
# report and stability log as arguments
proc variant {name path text} {
    global cases folder
    set copy [file join $folder $name]
    file delete -force $copy
    file copy $cases $copy
    if {$text eq ""} {
        file delete [file join $copy $path]
    } else {
        set handle [open [file join $copy $path] w]
        puts -nonewline $handle $text
        close $handle
    }
    return [list [file join $copy report.json] [file join $copy stability.txt]]
}

test record-rows {every row, each fault with its own run, and both loop rows} -body {
    set text [record "case" study/attempts/x.sizing abc1234 [file join $cases report.json] [file join $cases stability.txt]]
    list [string match "<!-- Written by study/attempt_record.tcl*" [lindex [split $text \n] 0]] \
        [regexp {\| pulse_undershoot \| fail \| 16.9 % \(at most 15\) at ss_rwcs amp=5m \|} $text] \
        [regexp {\| rf_halved \| pass \| caught by spec:gain: 55.0 dBohm \(at least 56\) at ss_rbcs; its run: spec/gain: 55.0 dBohm} $text] \
        [regexp {pending/overload_cold} $text] [regexp {\| guard_ring_removed \| pass \| the command exited with 2 \|} $text] \
        [regexp {\| spec \| fail \| 1 of 2 passed \|} $text]
} -result {1 1 1 0 1 1}

test record-loop-lines {both loop lines stand in the record} -body {
    set text [record "case" study/attempts/x.sizing abc1234 [file join $cases report.json] [file join $cases stability.txt]]
    llength [regexp -all -inline -line {^- stability: loop_\S+: worst} $text]
} -result 2

test record-missing-report {a missing report fails} -body {
    record "case" x.sizing abc1234 {*}[variant missing report.json ""]
} -returnCodes error -match glob -result {attempt_record: cannot read */report.json}

test record-garbled-report {a garbled report fails} -body {
    record "case" x.sizing abc1234 {*}[variant garbled report.json "verdict FAIL, checks:"]
} -returnCodes error -match glob -result {attempt_record: */report.json is not a sign-off report*}

test record-missing-check {a report without a check fails} -body {
    record "case" x.sizing abc1234 {*}[variant nolvs report.json \
        [string map {"\"lvs\"" "\"lvx\""} [exec cat [file join $cases report.json]]]]
} -returnCodes error -match glob -result {attempt_record: */report.json has no check lvs}

test record-one-loop-line {a stability log with one loop line fails} -body {
    record "case" x.sizing abc1234 {*}[variant oneloop stability.txt "stability: loop_phase_margin: worst 45.5 deg\n"]
} -returnCodes error -result {attempt_record: the stability log has 1 lines of loop rows, not 2}

test record-missing-stability {a missing stability log fails} -body {
    record "case" x.sizing abc1234 {*}[variant nostability stability.txt ""]
} -returnCodes error -match glob -result {attempt_record: cannot read */stability.txt}

test record-usage {four arguments fail with the usage} -body {
    record "case" x.sizing abc1234 [file join $cases report.json]
} -returnCodes error -result {attempt_record: usage: tclsh study/attempt_record.tcl TITLE SIZING COMMIT REPORT STABILITY}

cleanupTests
