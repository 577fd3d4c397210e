# ============================================================================
# comparator_netlist.test  comparator netlist generator and shared sizing reader
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root netlist comparator.tcl]
set folder    [file join $root build test comparator_netlist]
file mkdir $folder
source [file join $root netlist sizing.tcl]

proc generate {sizing output} {
    global generator root
    file delete -force $output
    set status [catch {exec tclsh $generator [file join $root tests cases $sizing] $output} message]
    list $status [llength [split [string trim $message] "\n"]] [file exists $output] $message
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc device_line {text name} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $name} { return [regsub -all {\s+} $line " "] }
    }
    return ""
}

proc one_line {script} {
    catch {uplevel 1 $script} message
    return $message
}

# ----------------------------------------------------------------------------
# Valid sizing
# ----------------------------------------------------------------------------
test comparator-netlist-ports {a valid sizing writes the subcircuit with its five ports} -body {
    lrange [generate comparator_valid.sizing $folder/valid.spice] 0 2
    set text [read_text $folder/valid.spice]
    list [regexp -line {^\.subckt comparator inp inn out vdd vss$} $text] \
         [regexp -line {^\.ends comparator$} $text] \
         [string match "\\* Written by netlist/comparator.tcl*" [lindex [split $text "\n"] 0]]
} -result {1 1 1}

set expected {
    XRbias   "pbias vss vss rppd w=0.5u l=30u m=1 b=0"
    XMbias   "pbias pbias vdd vdd sg13_lv_pmos w=10u l=0.35u ng=2 m=1"
    XMtail   "tail pbias vdd vdd sg13_lv_pmos w=40u l=0.35u ng=8 m=1"
    XMinp_a  "d1p inp tail vdd sg13_lv_pmos w=16u l=0.18u ng=4 m=1"
    XMinp_b  "d1p inp tail vdd sg13_lv_pmos w=16u l=0.18u ng=4 m=1"
    XMinn_a  "d1n inn tail vdd sg13_lv_pmos w=16u l=0.18u ng=4 m=1"
    XMinn_b  "d1n inn tail vdd sg13_lv_pmos w=16u l=0.18u ng=4 m=1"
    XMdum_1  "vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.18u ng=1 m=1"
    XMdum_2  "vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.18u ng=1 m=1"
    XMload_p "d1p d1p vss vss sg13_lv_nmos w=3u l=1.2u ng=1 m=1"
    XMload_n "d1n d1n vss vss sg13_lv_nmos w=3u l=1.2u ng=1 m=1"
    XMmir_p  "nm d1p vss vss sg13_lv_nmos w=6u l=0.6u ng=2 m=1"
    XMmir_n  "o2 d1n vss vss sg13_lv_nmos w=6u l=0.6u ng=2 m=1"
    XMpd     "nm nm vdd vdd sg13_lv_pmos w=9u l=0.25u ng=3 m=1"
    XMpm     "o2 nm vdd vdd sg13_lv_pmos w=11u l=0.22u ng=5 m=1"
    XMi1n    "x1 o2 vss vss sg13_lv_nmos w=0.6u l=0.14u ng=1 m=1"
    XMi1p    "x1 o2 vdd vdd sg13_lv_pmos w=0.9u l=0.15u ng=1 m=1"
    XMi2n    "x2 x1 vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 m=1"
    XMi2p    "x2 x1 vdd vdd sg13_lv_pmos w=1.5u l=0.17u ng=1 m=1"
    XMi3n    "out x2 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2 m=1"
    XMi3p    "out x2 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=4 m=1"
}

test comparator-netlist-devices {every device has its nodes, kind and size} -body {
    set text [read_text $folder/valid.spice]
    set wrong {}
    foreach {name line} $expected {
        set written [device_line $text $name]
        if {$written ne "$name $line"} { lappend wrong "$name: '$written'" }
    }
    set wrong
} -result {}

test comparator-netlist-count {no device beyond those listed, none with m other than 1} -body {
    set text [read_text $folder/valid.spice]
    set devices 0
    set multiple 0
    foreach line [split $text "\n"] {
        if {[regexp {^X} $line]} { incr devices }
        if {[regexp {\sm=([0-9.]+)} $line - m] && $m != 1} { incr multiple }
    }
    list $devices [expr {[llength $expected] / 2}] $multiple
} -result {21 21 0}

test comparator-netlist-ideal {no ideal source or element in the cell} -body {
    set text [read_text $folder/valid.spice]
    set ideal 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^[VIRCLEFGHB]} $line]} { incr ideal }
    }
    set ideal
} -result 0

test comparator-netlist-order {the input row runs dummy, A, B, B, A, dummy} -body {
    set text [read_text $folder/valid.spice]
    set row {}
    foreach line [split $text "\n"] {
        if {[regexp {^X(Mdum_\d|Min[pn]_[ab])\s} $line - name]} { lappend row $name }
    }
    set row
} -result {Mdum_1 Minp_a Minn_a Minn_b Minp_b Mdum_2}

# ----------------------------------------------------------------------------
# Bad sizing files
# ----------------------------------------------------------------------------
test comparator-netlist-missing-1 {a missing key fails with one line and no file} -body {
    lrange [generate comparator_missing_key.sizing $folder/missing.spice] 0 2
} -result {1 1 0}

