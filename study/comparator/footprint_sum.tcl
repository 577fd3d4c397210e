#!/usr/bin/env tclsh
# ============================================================================
# footprint_sum.tcl  summed device footprints of a comparator sizing
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root netlist sizing.tcl]
source [file join $root sizer footprint.tcl]

if {[llength $argv] > 1} {
    puts stderr "usage: footprint_sum.tcl ?SIZING?"
    exit 2
}
set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $root sizer comparator.sizing]}]
if {[catch {sizing::read $path comparator} sizing]} {
    puts stderr $sizing
    exit 1
}

# Device, kind and instance count
set devices {
    rbias res  1   mbias pmos 1   mtail pmos 1   minp pmos 4   mdum pmos 2
    mload nmos 2   mmir  nmos 2   mpd   pmos 1   mpm  pmos 1
    mi1n  nmos 1   mi1p  pmos 1   mi2n  nmos 1   mi2p pmos 1   mi3n nmos 1   mi3p pmos 1
}

set total 0.0
puts [format "%-6s %5s %8s %8s %9s" device count "x um" "y um" "area um2"]
foreach {name kind count} $devices {
    if {[catch {
        if {$kind eq "res"} {
            footprint::res $sizing $name
        } else {
            footprint::mos $sizing $name $kind
        }
    } size]} {
        puts stderr $size
        exit 1
    }
    lassign $size x y
    set area [expr {$x * $y * $count}]
    set total [expr {$total + $area}]
    puts [format "%-6s %5d %8.2f %8.2f %9.1f" $name $count $x $y $area]
}
puts [format "summed footprints %.1f um2" $total]
