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
} -returnCodes error -result {attempt_record: usage: tclsh study/attempt_record.tcl TITLE SIZING COMMIT REPORT STABILITY ?ROWS?}

test record-run-line {the run line says whether the sizer's output was set to the attempt's, by the rebuilt check} -body {
    set same [record "case" x.sizing abc1234 [file join $cases report.json] [file join $cases stability.txt]]
    set report [string map {"\"name\": \"sizing\", \"status\": \"pass\"" "\"name\": \"sizing\", \"status\": \"fail\""} \
        [exec cat [file join $cases report.json]]]
    set report [regsub {("rebuilt": \{"status": )"pass"} $report {\1"fail"}]
    set left [record "case" x.sizing abc1234 {*}[variant rebuilt report.json $report]]
    list [regexp {were this sizing, after `make netlist layout`\.} $same] \
        [regexp {was this sizing, after `make netlist layout`; the sizer's own output and `lef/tia.lef` were left as committed, so the rebuilt check is fail\.} $left]
} -result {1 1}

# Rows tabulated from the values file beside the report
test record-values {a named row's values at every corner and condition, in the file's order} -body {
    set text [record "case" x.sizing abc1234 [file join $cases report.json] [file join $cases stability.txt] peaking_sweep,peaking_high,output_spread]
    list [regexp {### peaking_sweep \(dB\)\n\n\| condition \| tt \| ss_rbcs \|\n\|---\|---\|---\|\n\| iph=10u \| 0.8537 \| 1.28697 \|\n\| iph=5m \| 0.63776 \| 1.09777 \|} $text] \
        [regexp {\| - \| 0.63776 \| 1.09777 \|} $text] \
        [regexp {### output_spread \(V\)\n\n\| condition \| tt \|\n\|---\|---\|\n\| sigma of 30 samples \| 0.0006178698073628281 \|} $text] \
        [regexp {pulse_lift \(} $text] \
        [expr {[string first "### peaking_sweep" $text] < [string first "### peaking_high" $text]}]
} -result {1 1 1 0 1}

test record-values-corner-missing {a corner with no value at a condition is shown as a dash} -body {
    set file [exec cat [file join $cases spec values.csv]]
    set file [string map {"peaking_sweep,ss_rbcs iph=10u,1.28697,dB,layout\n" ""} $file]
    set text [record "case" x.sizing abc1234 {*}[variant gap spec/values.csv $file\n] peaking_sweep]
    regexp {\| iph=10u \| 0.8537 \| - \|} $text
} -result 1

test record-values-missing {a missing values file fails} -body {
    record "case" x.sizing abc1234 {*}[variant novalues spec/values.csv ""] peaking_high
} -returnCodes error -match glob -result {attempt_record: cannot read */spec/values.csv}

test record-values-no-row {a named row with no value fails} -body {
    record "case" x.sizing abc1234 [file join $cases report.json] [file join $cases stability.txt] peaking_high,overload_10ma
} -returnCodes error -match glob -result {attempt_record: */values.csv has no value of overload_10ma}

test record-values-no-number {a value that is not a number fails} -body {
    set file [string map {",1.09777,dB" ",nan dB,dB"} [exec cat [file join $cases spec values.csv]]]
    record "case" x.sizing abc1234 {*}[variant nonumber spec/values.csv $file] peaking_high
} -returnCodes error -match glob -result {attempt_record: */values.csv: peaking_high at ss_rbcs has no number: 'nan dB'}

test record-values-short-line {a line of fewer fields fails} -body {
    set file [exec cat [file join $cases spec values.csv]]\npeaking_high,tt,0.5\n
    record "case" x.sizing abc1234 {*}[variant short spec/values.csv $file] peaking_high
} -returnCodes error -match glob -result {attempt_record: */values.csv: unreadable line 'peaking_high,tt,0.5'}

test record-values-no-header {a file without the header of a values file fails} -body {
    set file [join [lrange [split [exec cat [file join $cases spec values.csv]] \n] 1 end] \n]
    record "case" x.sizing abc1234 {*}[variant noheader spec/values.csv $file] peaking_high
} -returnCodes error -match glob -result {attempt_record: */values.csv has no header of a values file}

test record-values-empty-list {an empty list of rows fails} -body {
    record "case" x.sizing abc1234 [file join $cases report.json] [file join $cases stability.txt] ,
} -returnCodes error -result {attempt_record: the list of rows ',' names no row}

# ----------------------------------------------------------------------------
# Split of the DC slope into the follower's part and the amplifier's gain
# ----------------------------------------------------------------------------
set netlist [file join $root build netlist tia.spice]

proc split_run {args} {
    global root
    if {[catch {exec tclsh [file join $root study overload_split.tcl] {*}$args 2>@1} result]} {
        return -code error [string map {"\nchild process exited abnormally" ""} $result]
    }
    return $result
}

# Each line of the table as iph, in, out, slope, follower and gain
proc split_lines {text} {
    lmap line [split $text \n] {
        if {![regexp {^(\S+m)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b c d e f]} { continue }
        list $a $b $c $d $e $f
    }
}

test split-identity {at every point the slope is the follower's part times A / (1 + A), computed here from those two figures} -body {
    set lines [split_lines [split_run $netlist ss_rbcs [file join $folder split]]]
    set bad {}
    foreach line $lines {
        lassign $line iph - - slope follower gain
        set hand [expr {$follower * $gain / (1 + $gain)}]
        if {abs($hand - $slope) > 0.005 * abs($slope) + 0.002} { lappend bad "$iph: $slope against $hand" }
    }
    list [llength $lines] $bad
} -result {5 {}}

test split-dc10 {the slope at 10 mA agrees with the dc10 bench's least slope, a second simulation, within 2 %} -body {
    set lines [split_lines [split_run $netlist ss_rbcs [file join $folder split10]]]
    set slope [lindex [lsearch -inline -index 0 $lines 10m] 3]
    set out [file join $folder split_dc10]
    file delete -force $out
    set text [exec sh -c "cd [list $root] && signoff sim signoff/tia.toml dc10 --schematic --corner ss_rbcs --samples 0 --out [list $out] 2>&1"]
    if {![regexp {dc10 ss_rbcs: .*slope_min_ohm=(\S+?), slope_at_ma=10,} $text -> bench]} { error "no slope at 10 mA in: $text" }
    expr {abs($slope - $bench) <= 0.02 * abs($bench) ? "agree" : "$slope against $bench"}
} -result agree

test split-corner {a corner that the limits file does not name fails} -body {
    split_run $netlist nokit_rbcs
} -returnCodes error -result {overload_split: no corner nokit_rbcs; the corners are tt, ss_rwcs, ss_rbcs, ff_rwcs, ff_rbcs}

test split-missing {a missing netlist fails} -body {
    split_run [file join $folder none.spice] ss_rbcs
} -returnCodes error -match glob -result {overload_split: cannot read */none.spice}

test split-broken {a netlist that ngspice cannot run fails} -body {
    set broken [file join $folder broken.spice]
    set handle [open $broken w]
    puts $handle ".subckt tia in out vdd vss\nXM1 out in vss vss nokit_nmos w=1u l=1u\n.ends tia"
    close $handle
    split_run $broken ss_rbcs [file join $folder split_broken]
} -returnCodes error -match glob -result {overload_split: ngspice failed in *}

test split-usage {one argument fails with the usage} -body {
    split_run $netlist
} -returnCodes error -result {usage: overload_split.tcl NETLIST CORNER ?FOLDER?}

cleanupTests