test comparator-netlist-missing-2 {the error names the key} -body {
    lindex [generate comparator_missing_key.sizing $folder/missing.spice] 3
} -match glob -result {*missing key mpm_l}

test comparator-netlist-unknown {a key of the TIA fails in a comparator sizing} -body {
    set result [generate comparator_unknown_key.sizing $folder/unknown.spice]
    list {*}[lrange $result 0 2] [lindex $result 3]
} -match glob -result {1 1 0 {*:11: unknown key rf_w}}

test comparator-netlist-garbled-1 {a garbled number fails with one line and no file} -body {
    set result [generate comparator_garbled.sizing $folder/garbled.spice]
    list {*}[lrange $result 0 2] [lindex $result 3]
} -match glob -result {1 1 0 {*minp_w is not a positive number: '1G'}}

test comparator-netlist-garbled-2 {a value with a unit after it fails} -body {
    set result [generate comparator_split.sizing $folder/split.spice]
    list {*}[lrange $result 0 2] [lindex $result 3]
} -match glob -result {1 1 0 {*expected 'key value', got 'minp_l     0.18 um'}}

proc edited_case {name pattern replacement} {
    global root folder
    set text [read_text [file join $root tests cases comparator_valid.sizing]]
    set path [file join $folder $name.sizing]
    set handle [open $path w]
    puts -nonewline $handle [regsub -line $pattern $text $replacement]
    close $handle
    return $path
}

test comparator-netlist-zero {a finger count of zero, just below one, fails} -body {
    set path [edited_case zero {^mload_nf.*$} "mload_nf   0"]
    file delete -force $folder/zero.spice
    list [catch {exec tclsh $generator $path $folder/zero.spice} message] [file exists $folder/zero.spice] $message
} -match glob -result {1 0 {*mload_nf is not a positive number: '0'}}

test comparator-netlist-fraction {a fractional finger count fails} -body {
    set path [edited_case fraction {^minp_nf.*$} "minp_nf    4.5"]
    file delete -force $folder/fraction.spice
    list [catch {exec tclsh $generator $path $folder/fraction.spice} message] [file exists $folder/fraction.spice] $message
} -match glob -result {1 0 {*minp_nf is not a whole number: '4.5'}}

test comparator-netlist-twice {a key given twice fails} -body {
    set path [edited_case twice {^mpd_l.*$} "mpd_l      0.25\nmpd_l      0.3"]
    catch {exec tclsh $generator $path $folder/twice.spice} message
    set message
} -match glob -result {*mpd_l given twice}

test comparator-netlist-no-file {a missing sizing file fails} -body {
    lrange [generate no_such.sizing $folder/none.spice] 0 2
} -result {1 1 0}

test comparator-netlist-usage {a wrong argument count prints the usage and fails} -body {
    list [catch {exec tclsh $generator [file join $root tests cases comparator_valid.sizing]} message] $message
} -match glob -result {1 {usage: comparator.tcl SIZING OUTPUT*}}

test comparator-netlist-tia-sizing {the TIA's sizing is refused by the comparator generator} -body {
    set result [generate sizing_valid.sizing $folder/tia.spice]
    list {*}[lrange $result 0 2] [lindex $result 3]
} -match glob -result {1 1 0 {*unknown key mn1_w}}

# ----------------------------------------------------------------------------
# Shared reader
# ----------------------------------------------------------------------------
test comparator-sizing-tia-default {the TIA's sizing reads as before, with tia as the default block} -body {
    set path [file join $root tests cases sizing_valid.sizing]
    set plain [sizing::read $path]
    list [expr {$plain eq [sizing::read $path tia]}] [dict size $plain] [llength [sizing::keys]] \
         [expr {[sizing::keys] eq [sizing::keys tia]}] [dict get $plain mcomp_nf]
} -result {1 33 33 1 40}

test comparator-sizing-tia-mcc {the TIA's optional Mcc still reads} -body {
    dict get [sizing::read [file join $root tests cases sizing_mcc_200.sizing]] mcc_nf
} -result 8

test comparator-sizing-block {a comparator sizing reads with its own keys, and not as a TIA} -body {
    set path [file join $root tests cases comparator_valid.sizing]
    set values [sizing::read $path comparator]
    list [dict size $values] [llength [sizing::keys comparator]] [dict get $values mpm_nf] \
         [one_line { sizing::read $path }]
} -match glob -result {44 44 5 {sizing: *:9: unknown key rbias_w}}

test comparator-sizing-no-block {a block that is not known fails} -body {
    one_line { sizing::read [file join $root tests cases comparator_valid.sizing] receiver }
} -result {sizing: unknown block 'receiver', expected one of comparator, tia}

test comparator-sizing-committed {the committed hand sizing reads and writes a netlist} -body {
    set output $folder/committed.spice
    file delete -force $output
    list [catch {exec tclsh $generator [file join $root sizer comparator.sizing] $output} message] \
         [file exists $output] [string match "# Written by*" [lindex [split [read_text [file join $root sizer comparator.sizing]] "\n"] 0]]
} -result {0 1 0}

cleanupTests
