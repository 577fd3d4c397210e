# ============================================================================
# benchmark.test  runs that the benchmark times or refuses
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build test benchmark]
set cases  [file join $root tests cases]
file delete -force $folder
file mkdir $folder
source [file join $root sizer benchmark.tcl]

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set missed_text [read_file [file join $cases sim_missed_row.txt]]

# ----------------------------------------------------------------------------
# Timed runs
# ----------------------------------------------------------------------------
test benchmark-missed-row {a run that exits 1 with only missed rows is timed} -body {
    list [benchmark::unmeasured [file join $cases sim_missed_row.txt] ff_rwcs 1] \
         [benchmark::unmeasured [file join $cases sim_missed_row.txt] ff_rwcs 0]
} -result {{} {}}

# ----------------------------------------------------------------------------
# Refused runs
# ----------------------------------------------------------------------------
test benchmark-status {the same run with exit status 2 is refused} -body {
    benchmark::unmeasured [file join $cases sim_missed_row.txt] ff_rwcs 2
} -result {exit status 2}

test benchmark-no-figures {a run that printed no figure line is refused} -body {
    set rows [join [lsearch -all -inline -regexp [split $missed_text \n] {^(row |Not a sign-off)}] \n]
    set path [write no_figures.txt $rows\n]
    benchmark::unmeasured $path ff_rwcs 0
} -result "no figure line in [file join $folder no_figures.txt]"

test benchmark-empty {a run that printed nothing is refused} -body {
    set path [write empty.txt ""]
    benchmark::unmeasured $path ff_rwcs 0
} -result "no figure line in [file join $folder empty.txt]"

test benchmark-garbled {a garbled figure line is refused} -body {
    benchmark::unmeasured [write garbled.txt [string map {bw_mhz=485.81 bw_mhz=48x.81} $missed_text]] ff_rwcs 1
} -match glob -result {ac ff_rwcs: *bw_mhz=48x.81*}

test benchmark-corner {figures of another corner are refused} -body {
    benchmark::unmeasured [write corner.txt [string map {"op ff_rwcs:" "op tt:"} $missed_text]] ff_rwcs 1
} -match glob -result {*a run at tt where ff_rwcs was asked for}

test benchmark-missing {a run without its printed text is refused} -body {
    benchmark::unmeasured [file join $folder none.txt] ff_rwcs 0
} -result "cannot read [file join $folder none.txt]"

cleanupTests
