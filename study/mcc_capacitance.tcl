#!/usr/bin/env tclsh
# ============================================================================
# mcc_capacitance.tcl  capacitance at out of each Mcc kind
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer verify.tcl]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2

set folder    [file join $root build study mcc_capacitance]
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set library   [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
set jobs      2
set frequency 1e6

# Levels of out (mV): the sweep, and the range that the cell takes
set first 350
set last  1150
set step  50
set low   380
set high  1130
set middle 750

# Devices: name, model, rail (V), W, L (um), NF
set devices {
    nmos_200        sg13_lv_nmos  0.0  20.5  0.8  2
    pmos_same       sg13_lv_pmos  1.2  20.5  0.8  2
    pmos_200        sg13_lv_pmos  1.2  24.5  0.8  2
    nmos_200_short  sg13_lv_nmos  0.0  41.2  0.4  4
    nmos_200_long   sg13_lv_nmos  0.0  10.2  1.6  1
    nmos_300        sg13_lv_nmos  0.0  30.9  0.8  3
    nmos_300_long   sg13_lv_nmos  0.0  15.3  1.6  1
    nmos_grid       sg13_lv_nmos  0.0  16    1.0  8
}

# Conditions: name, MOS corner, temperature (C)
set conditions {
    tt_27   mos_tt   27
    ss_27   mos_ss   27
    ff_27   mos_ff   27
    ss_m40  mos_ss  -40
}

set levels [list $low $high]
for {set mv $first} {$mv <= $last} {incr mv $step} { lappend levels $mv }
set levels [lsort -integer -unique $levels]

proc volts {mv} { format %.2f [expr {$mv / 1000.0}] }
proc femto {farads} { expr {$farads * 1e15} }

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The gate sits on out with AC 1 V on its DC level, and source, drain and
# bulk sit together on the rail, so the imaginary part of the current into
# the gate over 2 pi f is the whole capacitance at out.
proc deck {name model rail w l nf corner temperature} {
    global library levels frequency
    set probe "@n.xm.n$model"
    set lines [list "mcc capacitance, $name at $corner, $temperature C" \
        ".lib $library $corner" ".temp $temperature" \
        "Vout out 0 dc [volts [lindex $levels 0]] ac 1" "Vrail rail 0 dc $rail" \
        "xm rail out rail rail $model w=${w}u l=${l}u ng=$nf" \
        ".control" "set num_threads=1" \
        "foreach level [join [lmap mv $levels { volts $mv }]]" \
        "  alter Vout dc = \$level" \
        "  ac lin 1 $frequency $frequency" \
        "  let c = -imag(i(Vout)) / (2 * pi * $frequency)" \
        "  let cs = ${probe}\[cgs\] + ${probe}\[cgsol\]" \
        "  let cd = ${probe}\[cgd\] + ${probe}\[cgdol\]" \
        "  let cb = ${probe}\[cgb\]" \
        "  echo \"point \$level \$&c \$&cs \$&cd \$&cb\"" \
        "end" "echo \"sweep finished\"" ".endc" ".end"]
    return [join $lines "\n"]\n
}

set runs {}
foreach {name model rail w l nf} $devices {
    foreach {condition corner temperature} $conditions {
        set run [file join $folder $name $condition]
        file delete -force $run
        file mkdir $run
        set handle [open [file join $run run.sp] w]
        puts -nonewline $handle [deck $name $model $rail $w $l $nf $corner $temperature]
        close $handle
        file copy -force $spiceinit $run
        lappend runs $run
    }
}
verify::run_folders $runs $jobs

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Every level once, as {c cs cd cb} in farads; a failed run, a missing end
# mark, a missing or repeated level or a figure that is not a finite number
# fails
proc read_sweep {run} {
    global levels
    set output [verify::run_output $run mcc_capacitance]
    if {![regexp -line {^sweep finished$} $output]} { error "mcc_capacitance: the run in $run stopped before its end" }
    set points [dict create]
    foreach line [split $output "\n"] {
        if {![string match "point *" $line]} { continue }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != 5} { error "mcc_capacitance: $run: cannot read '$line'" }
        foreach field $fields {
            if {![string is double -strict $field] || !($field == $field && abs($field) < 1e30)} {
                error "mcc_capacitance: $run: cannot read '$line'"
            }
        }
        set mv [expr {round([lindex $fields 0] * 1000)}]
        if {[dict exists $points $mv]} { error "mcc_capacitance: $run: level [volts $mv] V twice" }
        dict set points $mv [lrange $fields 1 end]
    }
    foreach mv $levels {
        if {![dict exists $points $mv]} { error "mcc_capacitance: $run: no figure at [volts $mv] V" }
    }
    if {[dict size $points] != [llength $levels]} { error "mcc_capacitance: $run: a level outside the sweep" }
    return $points
}

