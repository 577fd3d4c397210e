#!/usr/bin/env tclsh
# ============================================================================
# tia.tcl  writes the tia subcircuit from a sizing file
# ============================================================================

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

proc mos {name kind d g s b values} {
    set key [string tolower $name]
    set w [dict get $values ${key}_w]
    set l [dict get $values ${key}_l]
    set nf [dict get $values ${key}_nf]
    format "X%-6s %-5s %-5s %-5s %-4s %s w=%gu l=%gu ng=%d m=1" \
        $name $d $g $s $b $kind $w $l $nf
}

proc res {name a b values} {
    set key [string tolower $name]
    set w [dict get $values ${key}_w]
    set l [dict get $values ${key}_l]
    format "X%-6s %-5s %-5s %-5s rppd w=%gu l=%gu m=1 b=0" $name $a $b vss $w $l
}

proc netlist {values} {
    set lines {}
    lappend lines "* Written by netlist/tia.tcl from the sizing file; do not edit."
    lappend lines ".subckt tia in out vdd vss"
    lappend lines "* inverter and cascodes"
    lappend lines [mos Mn1   sg13_lv_nmos n1   in   vss vss $values]
    lappend lines [mos Mn2   sg13_lv_nmos out  vbn  n1  vss $values]
    lappend lines [mos Mp1   sg13_lv_pmos p1   in   vdd vdd $values]
    lappend lines [mos Mp2   sg13_lv_pmos out  vctl p1  vdd $values]
    lappend lines "* feedback and compression"
    lappend lines [res RF    in   out $values]
    lappend lines [mos Mcomp sg13_lv_nmos vdd  out  in  vss $values]
    if {[dict exists $values mcc_nf]} {
        lappend lines "* compensation at out"
        lappend lines [mos Mcc   sg13_lv_nmos vss  out  vss vss $values]
    }
    lappend lines "* bias of the NMOS cascode"
    lappend lines [res Rbn   vdd  vbn $values]
    lappend lines [mos Mbn1  sg13_lv_nmos vbn  vbn  nb  vss $values]
    lappend lines [mos Mbn2  sg13_lv_nmos nb   nb   vss vss $values]
    lappend lines "* bias of the PMOS cascode"
    lappend lines [mos Mbp1  sg13_lv_pmos pb   pb   vdd vdd $values]
    lappend lines [mos Mbp2  sg13_lv_pmos vctl vctl pb  vdd $values]
    lappend lines [res Rbp   vctl vss $values]
    lappend lines ".ends tia"
    return [join $lines "\n"]\n
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[llength $argv] != 2} {
    puts stderr "usage: tia.tcl SIZING OUTPUT"
    exit 2
}
lassign $argv sizing_path output_path

if {[catch {sizing::read $sizing_path} values]} {
    puts stderr $values
    exit 1
}

file mkdir [file dirname $output_path]
set handle [open $output_path.tmp w]
puts -nonewline $handle [netlist $values]
close $handle
file rename -force $output_path.tmp $output_path
