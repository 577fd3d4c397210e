#!/usr/bin/env tclsh
# ============================================================================
# stability.tcl  loop gain of the tia broken at its input gates
# ============================================================================

namespace eval stability {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Photocurrents that the rows judge, and those only printed
    variable currents {1u 100u 1m 5m}
    variable printed  {10m}

    # AC sweep: first and last frequency, points a decade
    variable start  1e3
    variable stop   1e11
    variable points 40

    # Transimpedance with the input gates held still: first frequency, and
    # the greatest rise above it, the peaking of a second-order loop at 45
    # degrees of phase margin
    variable held_start 1e6
    variable held_limit 2.3

    # Own rows: name, figure, least value, unit
    variable rows {
        loop_phase_margin  pm  45  deg
        loop_gain_margin   gm  10  dB
    }

    variable header {corner,iph,pm_deg,fc_hz,gm_db,f180_hz,peak_db,fpeak_hz,last_db,fall_db,held_db,held_hz}
}
source [file join $stability::root sizer corners.tcl]
source [file join $stability::root sizer verify.tcl]

# ----------------------------------------------------------------------------
# Complex numbers as lists of real and imaginary part
# ----------------------------------------------------------------------------
proc stability::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc stability::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc stability::over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0.0} { error "stability: division by a zero response" }
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

# ----------------------------------------------------------------------------
# Loop gain of the two runs
# ----------------------------------------------------------------------------
# Tian's two runs at a break between the driving side x and the loaded side
# y. With the voltage injected, Tv = -v(x) / v(y); with the current injected
# into x, Ti = -i_x / i_y, where i_y flows into the loaded side and
# i_x = i_y - injected flows out of the driving side. Then
# T = (Tv Ti - 1) / (Tv + Ti + 2), positive at low frequency for a negative
# feedback loop. It is taken as -(Tv i_x + i_y) / ((Tv + 2) i_y - i_x), which
# holds where the loaded side draws no current (T = Tv). Over several break
# points the sums are taken.
proc stability::loop_gain {driven loaded through injected} {
    set tv [over [list [expr {-[lindex $driven 0]}] [expr {-[lindex $driven 1]}]] $loaded]
    set out_of_driver [list [expr {[lindex $through 0] - $injected}] [lindex $through 1]]
    set numerator [add [times $tv $out_of_driver] $through]
    set denominator [add [times [add $tv {2.0 0.0}] $through] \
        [list [expr {-[lindex $out_of_driver 0]}] [expr {-[lindex $out_of_driver 1]}]]]
    set gain [over $numerator $denominator]
    return [list [expr {-[lindex $gain 0]}] [expr {-[lindex $gain 1]}]]
}

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
# Magnitude in dB and phase in degrees, the phase kept continuous from the
# first frequency
proc stability::bode {gains} {
    set magnitudes {}
    set phases {}
    set previous {}
    foreach gain $gains {
        lassign $gain re im
        set size [expr {hypot($re, $im)}]
        if {$size == 0.0} { error "stability: a loop gain of zero has no phase" }
        lappend magnitudes [expr {20.0 * log10($size)}]
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        lappend phases $phase
        set previous $phase
    }
    return [list $magnitudes $phases]
}

