#!/usr/bin/env tclsh
# ============================================================================
# oppoint_stand_in.tcl  writes a stand-in oppoint log from the small tables
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizer tables.tcl]
set small [file join $root tests cases tables_small]

# Device, model, finger width, length, fingers, then Vgs, Vds and Vsb on
# grid points of the small tables
set devices {
    mn1   sg13_lv_nmos  5 0.13  6  0.6 0.3 0
    mn2   sg13_lv_nmos  5 0.13  6  0.6 0.3 0.6
    mcomp sg13_lv_nmos 10 0.5  40  0   0.6 0.6
    mp1   sg13_lv_pmos  5 0.13  6  0.6 0.6 0
    mp2   sg13_lv_pmos  5 0.13  6  0.7 0.3 0.6
}

# Every figure 10 % above the table; Cgs and Cgd split 40 to 60 between
# the intrinsic and the overlap part
set lines [list "* Written by tests/cases/oppoint_stand_in.tcl; do not edit." \
    "photocurrent 1u" "  nodes in=0.5 out=0.5"]
foreach model {sg13_lv_nmos sg13_lv_pmos} {
    set table [tables::open_mos $small tt $model]
    set names {}
    set values [dict create]
    foreach {name device fw l nf vgs vds vsb} $devices {
        if {$device ne $model} { continue }
        lappend names "n.xdut.x$name.[string range n$model 0 [expr {20 - [string length $name] - 8}]]"
        set gm  [expr {1.1 * [tables::device $table gm $fw $l $nf $vsb $vgs $vds]}]
        set gds [expr {1.1 * [tables::device $table gds $fw $l $nf $vsb $vgs $vds]}]
        set cgs [expr {1.1 * [tables::device $table cgs $fw $l $nf $vsb $vgs $vds]}]
        set cgd [expr {1.1 * [tables::device $table cgd $fw $l $nf $vsb $vgs $vds]}]
        foreach {figure value} [list gm $gm gds $gds cgs [expr {0.4 * $cgs}] cgsol [expr {0.6 * $cgs}] \
                                     cgd [expr {0.4 * $cgd}] cgdol [expr {0.6 * $cgd}] \
                                     vgs $vgs vds $vds vsb $vsb] {
            dict lappend values $figure [format %.6g $value]
        }
    }
    lappend lines " PSP103VA: A simulator independent device loaded with OSDI"
    lappend lines "     device [join $names { }]"
    dict for {figure column} $values {
        lappend lines [format "%11s %s" $figure [join $column {  }]]
    }
    lappend lines ""
}
lappend lines "photocurrent 5m" "  nodes in=0.4 out=1.0"

set handle [open [file join $root tests cases oppoint_stand_in.txt] w]
puts $handle [join $lines "\n"]
close $handle
