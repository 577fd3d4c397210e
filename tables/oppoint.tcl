#!/usr/bin/env tclsh
# ============================================================================
# oppoint.tcl  stack devices from the tables against the operating point
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer tables.tcl]
source [file join $root netlist sizing.tcl]

set devices {
    mn1   sg13_lv_nmos
    mp1   sg13_lv_pmos
    mn2   sg13_lv_nmos
    mp2   sg13_lv_pmos
    mcomp sg13_lv_nmos
}
set figures {
    gm  {gm}           1e3  mS
    gds {gds}          1e3  mS
    cgs {cgs cgsol}    1e15 fF
    cgd {cgd cgdol}    1e15 fF
}

proc fail {message} {
    puts stderr "oppoint: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Operating point at 1 uA
# ----------------------------------------------------------------------------
# The show tables of the log, from "photocurrent 1u" to the next current;
# every device column is named n.xdut.xNAME. and cut short by ngspice.
proc read_oppoint {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set start [string first "photocurrent 1u" $text]
    if {$start < 0} { fail "$path has no operating point at 1 uA" }
    set end [string first "photocurrent " $text [expr {$start + 1}]]
    if {$end < 0} { set end [string length $text] }

    set values [dict create]
    set names {}
    foreach line [split [string range $text $start $end] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "device"} {
            set names {}
            foreach field [lrange $fields 1 end] {
                if {![regexp {^n\.xdut\.x([a-z0-9]+)\.} $field -> name]} {
                    fail "$path: device '$field' is not in xdut"
                }
                lappend names $name
            }
            continue
        }
        if {[llength $names] == 0 || [llength $fields] != [llength $names] + 1} { continue }
        set figure [lindex $fields 0]
        foreach name $names value [lrange $fields 1 end] {
            if {[string is double -strict $value]} {
                dict set values $name $figure $value
            }
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: oppoint.tcl LOG TABLE_FOLDER ?SIZING?"
    exit 2
}
lassign $argv log_path table_folder sizing_path
if {$sizing_path eq ""} { set sizing_path [file join $root sizer tia.sizing] }
if {[catch {sizing::read $sizing_path} size]} { fail $size }
set oppoint [read_oppoint $log_path]

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
set tables [dict create]
puts "| device | figure | operating point | tables | difference |"
puts "|--------|--------|-----------------|--------|------------|"
foreach {name model} $devices {
    if {![dict exists $tables $model]} {
        if {[catch {tables::open_mos $table_folder tt $model} table]} { fail $table }
        dict set tables $model $table
    }
    set table [dict get $tables $model]
    foreach key {vgs vds vsb} {
        if {![dict exists $oppoint $name $key]} { fail "$log_path: no $key for $name" }
    }
    set bias [lmap key {vgs vds vsb} {expr {abs([dict get $oppoint $name $key])}}]
    lassign $bias vgs vds vsb
    set nf [dict get $size ${name}_nf]
    set fw [expr {[dict get $size ${name}_w] / double($nf)}]
    set l  [dict get $size ${name}_l]
    foreach {figure parts scale unit} $figures {
        set simulated 0.0
        foreach part $parts {
            if {![dict exists $oppoint $name $part]} { fail "$log_path: no $part for $name" }
            set simulated [expr {$simulated + [dict get $oppoint $name $part]}]
        }
        if {[catch {tables::device $table $figure $fw $l $nf $vsb $vgs $vds} looked]} { fail $looked }
        set difference [expr {$simulated == 0.0 ? 0.0 : 100.0 * ($looked / $simulated - 1.0)}]
        puts [format "| %s | %s (%s) | %.4g | %.4g | %+.2f %% |" [string totitle $name] $figure $unit \
            [expr {$simulated * $scale}] [expr {$looked * $scale}] $difference]
    }
}
