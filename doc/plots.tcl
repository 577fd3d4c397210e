#!/usr/bin/env tclsh
# ============================================================================
# plots.tcl  SVG plots of the characterisation runs
# ============================================================================

namespace eval plots {
    variable corners {tt ss_rwcs ss_rbcs ff_rwcs ff_rbcs}
    variable colours {#1f4e79 #c55a11 #7f6000 #548235 #7030a0 #2e75b6 #bf9000 #a5a5a5 #000000}
    variable width   520
    variable height  320
    variable left    70
    variable right   130
    variable top     30
    variable bottom  50
}

# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------
# Columns of a wrdata file as pairs of scale and value; returns one list of
# {x y} points for each pair
proc plots::read_pairs {path} {
    if {![file readable $path]} { error "plots: cannot read $path" }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} { error "plots: $path holds fewer than two points" }
    set series {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] % 2 != 0 || [llength $fields] == 0} {
            error "plots: $path:$number: [llength $fields] columns"
        }
        foreach field $fields {
            if {![string is double -strict $field]} { error "plots: $path:$number: cannot read '$field'" }
        }
        set k 0
        foreach {x y} $fields {
            lappend column($k) [list $x $y]
            incr k
        }
    }
    for {set k 0} {[info exists column($k)]} {incr k} { lappend series $column($k) }
    return $series
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
proc plots::map {value low high logarithmic} {
    if {$logarithmic} {
        return [expr {(log10($value) - log10($low)) / (log10($high) - log10($low))}]
    }
    return [expr {($value - $low) / double($high - $low)}]
}

# An SVG of the series, each a list of {x y}, with their labels; the axes
# are {low high logarithmic title} for x and y
proc plots::svg {title series labels xaxis yaxis generator} {
    variable colours
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    lassign $xaxis xlow xhigh xlog xtitle
    lassign $yaxis ylow yhigh ylog ytitle
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set lines [list "<!-- Written by $generator; do not edit. -->" \
        [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" font-family="sans-serif" font-size="11">} $width $height] \
        [format {<rect x="%d" y="%d" width="%d" height="%d" fill="none" stroke="#000"/>} $left $top $plot_width $plot_height] \
        [format {<text x="%d" y="18" font-size="13">%s</text>} $left $title] \
        [format {<text x="%g" y="%d" text-anchor="middle">%s</text>} [expr {$left + $plot_width / 2.0}] [expr {$height - 10}] $xtitle] \
        [format {<text x="14" y="%g" text-anchor="middle" transform="rotate(-90 14 %g)">%s</text>} \
            [expr {$top + $plot_height / 2.0}] [expr {$top + $plot_height / 2.0}] $ytitle]]

    # ticks
    foreach {axis low high logarithmic} [list x $xlow $xhigh $xlog y $ylow $yhigh $ylog] {
        set ticks {}
        if {$logarithmic} {
            for {set e [expr {int(floor(log10($low)))}]} {$e <= int(ceil(log10($high)))} {incr e} {
                set value [expr {pow(10.0, $e)}]
                if {$value >= $low * 0.999 && $value <= $high * 1.001} { lappend ticks $value }
            }
        } else {
            set step [expr {pow(10.0, floor(log10(($high - $low) / 4.0)))}]
            foreach factor {1 2 5 10} {
                if {($high - $low) / ($step * $factor) <= 6} { set step [expr {$step * $factor}]; break }
            }
            for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-12} {set value [expr {$value + $step}]} {
                lappend ticks $value
            }
        }
        foreach value $ticks {
            set fraction [map $value $low $high $logarithmic]
            if {$axis eq "x"} {
                set px [expr {$left + $fraction * $plot_width}]
                lappend lines [format {<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="#ddd"/>} $px $top $px [expr {$top + $plot_height}]]
                lappend lines [format {<text x="%.1f" y="%d" text-anchor="middle">%s</text>} $px [expr {$top + $plot_height + 15}] [format %g $value]]
            } else {
                set py [expr {$top + (1.0 - $fraction) * $plot_height}]
                lappend lines [format {<line x1="%d" y1="%.1f" x2="%d" y2="%.1f" stroke="#ddd"/>} $left $py [expr {$left + $plot_width}] $py]
                lappend lines [format {<text x="%d" y="%.1f" text-anchor="end">%s</text>} [expr {$left - 4}] [expr {$py + 4}] [format %g $value]]
            }
        }
    }

    # curves and their legend
    set k 0
    foreach points $series label $labels {
        set colour [lindex $colours [expr {$k % [llength $colours]}]]
        # a point within half a pixel of the last one drawn adds nothing
        set coordinates {}
        set last {}
        foreach point $points {
            lassign $point x y
            if {$x < $xlow || $x > $xhigh || ($xlog && $x <= 0) || ($ylog && $y <= 0)} { continue }
            set y [expr {min(max($y, $ylow), $yhigh)}]
            set px [expr {$left + [map $x $xlow $xhigh $xlog] * $plot_width}]
            set py [expr {$top + (1.0 - [map $y $ylow $yhigh $ylog]) * $plot_height}]
            if {$last ne "" && abs($px - [lindex $last 0]) < 0.5 && abs($py - [lindex $last 1]) < 0.5} { continue }
            set last [list $px $py]
            lappend coordinates [format "%.1f,%.1f" $px $py]
        }
        lappend lines [format {<polyline fill="none" stroke="%s" stroke-width="1.2" points="%s"/>} $colour [join $coordinates " "]]
        set ly [expr {$top + 10 + 15 * $k}]
        lappend lines [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="%s" stroke-width="2"/>} \
            [expr {$width - $right + 10}] $ly [expr {$width - $right + 30}] $ly $colour]
        lappend lines [format {<text x="%d" y="%d">%s</text>} [expr {$width - $right + 35}] [expr {$ly + 4}] $label]
        incr k
    }
    lappend lines "</svg>"
    return [join $lines "\n"]\n
}

