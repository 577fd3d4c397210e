# ============================================================================
# netlist.test  netlist generator from sizing files
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root netlist tia.tcl]
set folder    [file join $root build test netlist]
file mkdir $folder

proc generate {sizing output} {
    global generator root
    file delete -force $output
    set status [catch {exec tclsh $generator [file join $root tests cases $sizing] $output} message]
    list $status [llength [split [string trim $message] "\n"]] [file exists $output] $message
}

proc device_line {text name} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $name} { return [regsub -all {\s+} $line " "] }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Bad sizing files
# ----------------------------------------------------------------------------
test netlist-missing-1 {a missing key fails with one line and no file} -body {
    lrange [generate sizing_missing_key.sizing $folder/missing.spice] 0 2
} -result {1 1 0}

test netlist-missing-2 {the error names the key} -body {
    lindex [generate sizing_missing_key.sizing $folder/missing.spice] 3
} -match glob -result {*missing key rbp_l*}

test netlist-garbled-1 {a garbled number fails with one line and no file} -body {
    lrange [generate sizing_garbled.sizing $folder/garbled.spice] 0 2
} -result {1 1 0}

test netlist-garbled-2 {a fractional finger count fails} -body {
    lrange [generate sizing_fraction.sizing $folder/fraction.spice] 0 2
} -result {1 1 0}

test netlist-garbled-3 {a missing sizing file fails} -body {
    lrange [generate no_such.sizing $folder/none.spice] 0 2
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Valid sizing
# ----------------------------------------------------------------------------
test netlist-valid-1 {a valid sizing writes the subcircuit} -body {
    generate sizing_valid.sizing $folder/valid.spice
    set handle [open $folder/valid.spice]
    set text [read $handle]
    close $handle
    list [regexp {\.subckt tia in out vdd vss} $text] \
         [device_line $text XMn1] \
         [device_line $text XMp2] \
         [device_line $text XMcomp] \
         [device_line $text XRF]
} -result [list 1 \
    "XMn1 n1 in vss vss sg13_lv_nmos w=30u l=0.13u ng=6 m=1" \
    "XMp2 out vctl p1 vdd sg13_lv_pmos w=30u l=0.13u ng=6 m=1" \
    "XMcomp vdd out in vss sg13_lv_nmos w=400u l=0.5u ng=40 m=1" \
    "XRF in out vss rppd w=1u l=5.2u m=1 b=0"]

# ----------------------------------------------------------------------------
# Mcc
# ----------------------------------------------------------------------------
test netlist-mcc {a sizing with Mcc writes it from out to vss} -body {
    generate sizing_mcc_200.sizing $folder/mcc.spice
    set handle [open $folder/mcc.spice]
    set text [read $handle]
    close $handle
    device_line $text XMcc
} -result "XMcc vss out vss vss sg13_lv_nmos w=16u l=1u ng=8 m=1"

test netlist-mcc-none {a sizing without Mcc has none} -body {
    generate sizing_valid.sizing $folder/plain.spice
    set handle [open $folder/plain.spice]
    set text [read $handle]
    close $handle
    list [device_line $text XMcc] [regexp -nocase {mcc} $text]
} -result {{} 0}

test netlist-mcc-part {an Mcc without its finger count fails with one line and no file} -body {
    set handle [open [file join $root tests cases sizing_mcc_200.sizing]]
    set text [read $handle]
    close $handle
    set path [file join $folder mcc_part.sizing]
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^mcc_nf.*$} $text ""]
    close $handle
    file delete -force $folder/part.spice
    set status [catch {exec tclsh $generator $path $folder/part.spice} message]
    list $status [file exists $folder/part.spice] $message
} -match glob -result {1 0 {sizing: *: mcc_w, mcc_l without mcc_nf}}

test netlist-mcc-zero {an Mcc of no fingers fails} -body {
    set handle [open [file join $root tests cases sizing_mcc_200.sizing]]
    set text [read $handle]
    close $handle
    set path [file join $folder mcc_zero.sizing]
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^mcc_nf.*$} $text "mcc_nf 0"]
    close $handle
    catch {exec tclsh $generator $path $folder/zero.spice} message
    set message
} -match glob -result {*mcc_nf is not a positive number: '0'}

test netlist-valid-2 {no ideal source or element in the cell} -body {
    set handle [open $folder/valid.spice]
    set text [read $handle]
    close $handle
    set ideal 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^[VIRCLEFGHB]} $line]} { incr ideal }
    }
    set ideal
} -result 0

cleanupTests