# Phase margin at every crossing of 0 dB and gain margin at every crossing
# of -180 degrees (or -540 and so on), each interpolated in log frequency;
# the least of each is kept. Beside them: the greatest loop gain and its
# frequency, the loop gain at the last frequency, and its fall over the
# last decade where it falls at every step of that decade (else ""). A
# loop that stays above 0 dB fails; one that stays below gets no phase
# margin (""), and one whose phase never reaches -180 degrees no gain
# margin. The held-gates rise is filled by the check where it runs it.
proc stability::margins {frequencies gains} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $gains]} {
        error "stability: [llength $frequencies] frequencies for [llength $gains] loop gains"
    }
    lassign [bode $gains] magnitudes phases
    set result [dict create pm "" fc "" gm "" f180 "" held "" held_hz ""]
    for {set k 0} {$k < [llength $frequencies] - 1} {incr k} {
        set f0 [lindex $frequencies $k]
        set f1 [lindex $frequencies [expr {$k + 1}]]
        set m0 [lindex $magnitudes $k]
        set m1 [lindex $magnitudes [expr {$k + 1}]]
        set p0 [lindex $phases $k]
        set p1 [lindex $phases [expr {$k + 1}]]
        if {($m0 >= 0.0) != ($m1 >= 0.0)} {
            set t [expr {$m0 / ($m0 - $m1)}]
            set pm [expr {180.0 + $p0 + $t * ($p1 - $p0)}]
            if {[dict get $result pm] eq "" || $pm < [dict get $result pm]} {
                dict set result pm $pm
                dict set result fc [expr {$f0 * pow($f1 / $f0, $t)}]
            }
        }
        set u0 [expr {floor(($p0 + 180.0) / 360.0)}]
        set u1 [expr {floor(($p1 + 180.0) / 360.0)}]
        if {$u0 != $u1} {
            set target [expr {360.0 * max($u0, $u1) - 180.0}]
            set t [expr {($target - $p0) / ($p1 - $p0)}]
            set gm [expr {-($m0 + $t * ($m1 - $m0))}]
            if {[dict get $result gm] eq "" || $gm < [dict get $result gm]} {
                dict set result gm $gm
                dict set result f180 [expr {$f0 * pow($f1 / $f0, $t)}]
            }
        }
    }

    # greatest loop gain
    set peak 0
    for {set k 1} {$k < [llength $magnitudes]} {incr k} {
        if {[lindex $magnitudes $k] > [lindex $magnitudes $peak]} { set peak $k }
    }
    dict set result peak [lindex $magnitudes $peak]
    dict set result fpeak [lindex $frequencies $peak]

    # fall over the last decade
    set top [lindex $frequencies end]
    set first [llength $frequencies]
    while {$first > 0 && [lindex $frequencies [expr {$first - 1}]] >= $top / 10.0 * (1.0 - 1e-9)} { incr first -1 }
    set fall ""
    if {$first > 0 && $first < [llength $frequencies] - 1} {
        set fall [expr {[lindex $magnitudes $first] - [lindex $magnitudes end]}]
        for {set k $first} {$k < [llength $magnitudes] - 1} {incr k} {
            if {[lindex $magnitudes [expr {$k + 1}]] >= [lindex $magnitudes $k]} { set fall ""; break }
        }
    }
    dict set result last [lindex $magnitudes end]
    dict set result fall $fall

    if {[dict get $result pm] eq "" && [lindex $magnitudes 0] >= 0.0} {
        error [format "stability: the loop gain stays above 0 dB from %g to %g Hz, so it has no crossover" \
            [lindex $frequencies 0] [lindex $frequencies end]]
    }
    return $result
}

# Rise of a transimpedance above its value at the first frequency, in dB,
# and the frequency of its greatest value
proc stability::rise {frequencies responses} {
    set values [lmap zt $responses { expr {hypot([lindex $zt 0], [lindex $zt 1])} }]
    set reference [lindex $values 0]
    if {$reference == 0.0} { error "stability: a transimpedance of zero at [lindex $frequencies 0] Hz" }
    set peak $reference
    set at [lindex $frequencies 0]
    foreach f $frequencies value $values {
        if {$value > $peak} { set peak $value; set at $f }
    }
    return [list [expr {20.0 * log10($peak / $reference)}] $at]
}

