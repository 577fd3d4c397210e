#!/usr/bin/env tclsh
# ============================================================================
# comparator.tcl  writes the comparator subcircuit from a sizing file
# ============================================================================

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

proc mos {name key kind d g s b values} {
    set w [dict get $values ${key}_w]
    set l [dict get $values ${key}_l]
    set nf [dict get $values ${key}_nf]
    format "X%-7s %-5s %-5s %-5s %-4s %s w=%gu l=%gu ng=%d m=1" \
        $name $d $g $s $b $kind $w $l $nf
}

proc res {name key a b values} {
    set w [dict get $values ${key}_w]
    set l [dict get $values ${key}_l]
    format "X%-7s %-5s %-5s %-5s rppd w=%gu l=%gu m=1 b=0" $name $a $b vss $w $l
}

proc netlist {values} {
    set p sg13_lv_pmos
    set n sg13_lv_nmos
    set lines {}
    lappend lines "* Written by netlist/comparator.tcl from the sizing file; do not edit."
    lappend lines ".subckt comparator inp inn out vdd vss"
    lappend lines "* bias and tail"
    lappend lines [res Rbias   rbias pbias vss $values]
    lappend lines [mos Mbias   mbias $p pbias pbias vdd  vdd $values]
    lappend lines [mos Mtail   mtail $p tail  pbias vdd  vdd $values]
    lappend lines "* input pair in ABBA order, dummies at both ends"
    lappend lines [mos Mdum_1  mdum  $p vdd   vdd   vdd  vdd $values]
    lappend lines [mos Minp_a  minp_a $p d1p   inp   tail vdd $values]
    lappend lines [mos Minn_a  minn_a $p d1n   inn   tail vdd $values]
    lappend lines [mos Minn_b  minn_b $p d1n   inn   tail vdd $values]
    lappend lines [mos Minp_b  minp_b $p d1p   inp   tail vdd $values]
    lappend lines [mos Mdum_2  mdum  $p vdd   vdd   vdd  vdd $values]
    lappend lines "* diode loads"
    lappend lines [mos Mload_p mload $n d1p   d1p   vss  vss $values]
    lappend lines [mos Mload_n mload $n d1n   d1n   vss  vss $values]
    lappend lines "* gain stage"
    lappend lines [mos Mmir_p  mmir  $n nm    d1p   vss  vss $values]
    lappend lines [mos Mmir_n  mmir  $n o2    d1n   vss  vss $values]
    lappend lines [mos Mpd     mpd   $p nm    nm    vdd  vdd $values]
    lappend lines [mos Mpm     mpm   $p o2    nm    vdd  vdd $values]
    lappend lines "* inverter chain"
    lappend lines [mos Mi1n    mi1n  $n x1    o2    vss  vss $values]
    lappend lines [mos Mi1p    mi1p  $p x1    o2    vdd  vdd $values]
    lappend lines [mos Mi2n    mi2n  $n x2    x1    vss  vss $values]
    lappend lines [mos Mi2p    mi2p  $p x2    x1    vdd  vdd $values]
    lappend lines [mos Mi3n    mi3n  $n out   x2    vss  vss $values]
    lappend lines [mos Mi3p    mi3p  $p out   x2    vdd  vdd $values]
    lappend lines ".ends comparator"
    return [join $lines "\n"]\n
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[llength $argv] != 2} {
    puts stderr "usage: comparator.tcl SIZING OUTPUT"
    exit 2
}
lassign $argv sizing_path output_path

if {[catch {sizing::read $sizing_path comparator} values]} {
    puts stderr $values
    exit 1
}
set values [sizing::instances $values minp {minp_a minn_a minn_b minp_b}]

file mkdir [file dirname $output_path]
set handle [open $output_path.tmp w]
puts -nonewline $handle [netlist $values]
close $handle
file rename -force $output_path.tmp $output_path