# Least and greatest capacitance over the range, as {c mv c mv}
proc extremes {points} {
    global low high
    set least ""
    set greatest ""
    dict for {mv figures} $points {
        if {$mv < $low || $mv > $high} { continue }
        set c [lindex $figures 0]
        if {$least eq "" || $c < [lindex $least 0]} { set least [list $c $mv] }
        if {$greatest eq "" || $c > [lindex $greatest 0]} { set greatest [list $c $mv] }
    }
    concat $least $greatest
}

set sweeps [dict create]
foreach {name model rail w l nf} $devices {
    foreach {condition corner temperature} $conditions {
        dict set sweeps $name $condition [read_sweep [file join $folder $name $condition]]
    }
}

# ----------------------------------------------------------------------------
# Tables per device
# ----------------------------------------------------------------------------
set spreads {}
foreach {name model rail w l nf} $devices {
    puts [format "%s: %s, gate on out, source, drain and bulk on %.1f V, W %g um, L %g um, NF %d" \
        $name $model $rail $w $l $nf]
    puts ""

    # Capacitance over the sweep
    set header [format "  %-7s" "out (V)"]
    foreach {condition corner temperature} $conditions { append header [format "  %9s" $condition] }
    puts "$header  (fF)"
    foreach mv $levels {
        set row [format "  %-7s" [volts $mv]]
        foreach {condition corner temperature} $conditions {
            append row [format "  %9.1f" [femto [lindex [dict get $sweeps $name $condition $mv] 0]]]
        }
        puts $row
    }
    puts ""

    # Extremes over the range
    puts [format "  %-9s  %9s  %6s  %9s  %6s  %9s  %9s  %6s" condition "least fF" "at V" \
        "most fF" "at V" "[volts $low] V fF" "[volts $high] V fF" spread]
    set least_all ""
    set greatest_all ""
    foreach {condition corner temperature} $conditions {
        set points [dict get $sweeps $name $condition]
        lassign [extremes $points] least least_mv greatest greatest_mv
        puts [format "  %-9s  %9.1f  %6s  %9.1f  %6s  %9.1f  %9.1f  %6.3f" $condition \
            [femto $least] [volts $least_mv] [femto $greatest] [volts $greatest_mv] \
            [femto [lindex [dict get $points $low] 0]] [femto [lindex [dict get $points $high] 0]] \
            [expr {$greatest / $least}]]
        if {$least_all eq "" || $least < [lindex $least_all 0]} {
            set least_all [list $least "$condition [volts $least_mv] V"]
        }
        if {$greatest_all eq "" || $greatest > [lindex $greatest_all 0]} {
            set greatest_all [list $greatest "$condition [volts $greatest_mv] V"]
        }
    }
    lassign $least_all least least_at
    lassign $greatest_all greatest greatest_at
    set spread [expr {$greatest / $least}]
    puts [format "  all conditions: %.1f fF (%s) to %.1f fF (%s), spread %.3f" \
        [femto $least] $least_at [femto $greatest] $greatest_at $spread]
    puts ""
    lappend spreads $name $model $rail $spread
}

# ----------------------------------------------------------------------------
# Split at tt, 27 C, mid-level
# ----------------------------------------------------------------------------
puts "Capacitance at tt, 27 C, out [volts $middle] V, and its split from the operating point (fF, and fF per um2 of gate):"
puts ""
puts [format "  %-15s  %7s  %9s  %7s  %7s  %7s  %7s  %9s" device "C (AC)" "per um2" \
    "Cgs" "Cgd" "Cgb" "sum" "sum/AC-1"]
foreach {name model rail w l nf} $devices {
    lassign [dict get $sweeps $name tt_27 $middle] c cs cd cb
    set sum [expr {$cs + $cd + $cb}]
    puts [format "  %-15s  %7.1f  %9.3f  %7.1f  %7.1f  %7.2f  %7.1f  %+8.3f%%" $name [femto $c] \
        [expr {[femto $c] / ($w * $l)}] [femto $cs] [femto $cd] [femto $cb] [femto $sum] \
        [expr {100.0 * ($sum / $c - 1.0)}]]
}
puts ""

# ----------------------------------------------------------------------------
# Kind with the least spread
# ----------------------------------------------------------------------------
set best [dict create]
foreach {name model rail spread} $spreads {
    set kind "$model on $rail V"
    if {![dict exists $best $kind] || $spread < [lindex [dict get $best $kind] 1]} {
        dict set best $kind [list $name $spread]
    }
}
puts "Least spread over all conditions, per kind:"
set kept ""
dict for {kind figures} $best {
    lassign $figures name spread
    puts [format "  %-24s  %-15s  %.3f" $kind $name $spread]
    if {$kept eq "" || $spread < [lindex $kept 1]} { set kept [list $kind $spread] }
}
puts "Kept: [lindex $kept 0]"
