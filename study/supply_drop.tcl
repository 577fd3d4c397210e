#!/usr/bin/env tclsh
# ============================================================================
# supply_drop.tcl  vdd wiring drop of an extracted cell at 5 mA
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks stability.tcl]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: supply_drop.tcl NETLIST ?FOLDER?"
    exit 2
}
set netlist [file normalize [lindex $argv 0]]
set folder [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build study supply_drop]}]]

# Corner, temperature and photocurrent of the cold slope at its least
set corner [dict create name ss_rbcs_m40 process ss res bcs temp -40 vdd 1.2]
set iph 5m

# ----------------------------------------------------------------------------
# Supply nodes of Mp1 and Mcomp
# ----------------------------------------------------------------------------
# Mp1: a PMOS whose gate is a piece of in; Mcomp: an NMOS whose gate is a
# piece of out and whose source is a piece of in. Their vdd terminals are
# pieces of vdd (vdd itself, or vdd__ANYTHING).
if {[catch {stability::read_netlist $netlist} lines]} {
    puts stderr $lines
    exit 1
}
set nodes [dict create Mp1 {} Mcomp {}]
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^[xm]} [lindex $fields 0]] || [llength $fields] < 6} { continue }
    lassign $fields - d g s b model
    set supply [lsearch -all -inline -regexp [list $d $s] {^vdd(__.*)?$}]
    if {[llength $supply] == 0} { continue }
    if {$model eq "sg13_lv_pmos" && [regexp {^in(__.*)?$} $g]} {
        dict lappend nodes Mp1 {*}$supply
    } elseif {$model eq "sg13_lv_nmos" && [regexp {^out(__.*)?$} $g]
            && [llength [lsearch -all -regexp [list $d $s] {^in(__.*)?$}]] > 0} {
        dict lappend nodes Mcomp {*}$supply
    }
}
dict for {device found} $nodes {
    if {[llength $found] == 0} {
        puts stderr "supply_drop: no vdd terminal of $device in $netlist"
        exit 1
    }
    dict set nodes $device [lsort -unique $found]
}

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------
file delete -force $folder
file mkdir $folder
set deck [stability::preamble $root $corner $iph "vdd wiring drop at $iph" $netlist]
lappend deck "Xdut in out vdd 0 tia" ".control" "set num_threads=1" "op"
set index 0
dict for {device found} $nodes {
    foreach node $found {
        lappend deck "echo \"node $device $node \$&v(xdut.$node)\""
    }
}
lappend deck "echo \"node pin vdd \$&v(vdd)\"" "echo \"node cell out \$&v(out)\"" "echo probe finished" ".endc" ".end"
set handle [open [file join $folder run.sp] w]
puts $handle [join $deck "\n"]
close $handle
stability::run_all [list $folder] 1 [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {[catch {verify::run_output $folder supply_drop} output]} {
    puts stderr $output
    exit 1
}

set values [dict create]
foreach {- device node value} [regexp -all -inline -line {^node (\S+) (\S+) (\S+)$} $output] {
    if {![string is double -strict $value]} {
        puts stderr "supply_drop: cannot read '$value' for $node"
        exit 1
    }
    dict lappend values $device [list $node $value]
}
set pin [lindex [dict get $values pin] 0 1]
puts [format "%s, %s, %s C: vdd pin %.4f V, out %.4f V" [dict get $corner name] $iph [dict get $corner temp] \
    $pin [lindex [dict get $values cell] 0 1]]
foreach device {Mp1 Mcomp} {
    if {![dict exists $values $device]} {
        puts stderr "supply_drop: no voltage of $device"
        exit 1
    }
    set least [lindex [lsort -real -index 1 [dict get $values $device]] 0]
    puts [format "%-6s %d vdd nodes, greatest drop %.2f mV at %s" $device [llength [dict get $values $device]] \
        [expr {1e3 * ($pin - [lindex $least 1])}] [lindex $least 0]]
}