# ----------------------------------------------------------------------------
# Worst of each row
# ----------------------------------------------------------------------------
# Figure of a record for the row of pm or gm, and how it was found: the
# margin itself (measured); for a phase that never reaches -180 degrees,
# the loop gain at the last frequency below 0 dB, a bound that holds only
# while the loop gain keeps falling past the sweep, so only where it falls
# over the last decade (bound); for a loop gain below 0 dB at every
# frequency, the held-gates rise, judged on its own (held); or nothing
# (unmeasured).
proc stability::figure {record figure} {
    set value [dict get $record $figure]
    if {$value ne ""} { return [list $value measured] }
    if {$figure eq "gm"} {
        if {[dict get $record fall] ne ""} { return [list [expr {-[dict get $record last]}] bound] }
        return [list "" unmeasured]
    }
    if {[dict get $record held] ne ""} { return [list "" held] }
    return [list "" unmeasured]
}

# Records are dicts with corner, iph and the figures of margins. The least
# measured or bound figure over the judged photocurrents, with the points
# left unmeasured and the held-gates rises of the points without a
# crossover, each as corner, iph and rise
proc stability::worst {records figure judged} {
    set worst {}
    set unmeasured {}
    set held {}
    foreach record $records {
        if {[dict get $record iph] ni $judged} { continue }
        lassign [figure $record $figure] value how
        set point "[dict get $record corner] [dict get $record iph]"
        if {$how eq "unmeasured"} {
            lappend unmeasured $point
        } elseif {$how eq "held"} {
            lappend held [list {*}$point [dict get $record held]]
        } elseif {$worst eq "" || $value < [dict get $worst value]} {
            set worst [dict create value $value how $how corner [dict get $record corner] iph [dict get $record iph]]
        }
    }
    if {$worst eq ""} {
        if {[llength $held] == 0 && [llength $unmeasured] == 0} { error "stability: no record gives $figure" }
        set worst [dict create value "" how none corner "" iph ""]
    }
    dict set worst unmeasured $unmeasured
    dict set worst held $held
    return $worst
}

# Whether the worst of a row meets its least value: no point unmeasured,
# and every held-gates rise at most its limit
proc stability::meets {worst least} {
    variable held_limit
    if {[llength [dict get $worst unmeasured]] > 0} { return 0 }
    if {[dict get $worst value] ne "" && [dict get $worst value] < $least} { return 0 }
    foreach point [dict get $worst held] {
        if {[lindex $point 2] > $held_limit} { return 0 }
    }
    return 1
}

# Least margin of each row at each corner, as corner, row and value. A
# corner whose judged points give no figure for a row has none; with
# strict, a judged point left unmeasured fails.
proc stability::least {records corners {strict 1}} {
    variable rows
    variable currents
    set figures [dict create]
    foreach corner $corners {
        set mine [lmap record $records { expr {[dict get $record corner] eq $corner ? $record : [continue]} }]
        foreach {row figure least unit} $rows {
            set worst [worst $mine $figure $currents]
            if {$strict && [llength [dict get $worst unmeasured]] > 0} {
                error "stability: the check gives no $figure at [join [dict get $worst unmeasured] {, }]"
            }
            if {[dict get $worst value] ne ""} { dict set figures $corner $row [dict get $worst value] }
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Netlist with the loop broken
# ----------------------------------------------------------------------------
# Lines of the cell's netlist with continuation lines joined; the file must
# hold the subcircuit tia
proc stability::read_netlist {path} {
    if {![file readable $path]} { error "stability: cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set opened [lsearch -regexp $lines {^\.subckt\s+tia\s}]
    set closed [lsearch -start [expr {max($opened, 0)}] -regexp $lines {^\.ends}]
    if {$opened < 0 || $closed < 0} {
        error "stability: $path holds no subcircuit tia"
    }
    return [lrange $lines $opened $closed]
}

# Break points at the MOS devices whose gate is a piece of net (the net
# itself, or NET__ANYTHING in an extracted netlist): the input gates of Mn1
# and Mp1. A break point is a line and the place of a node on it.
proc stability::gates {lines net} {
    set found {}
    set k 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^[xm]} [lindex $fields 0]] && [llength $fields] >= 6
                && [lsearch -regexp $fields {^sg13_lv_[np]mos$}] == 5
                && [regexp "^${net}(__.*)?\$" [lindex $fields 2]]} {
            lappend found [list $k 2]
        }
        incr k
    }
    if {[llength $found] == 0} { error "stability: no MOS gate on net $net" }
    return $found
}

