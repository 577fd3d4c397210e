#!/usr/bin/env tclsh
# ============================================================================
# overload_split.tcl  the DC slope of out split into the follower's part and
#                     the amplifier's gain, from 1 mA to 10 mA
# ============================================================================
# With Mcomp carrying the photocurrent, out sits one gate-source drop above
# in, and the amplifier holds in against out with its gain A. Over a small
# step of photocurrent dI:
#   slope    = dVout / dI              (what overload and overload_10ma judge)
#   follower = d(Vout - Vin) / dI      (Mcomp's gate-source drop, about 1/gm)
#   gain     = -dVout / dVin           (the amplifier's gain A)
# and slope = follower * A / (1 + A) holds exactly, since dVin = -dVout / A.
# The slope is a central difference over 2 dI, as the dc and dc10 benches
# take it over their grids.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks stability.tcl]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2

# The five corners at 27 C and 1.2 V, as the limits file names them
set corners [dict create \
    tt      {process tt res typ} \
    ss_rwcs {process ss res wcs} \
    ss_rbcs {process ss res bcs} \
    ff_rwcs {process ff res wcs} \
    ff_rbcs {process ff res bcs}]

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: overload_split.tcl NETLIST CORNER ?FOLDER?"
    exit 2
}
lassign $argv netlist name
set netlist [file normalize $netlist]
if {![dict exists $corners $name]} {
    puts stderr "overload_split: no corner $name; the corners are [join [dict keys $corners] {, }]"
    exit 1
}
if {![file readable $netlist]} {
    puts stderr "overload_split: cannot read $netlist"
    exit 1
}
set folder [file normalize [expr {[llength $argv] > 2 ? [lindex $argv 2] : [file join $root build study overload_split $name]}]]
set corner [dict merge [dict get $corners $name] [dict create name $name temp 27 vdd 1.2]]

# Photocurrents and the half step of the central difference, 50 uA as in
# the dc10 bench's grid
set currents {1e-3 2e-3 5e-3 7.5e-3 10e-3}
set half 50e-6

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
file delete -force $folder
file mkdir $folder
set deck [stability::preamble $root $corner 0 "slope split of the tia at $name" $netlist]
lappend deck "Xdut in out vdd 0 tia" ".options reltol=1e-6 vntol=1n" ".control" "set num_threads=1"
foreach iph $currents {
    foreach side {low high} sign {-1 1} {
        lappend deck "alter Iph dc = [expr {$iph + $sign * $half}]" "op" \
            "echo \"point $iph $side \$&v(in) \$&v(out)\"" "destroy all"
    }
}
lappend deck "echo probe finished" ".endc" ".end"
set handle [open [file join $folder run.sp] w]
puts $handle [join $deck "\n"]
close $handle
stability::run_all [list $folder] 1 [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {[catch {verify::run_output $folder overload_split} output]} {
    puts stderr $output
    exit 1
}
if {![regexp -line {^probe finished$} $output]} {
    puts stderr "overload_split: the run in $folder did not finish"
    exit 1
}

# ----------------------------------------------------------------------------
# Split
# ----------------------------------------------------------------------------
set points [dict create]
foreach {- iph side vin vout} [regexp -all -inline -line {^point (\S+) (low|high) (\S+) (\S+)$} $output] {
    foreach value [list $vin $vout] {
        if {![string is double -strict $value]} {
            puts stderr "overload_split: cannot read '$value' at $iph"
            exit 1
        }
    }
    dict set points $iph $side [list $vin $vout]
}
puts "corner $name: slope = follower * gain / (1 + gain), central differences over [expr {2 * $half * 1e6}] uA"
puts [format "%-8s %-9s %-9s %-11s %-14s %s" iph "in (V)" "out (V)" "slope (ohm)" "follower (ohm)" gain]
foreach iph $currents {
    foreach side {low high} {
        if {![dict exists $points $iph $side]} {
            puts stderr "overload_split: no operating point at $iph, $side side"
            exit 1
        }
    }
    lassign [dict get $points $iph low] vin_low vout_low
    lassign [dict get $points $iph high] vin_high vout_high
    set step [expr {2 * $half}]
    set slope [expr {($vout_high - $vout_low) / $step}]
    set follower [expr {($vout_high - $vin_high - $vout_low + $vin_low) / $step}]
    if {$vin_high == $vin_low} {
        puts stderr "overload_split: in does not move at $iph, so the gain has no value"
        exit 1
    }
    set gain [expr {-($vout_high - $vout_low) / ($vin_high - $vin_low)}]
    puts [format "%-8s %-9.4f %-9.4f %-11.3f %-14.3f %.3f" [format %gm [expr {$iph * 1e3}]] \
        [expr {($vin_low + $vin_high) / 2}] [expr {($vout_low + $vout_high) / 2}] $slope $follower $gain]
}