proc plots::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------------------
# Plots of the datasheet
# ----------------------------------------------------------------------------
proc plots::all {runs out} {
    variable corners
    set generator "doc/plots.tcl from make characterise"

    # DC transfer and supply over the five corners
    set transfer {}
    set supply {}
    foreach corner $corners {
        lassign [read_pairs [file join $runs char_dc $corner char_dc.txt]] output current
        lappend transfer $output
        lappend supply [lmap point $current { list [lindex $point 0] [expr {[lindex $point 1] * 1e3}] }]
    }
    write [file join $out dc_transfer.svg] [svg "Output against photocurrent" $transfer $corners \
        {1e-6 1e-2 1 "photocurrent (A)"} {0 1.2 0 "out (V)"} $generator]
    write [file join $out supply.svg] [svg "Supply current against photocurrent" $supply $corners \
        {1e-6 1e-2 1 "photocurrent (A)"} {0 12 0 "supply current (mA)"} $generator]

    # transimpedance and phase at tt over nine photocurrents
    set currents {1uA 10uA 50uA 100uA 200uA 500uA 1mA 2mA 5mA}
    write [file join $out zt_tt.svg] [svg "Transimpedance at tt" \
        [read_pairs [file join $runs char_ac tt char_ac.txt]] $currents \
        {1e5 1e10 1 "frequency (Hz)"} {0 80 0 "|Zt| (dBohm)"} $generator]
    set phases [lmap points [read_pairs [file join $runs char_ac tt char_phase.txt]] {
        lmap point $points { list [lindex $point 0] [expr {[lindex $point 1] * 180.0 / acos(-1.0)}] }
    }]
    write [file join $out phase_tt.svg] [svg "Phase of the transimpedance at tt" $phases $currents \
        {1e5 1e10 1 "frequency (Hz)"} {-360 0 0 "phase (degrees)"} $generator]

    # input noise density over the five corners
    set noise {}
    foreach corner $corners {
        lappend noise [lindex [read_pairs [file join $runs char_noise $corner char_noise.txt]] 0]
    }
    write [file join $out noise.svg] [svg "Input noise current density at 1 uA" $noise $corners \
        {1e4 1e10 1 "frequency (Hz)"} {1 1000 1 "density (pA per root Hz)"} $generator]

    # pulse responses at tt, each over its own step
    set pulses {}
    foreach points [read_pairs [file join $runs char_pulse tt char_pulse.txt]] {
        set base [lindex $points [lsearch -real -index 0 -sorted -bisect $points 4.9e-9] 1]
        set top [lindex $points [lsearch -real -index 0 -sorted -bisect $points 105e-9] 1]
        lappend pulses [lmap point $points {
            list [expr {[lindex $point 0] * 1e9}] [expr {([lindex $point 1] - $base) / ($top - $base)}]
        }]
    }
    write [file join $out pulse_tt.svg] [svg "Output during and after 100 ns pulses at tt" $pulses \
        {10uA 100uA 1mA 5mA} {0 205 0 "time (ns)"} {-0.2 1.2 0 "out over its step"} $generator]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: plots.tcl RUNS OUT"
        exit 2
    }
    if {[catch {plots::all {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "plots: [llength [glob -nocomplain [file join [lindex $argv 1] *.svg]]] plots in [lindex $argv 1]"
}