# The subcircuit tia_probed: the node at break point k moves to a port gK,
# and the node it left is tied to a port xK by a 0 V source, so that the
# probe sits outside between xK and gK
proc stability::probed {lines targets} {
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set ports [lrange $header 2 end]
    set places [dict create]
    foreach target $targets {
        lassign $target line place
        dict lappend places $line $place
    }
    set body {}
    set ties {}
    set k 0
    for {set index 1} {$index < [llength $lines] - 1} {incr index} {
        set line [lindex $lines $index]
        if {[dict exists $places $index]} {
            set fields [regexp -all -inline {\S+} $line]
            foreach place [dict get $places $index] {
                incr k
                lappend ties "Vtie$k [lindex $fields $place] x$k 0"
                lset fields $place g$k
                lappend ports x$k g$k
            }
            set line [join $fields]
        }
        lappend body $line
    }
    return [join [list ".subckt tia_probed [join $ports]" {*}$body {*}$ties ".ends tia_probed"] "\n"]\n
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The probe of count break points for one run: the ports that the instance
# adds, the probe's sources and the control lines from the AC sweep to
# probe.dat. With the voltage injected every series source carries 1 V;
# with the current, every shunt source 1 A into its x node.
proc stability::probe {count kind} {
    variable start
    variable stop
    variable points
    set ports {}
    set lines {}
    set driven {}
    set loaded {}
    set through {}
    set voltage [expr {$kind eq "voltage" ? 1 : 0}]
    for {set k 1} {$k <= $count} {incr k} {
        lappend ports x$k g$k
        lappend lines "Vprobe$k x$k g$k DC 0 AC $voltage" "Iprobe$k 0 x$k DC 0 AC [expr {1 - $voltage}]"
        lappend driven "v(x$k)"
        lappend loaded "v(g$k)"
        lappend through "i(vprobe$k)"
    }
    set control [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "ac dec $points $start $stop"]
    if {$voltage} {
        lappend control "let driven = [join $driven { + }]" "let loaded = [join $loaded { + }]" \
            "wrdata probe.dat driven loaded"
    } else {
        lappend control "let through = [join $through { + }]" "wrdata probe.dat through"
    }
    lappend control "echo probe finished"
    return [list $ports $lines $control]
}

# Title, the corner's models, the stated loads, the cell file, the supply
# and the photocurrent, with AC 1 for a run of the transimpedance
proc stability::preamble {root corner iph title cell {ac 0}} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    return [list $title \
        ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corner process]" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include [file join $root benches tia fixture.inc]" \
        ".include $cell" \
        "Vdd vdd 0 {vdd}" \
        "Iph in 0 DC $iph AC $ac"]
}

# One run of the probe on the tia; kind is voltage or current
proc stability::deck {root corner iph kind count cell} {
    lassign [probe $count $kind] ports probes control
    set lines [preamble $root $corner $iph "loop gain of the tia, [dict get $corner name], $iph, $kind injected" $cell]
    lappend lines "Xdut in out vdd 0 [join $ports] tia_probed" {*}$probes ".control" {*}$control ".endc" ".end"
    return [join $lines "\n"]\n
}

