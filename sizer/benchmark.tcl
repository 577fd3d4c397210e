#!/usr/bin/env tclsh
# ============================================================================
# benchmark.tcl  wall time of one evaluation against ngspice
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {corners compare} {
    source [file join $root sizer $file.tcl]
}
source [file join $root checks prediction.tcl]

namespace eval benchmark {}

# ----------------------------------------------------------------------------
# Runs that can be timed
# ----------------------------------------------------------------------------
# Reason why a corner's `signoff sim` cannot be timed, from its saved
# printed text and exit status; an empty string when it can. A run that
# exits 1 with missed rows as its only complaints still printed every
# figure, so it is timed.
proc benchmark::unmeasured {path corner status} {
    if {![file readable $path]} { return "cannot read $path" }
    set handle [open $path r]
    set printed [read $handle]
    close $handle
    set reason [prediction::unmeasured $printed $status]
    if {$reason ne ""} { return $reason }
    if {[catch {compare::read_sim $path $corner} figures]} { return $figures }
    if {[dict size $figures] == 0} { return "no figure line in $path" }
    return ""
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    set sizing  [expr {[llength $argv] > 0 ? [lindex $argv 0] : "sizer/tia.sizing"}]
    set folder  [file join build benchmark]
    set benches {op ac noise dc cin}
    file delete -force $folder
    file mkdir $folder

    if {[catch {exec make -s tables netlist 2>@1} message]} {
        puts stderr "benchmark: make tables netlist failed: $message"
        exit 1
    }
    set corners [lmap corner [dict get [corners::read_limits signoff/tia.limits.toml] corners] {
        dict get $corner name
    }]

    # ngspice through signoff sim, one corner after another
    set start [clock milliseconds]
    foreach corner $corners {
        set out [file join $folder $corner]
        set printed [file join $folder $corner.txt]
        set status 0
        if {[catch {exec signoff sim signoff/tia.toml {*}$benches --schematic --samples 0 \
                --corner $corner --out $out > $printed 2>@1} message options]} {
            lassign [dict get $options -errorcode] kind - code
            if {$kind ne "CHILDSTATUS"} {
                puts stderr "benchmark: signoff sim at $corner failed: $message"
                exit 1
            }
            set status $code
        }
        set reason [benchmark::unmeasured $printed $corner $status]
        if {$reason ne ""} {
            puts stderr "benchmark: signoff sim at $corner failed: $reason"
            exit 1
        }
    }
    set simulated [expr {([clock milliseconds] - $start) / 1000.0}]

    # One evaluation of the same figures
    set start [clock milliseconds]
    if {[catch {exec tclsh sizer/size.tcl --evaluate $sizing --out [file join $folder size] \
            > [file join $folder size.txt] 2>@1} message]} {
        puts stderr "benchmark: sizer/size.tcl failed: $message"
        exit 1
    }
    set evaluated [expr {([clock milliseconds] - $start) / 1000.0}]

    set handle [open [file join $folder size.txt] r]
    set report [read $handle]
    close $handle
    if {![regexp -line {^size: \d+ corners in ([0-9.]+) s after ([0-9.]+) s of loading tables} $report -> model loading]} {
        puts stderr "benchmark: no timing line in [file join $folder size.txt]"
        exit 1
    }
    puts [format "signoff sim %s --schematic --samples 0, %d corners one after another: %.1f s" \
        [join $benches] [llength $corners] $simulated]
    puts [format "sizer/size.tcl --evaluate %s, %d corners: %.1f s, of which %.1f s loading tables and %.1f s in the model" \
        $sizing [llength $corners] $evaluated $loading $model]
    puts [format "ratio of ngspice to the whole evaluation: %.1f; to the model alone: %.0f" \
        [expr {$simulated / $evaluated}] [expr {$simulated / $model}]]
    puts [exec tclsh sizer/compare.tcl [file join $folder size predictions.csv] $folder {*}$corners]

    # Whole search against ngspice on as many candidates. Each small-signal
    # evaluation of the search is one candidate at one corner, and ngspice
    # would take a fifth of the five-corner time for each.
    set start [clock milliseconds]
    if {[catch {exec tclsh sizer/size.tcl --out [file join $folder search] \
            > [file join $folder search.txt] 2>@1} message]} {
        puts stderr "benchmark: the search failed: $message"
        exit 1
    }
    set searched [expr {([clock milliseconds] - $start) / 1000.0}]
    set handle [open [file join $folder search predictions.csv] r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^# search: (\d+) rounds, \d+ with new sigmas; small-signal evaluations (\d+) .*DC solves (\d+) .*pulse verifications (\d+)} $text -> rounds small dc verified]} {
        puts stderr "benchmark: no count line in [file join $folder search predictions.csv]"
        exit 1
    }
    set ngspice [expr {$small * $simulated / [llength $corners]}]
    puts [format "sizer/size.tcl (search, %d rounds): %.1f s for %d small-signal evaluations, %d DC solves and %d pulse verifications" \
        $rounds $searched $small $dc $verified]
    puts [format "ngspice on as many candidates and corners: %.0f s; ratio %.0f" $ngspice [expr {$ngspice / $searched}]]
}
