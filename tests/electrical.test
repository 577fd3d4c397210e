# ============================================================================
# electrical.test  electrical table of the datasheet
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build test electrical]
file delete -force $folder
file mkdir $folder
source [file join $root doc electrical.tcl]

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set gain     [dict create name gain figure ac.zt_dbohm min 56 unit dBohm stretch false samples 0]
set noise    [dict create name noise figure noise.in_rms_na max 200 unit nA stretch false samples 0]
set peaking  [dict create name peaking_high figure ac_high.peak_db max 1 unit dB stretch true samples 0]
set spread   [dict create name gain_mismatch figure ac.zt_dbohm min 56 unit dBohm stretch false samples 30]

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc values {lines} {
    corners::read_values [write values.csv "row,where,value,unit,netlist\n[join $lines \n]\n"]
}

# ----------------------------------------------------------------------------
# Rows of the configuration
# ----------------------------------------------------------------------------
test electrical-rows {the locked rows come first, then the own rows} -body {
    set names [lmap row [corners::read_specs [file join $root signoff tia.toml]] { dict get $row name }]
    list [lindex $names 0] [expr {"pulse_lift" in $names}] [expr {"overload_cold" in $names}]
} -result {gain 1 1}

test electrical-rows-corners {the gain row of the configuration is judged at five corners, with no seeds} -body {
    foreach row [corners::read_specs [file join $root signoff tia.toml]] {
        if {[dict get $row name] eq "gain"} { set configured $row }
    }
    set line [lindex [electrical::table [list $configured] [values {gain,tt,62.5,dBohm,layout}] {}] 2]
    string trim [lindex [split $line |] 2]
} -result {five corners}

# ----------------------------------------------------------------------------
# Least, typical and greatest
# ----------------------------------------------------------------------------
# The same figures in two orders give the same line
test electrical-order {least, typical and greatest in either order} -body {
    set a [values {gain,tt,62.5,dBohm,layout gain,ss_rbcs,61.2,dBohm,layout gain,ff_rwcs,63.5,dBohm,layout}]
    set b [values {gain,ff_rwcs,63.5,dBohm,layout gain,ss_rbcs,61.2,dBohm,layout gain,tt,62.5,dBohm,layout}]
    list [lindex [electrical::table [list $gain] $a {}] 2] [lindex [electrical::table [list $gain] $b {}] 2]
} -result {{| gain | five corners | 61.2 | 62.5 | 63.5 | min 56 | dBohm | met |} {| gain | five corners | 61.2 | 62.5 | 63.5 | min 56 | dBohm | met |}}

test electrical-seeds {a mismatch row takes its 30 seeds at tt} -body {
    lindex [electrical::table [list $spread] [values {{gain_mismatch,tt seed 1,62.5,dBohm,layout} {gain_mismatch,tt seed 2,62.4,dBohm,layout}}] {}] 2
} -result {| gain_mismatch | tt, 30 seeds | 62.4 | 62.4 | 62.5 | min 56 | dBohm | met |}

# ----------------------------------------------------------------------------
# Figures outside their rows
# ----------------------------------------------------------------------------
test electrical-inside {a figure just inside its limit is met} -body {
    lindex [electrical::table [list $noise] [values {noise,tt,199.99,nA,layout}] {}] 2
} -result {| noise | five corners | 200 | 200 | 200 | max 200 | nA | met |}

test electrical-outside {a binding figure just past its limit fails} -body {
    electrical::table [list $noise] [values {noise,tt,200.01,nA,layout}] {}
} -returnCodes error -result {electrical: noise reads 200 against max 200, outside its row}

test electrical-outside-min {a binding figure just under its least fails} -body {
    electrical::table [list $gain] [values {gain,tt,55.99,dBohm,layout}] {}
} -returnCodes error -match glob -result {*gain reads 55.99 against min 56, outside its row}

test electrical-stretch {a stretch row past its limit is printed as missed} -body {
    lindex [electrical::table [list $peaking] [values {peaking_high,tt,6.6,dB,layout}] {}] 2
} -result {| peaking_high | five corners | 6.6 | 6.6 | 6.6 | max 1 | dB | missed (stretch row) |}

test electrical-pending {a listed binding row past its limit is printed as pending} -body {
    lindex [electrical::table [list $noise] [values {noise,tt,210,nA,layout}] {tia:spec:noise}] 2
} -result {| noise | five corners | 210 | 210 | 210 | max 200 | nA | missed (pending) |}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
test electrical-values-missing {a missing values file fails} -body {
    corners::read_values [file join $folder none.csv]
} -returnCodes error -match glob -result {*cannot read*}

test electrical-values-garbled {a garbled figure fails} -body {
    values {gain,tt,6x.5,dBohm,layout}
} -returnCodes error -match glob -result {*cannot read '6x.5'*}

test electrical-row-missing {a row with no figure fails} -body {
    electrical::table [list $gain $noise] [values {gain,tt,62.5,dBohm,layout}] {}
} -returnCodes error -result {electrical: the values file has no noise}

test electrical-schematic {a schematic figure fails} -body {
    electrical::table [list $gain] [values {gain,tt,62.5,dBohm,schematic}] {}
} -returnCodes error -match glob -result {*a schematic figure where the extracted layout was expected}

test electrical-marks {a datasheet without the marks fails} -body {
    electrical::fill "no marks here\n" {a b}
} -returnCodes error -result {electrical: the datasheet has no marks for the table}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# A configuration of one row, a datasheet with the marks and an empty list
set one_row [write one_row.toml "\[\[spec\]\]\nname   = \"gain\"\nfigure = \"ac.zt_dbohm\"\nmin    = 56\nunit   = \"dBohm\"\n"]
set no_pending [write no_pending ""]

proc run_fill {values datasheet} {
    global root one_row no_pending
    set code [catch {exec tclsh [file join $root doc electrical.tcl] $values $one_row $no_pending $datasheet} message]
    list $code $message
}

test electrical-command-marks {a datasheet without its marks exits non-zero and says so} -body {
    set sheet [write no_marks.md "# Datasheet\n\nno marks here\n"]
    lassign [run_fill [write good.csv "row,where,value,unit,netlist\ngain,tt,62.5,dBohm,layout\n"] $sheet] code message
    list $code [string match "*has no marks*" $message] [read_file $sheet] [file exists $sheet.tmp]
} -result [list 1 1 "# Datasheet\n\nno marks here\n" 0]

test electrical-command-outside {a binding row past its limit exits 1 and leaves no file behind} -body {
    set text "# Datasheet\n\n$electrical::start_mark\nold table\n$electrical::end_mark\n"
    set sheet [write marked.md $text]
    lassign [run_fill [write past.csv "row,where,value,unit,netlist\ngain,tt,55.99,dBohm,layout\n"] $sheet] code message
    list $code [string match "*gain reads 55.99 against min 56, outside its row*" $message] \
        [expr {[read_file $sheet] eq $text}] [file exists $sheet.tmp]
} -result {1 1 1 0}

test electrical-command-fill {a values file inside every limit fills the table} -body {
    set sheet [write filled.md "# Datasheet\n\n$electrical::start_mark\nold table\n$electrical::end_mark\n"]
    lassign [run_fill [write inside.csv "row,where,value,unit,netlist\ngain,tt,62.5,dBohm,layout\n"] $sheet] code message
    list $code [string match "*| gain | * | 62.5 |*" [read_file $sheet]] [file exists $sheet.tmp]
} -result {0 1 0}

cleanupTests