# The transimpedance with every broken gate held still: each gate takes its
# DC level from its x node through 1 Gohm and sits on 1 F, so that it does
# not move at any frequency of the sweep, while the rest of the cell, the
# follower and RF among it, moves freely. With held 0 the gates are tied
# back to in, which gives the cell's own transimpedance.
proc stability::held_deck {root corner iph count cell {held 1}} {
    variable held_start
    variable stop
    variable points
    set kind [expr {$held ? "held" : "tied"}]
    set lines [preamble $root $corner $iph "transimpedance of the tia, [dict get $corner name], $iph, input gates $kind" $cell 1]
    set ports {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend ports x$k g$k
        if {$held} {
            lappend lines "Rheld$k x$k g$k 1g" "Cheld$k g$k 0 1"
        } else {
            lappend lines "Vtied$k x$k g$k 0"
        }
    }
    lappend lines "Xdut in out vdd 0 [join $ports] tia_probed" ".control" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" "ac dec $points $held_start $stop" "let zt = v(out)" \
        "wrdata probe.dat zt" "echo probe finished" ".endc" ".end"
    return [join $lines "\n"]\n
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Every folder of the list runs its deck, jobs at a time, one thread each
proc stability::run_all {folders jobs spiceinit} {
    foreach folder $folders {
        file copy -force $spiceinit $folder
    }
    verify::run_folders $folders $jobs
}

# Columns of probe.dat as complex responses over frequency; a failed run,
# an error line, a missing end mark or a garbled line fails
proc stability::read_run {folder names} {
    set output [verify::run_output $folder stability]
    if {![regexp -line {^probe finished$} $output]} { error "stability: the run in $folder stopped before its end" }
    if {![file readable [file join $folder probe.dat]]} { error "stability: $folder has no probe.dat" }
    set handle [open [file join $folder probe.dat] r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set want [expr {1 + 2 * [llength $names]}]
    set columns [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $columns] != $want || [lindex $columns 0] ne "frequency"} {
        error "stability: $folder/probe.dat has the columns '[join $columns]'"
    }
    set frequencies {}
    set responses [dict create]
    foreach name $names { dict set responses $name {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $want} { error "stability: $folder/probe.dat:$number: a short line" }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "stability: $folder/probe.dat:$number: '$field' is not a number"
            }
        }
        lappend frequencies [lindex $fields 0]
        set k 1
        foreach name $names {
            dict lappend responses $name [lrange $fields $k [expr {$k + 1}]]
            incr k 2
        }
    }
    if {[llength $frequencies] < 2} { error "stability: $folder/probe.dat holds no sweep" }
    return [list $frequencies $responses]
}

# Loop gain over frequency from the two run folders of one point
proc stability::point_gain {voltage_folder current_folder count} {
    lassign [read_run $voltage_folder {driven loaded}] frequencies voltage
    lassign [read_run $current_folder {through}] frequencies_i current
    if {$frequencies ne $frequencies_i} {
        error "stability: $voltage_folder and $current_folder swept other frequencies"
    }
    set gains [lmap driven [dict get $voltage driven] loaded [dict get $voltage loaded] \
        through [dict get $current through] {
            loop_gain $driven $loaded $through [expr {double($count)}]
        }]
    return [list $frequencies $gains]
}

# ----------------------------------------------------------------------------
# Check of one netlist at every corner and photocurrent
# ----------------------------------------------------------------------------
proc stability::check {root netlist corners folder jobs} {
    variable currents
    variable printed
    global env
    set lines [read_netlist $netlist]
    set targets [gates $lines in]
    set count [llength $targets]
    file delete -force $folder
    file mkdir $folder
    file copy $netlist [file join $folder cell.spice]
    set cell [file join $folder probed.spice]
    set handle [open $cell w]
    puts -nonewline $handle [probed $lines $targets]
    close $handle

    set points {}
    set folders {}
    foreach corner $corners {
        foreach iph [concat $currents $printed] {
            set pair {}
            foreach kind {voltage current} {
                set run [file join $folder [dict get $corner name]_${iph}_$kind]
                file mkdir $run
                set handle [open [file join $run run.sp] w]
                puts -nonewline $handle [deck $root $corner $iph $kind $count $cell]
                close $handle
                lappend folders $run
                lappend pair $run
            }
            lappend points [list [dict get $corner name] $iph {*}$pair]
        }
    }
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} { error "stability: cannot read $spiceinit" }
    run_all $folders $jobs $spiceinit

    set records {}
    foreach point $points {
        lassign $point name iph voltage_folder current_folder
        lassign [point_gain $voltage_folder $current_folder $count] frequencies gains
        if {[catch {margins $frequencies $gains} margins]} {
            error "$margins at $name, $iph"
        }
        lappend records [dict merge [dict create corner $name iph $iph] $margins]
    }

    # held gates at each judged point whose loop gain stays below 0 dB
    set held {}
    set index 0
    foreach record $records {
        if {[dict get $record pm] eq "" && [dict get $record iph] in $currents} {
            foreach entry $corners {
                if {[dict get $entry name] eq [dict get $record corner]} { set corner $entry }
            }
            set run [file join $folder [dict get $record corner]_[dict get $record iph]_held]
            file mkdir $run
            set handle [open [file join $run run.sp] w]
            puts -nonewline $handle [held_deck $root $corner [dict get $record iph] $count $cell]
            close $handle
            lappend held $index $run
        }
        incr index
    }
    if {[llength $held] > 0} {
        run_all [dict values $held] $jobs $spiceinit
        foreach {index run} $held {
            lassign [read_run $run {zt}] frequencies responses
            lassign [rise $frequencies [dict get $responses zt]] value at
            set record [lindex $records $index]
            dict set record held $value
            dict set record held_hz $at
            lset records $index $record
        }
    }
    return [list $count $records]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
proc stability::number {value format {unit ""}} {
    if {$value eq ""} { return "none" }
    return [string trim "[format $format $value] $unit"]
}

proc stability::frequency {value} {
    if {$value eq ""} { return "none" }
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz 1 Hz} {
        if {$value >= $scale} { break }
    }
    return [format "%.3g %s" [expr {$value / $scale}] $unit]
}

# Note of a point without a crossover of 0 dB or of -180 degrees
proc stability::note {record} {
    set notes {}
    dict with record {
        if {$pm eq ""} {
            set text [format "below 0 dB, greatest %.1f dB at %s" $peak [frequency $fpeak]]
            if {$held ne ""} {
                append text [format ", held gates rise %.2f dB at %s" $held [frequency $held_hz]]
            }
            lappend notes $text
        }
        if {$gm eq ""} {
            set text [format "no -180 deg, %.1f dB at the last frequency" $last]
            append text [expr {$fall eq "" ? ", not falling" : [format ", falling %.1f dB over the last decade" $fall]}]
            lappend notes $text
        }
    }
    return [expr {[llength $notes] == 0 ? "-" : [join $notes "; "]}]
}

proc stability::table {records} {
    set lines [list "| corner | iph | phase margin | crossover | gain margin | at -180 deg | note |" \
        "|--------|-----|--------------|-----------|-------------|-------------|------|"]
    foreach record $records {
        set note [note $record]
        dict with record {
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" $corner $iph \
                [number $pm %.1f deg] [number [expr {$fc eq "" ? "" : $fc / 1e9}] %.3g GHz] \
                [number $gm %.1f dB] [number [expr {$f180 eq "" ? "" : $f180 / 1e9}] %.3g GHz] $note]
        }
    }
    return $lines
}

proc stability::write {path records} {
    variable header
    set lines [list $header]
    foreach record $records {
        dict with record {
            lappend lines [join [list $corner $iph $pm $fc $gm $f180 $peak $fpeak $last $fall $held $held_hz] ,]
        }
    }
    set handle [open $path.tmp w]
    puts $handle [join $lines "\n"]
    close $handle
    file rename -force $path.tmp $path
}

# Records of a table that write left; a garbled or missing figure fails
proc stability::read_table {path} {
    variable header
    if {![file readable $path]} { error "stability: cannot read $path" }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0] ne $header} { error "stability: $path:1: header is not '$header'" }
    set names [lrange [split $header ,] 2 end]
    set keys {pm fc gm f180 peak fpeak last fall held held_hz}
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $names] + 2} {
            error "stability: $path:$number: [llength $fields] fields where [expr {[llength $names] + 2}]"
        }
        set record [dict create corner [lindex $fields 0] iph [lindex $fields 1]]
        foreach key $keys value [lrange $fields 2 end] {
            if {$value eq "" && $key in {peak fpeak last}} { error "stability: $path:$number: no $key" }
            if {$value ne "" && ![string is double -strict $value]} { error "stability: $path:$number: cannot read '$value'" }
            dict set record $key $value
        }
        if {([dict get $record pm] eq "") != ([dict get $record fc] eq "")
                || ([dict get $record gm] eq "") != ([dict get $record f180] eq "")
                || ([dict get $record held] eq "") != ([dict get $record held_hz] eq "")} {
            error "stability: $path:$number: a margin without its frequency"
        }
        lappend records $record
    }
    if {[llength $records] == 0} { error "stability: $path holds no point" }
    return $records
}

# Verdict of each row on its worst figure; a miss passes only while the
# pending list holds it as stability:ROW
proc stability::verdicts {records pending} {
    variable rows
    variable currents
    variable held_limit
    set lines {}
    set failed 0
    foreach {row figure least unit} $rows {
        set worst [worst $records $figure $currents]
        set value [dict get $worst value]
        if {$value eq ""} {
            set text "$row: no figure at any judged point"
        } else {
            set text [format "%s: worst %.1f %s at %s, %s" $row $value $unit [dict get $worst corner] [dict get $worst iph]]
            if {[dict get $worst how] eq "bound"} { append text ", a bound from the loop gain at the last frequency" }
        }
        append text [format " (at least %g %s)" $least $unit]
        foreach point [dict get $worst held] {
            lassign $point corner iph rise
            append text [format ", no crossover at %s %s with the held gates rising %.2f dB (at most %g dB)" \
                $corner $iph $rise $held_limit]
        }
        if {[llength [dict get $worst unmeasured]] > 0} {
            append text ", not measured at [join [dict get $worst unmeasured] {, }]"
        }
        if {[meets $worst $least]} {
            lappend lines "$text: met"
        } elseif {"stability:$row" in $pending} {
            lappend lines "$text: missed, listed in signoff/pending"
        } else {
            lappend lines "$text: missed, not in signoff/pending"
            set failed 1
        }
    }
    return [list $failed $lines]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root $stability::root
    set options [dict create \
        --netlist [file join $root build signoff tia netlists tia.spice] \
        --limits  [file join $root signoff tia.limits.toml] \
        --config  [file join $root signoff tia.toml] \
        --pending [file join $root signoff pending] \
        --out     [file join $root build check stability extracted] \
        --jobs    2]
    if {[llength $argv] % 2 != 0} {
        puts stderr "stability: options take a value each ([join [dict keys $options] {, }])"
        exit 2
    }
    foreach {option value} $argv {
        if {![dict exists $options $option]} {
            puts stderr "stability: unknown option $option ([join [dict keys $options] {, }])"
            exit 2
        }
        dict set options $option $value
    }
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "stability: --jobs takes a whole number of at least 1, not '$jobs'"
        exit 2
    }
    set folder [file normalize [dict get $options --out]]
    set started [clock milliseconds]
    if {[catch {
        set corners [corners::conditions [corners::read_limits [dict get $options --limits]] \
            [corners::read_specs [dict get $options --config]]]
        lassign [stability::check $root [file normalize [dict get $options --netlist]] $corners $folder $jobs] count records
        stability::write [file join $folder stability.csv] $records
        lassign [stability::verdicts $records [corners::pending_keys [dict get $options --pending]]] failed verdicts
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "loop broken at $count input gates of [dict get $options --netlist]"
    puts ""
    puts [join [stability::table $records] "\n"]
    puts ""
    foreach line $verdicts { puts "stability: $line" }
    puts [format "stability: %s, %d points in %.1f s, %s" [expr {$failed ? "FAIL" : "PASS"}] \
        [llength $records] [expr {([clock milliseconds] - $started) / 1000.0}] [file join $folder stability.csv]]
    exit $failed
}
