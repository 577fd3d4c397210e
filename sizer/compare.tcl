#!/usr/bin/env tclsh
# ============================================================================
# compare.tcl  predicted against simulated figures of one sizing
# ============================================================================

namespace eval compare {
    # Figure, name in the table, unit, how the difference is taken and the
    # difference past which the model must be looked at again
    variable figures {
        ac.zt_dbohm      gain      dBohm  dB  0.5
        ac.bw_mhz        bandwidth MHz    %   15
        ac.peak_db       peaking   dB     dB  0.5
        cin.cin_pf       Cin       pF     %   10
        noise.in_rms_na  noise     nA     %   10
        dc.slope_min_ohm slope     ohm    %   10
        dc.headroom_mv   headroom  mV     %   10
        op.idd_ma        supply    mA     %   10
    }
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# Conditions of a lone corner at 27 C and 1.2 V, as corners::conditions
# gives the corners of the limits file
proc compare::at_corner {name} {
    list [dict create name $name corner $name temp 27 vdd 1.2 rows {} crossing 0]
}

# Condition of a place in a values file or a printed line, such as
# "ss_rbcs", "ss_rbcs temp=-40.0" or "ss_rbcs amp=5m temp=125 vdd=1.08":
# the condition of the named corner at the temperature and supply that the
# place sets, else at the corner's own. Returns the condition's name (""
# for none), the place's other keys and the corner it names. The conditions
# must hold the corner of every crossing among them. A place of other words
# (a mismatch sample) names no condition; a temperature or supply that is
# not a number fails.
proc compare::place {where conditions} {
    set words [split $where " "]
    set corner [lindex $words 0]
    set at [dict create]
    set others [dict create]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} { return [list "" {} $corner] }
        if {$key ni {temp vdd}} {
            dict set others $key $value
        } elseif {[string is double -strict $value]} {
            dict set at $key $value
        } else {
            error "compare: cannot read the place '$where'"
        }
    }
    foreach condition $conditions {
        if {![dict get $condition crossing] && [dict get $condition name] eq $corner} {
            set at [dict merge [dict filter $condition key temp vdd] $at]
        }
    }
    if {[dict size $at] == 2} {
        foreach condition $conditions {
            if {[dict get $condition corner] eq $corner && [dict get $condition temp] == [dict get $at temp]
                    && [dict get $condition vdd] == [dict get $at vdd]} {
                return [list [dict get $condition name] $others $corner]
            }
        }
    }
    return [list "" $others $corner]
}

# Figures that `signoff sim` printed at one condition, from lines such as
# "ac tt: zt_1mhz=62.111, bw_mhz=432.98" or "dc ss_rbcs temp=-40.0: ...";
# lines at another condition of the same corner, at a photocurrent or of a
# mismatch sample are left out, and a line at another corner fails.
# Without conditions, the condition is a corner at 27 C and 1.2 V.
proc compare::read_sim {path corner {conditions {}}} {
    if {[llength $conditions] == 0} { set conditions [at_corner $corner] }
    set base ""
    foreach condition $conditions {
        if {[dict get $condition name] eq $corner} { set base [dict get $condition corner] }
    }
    if {$base eq ""} { error "compare: $corner is none of the conditions" }
    if {![file readable $path]} { error "compare: cannot read $path" }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^([a-z0-9_]+) ([a-z0-9_]+(?: [a-z0-9_]+=[^\s:,]+)*): (.*)$} $line -> bench where rest]} { continue }
        lassign [place $where $conditions] name others named
        if {$named ne $base} {
            error "compare: $path:$number: a run at $where where $corner was asked for"
        }
        if {$name ne $corner || [dict size $others] > 0} { continue }
        foreach pair [split $rest ,] {
            set pair [string trim $pair]
            if {![regexp {^([a-z0-9_]+)=(\S+)$} $pair -> figure value] || ![string is double -strict $value]} {
                error "compare: $path:$number: cannot read '$pair'"
            }
            dict set values $bench.$figure $value
        }
    }
    return $values
}

# The three forms of every figure at every corner of a predictions file;
# rows of no corner, worst-corner rows and rows not predicted, which name
# all or a list of conditions, are left out
proc compare::read_predictions {path} {
    if {![file readable $path]} { error "compare: cannot read $path" }
    set handle [open $path r]
    set lines [split [read -nonewline $handle] "\n"]
    close $handle
    if {[string first "# Written by sizer/size.tcl" [lindex $lines 0]] != 0} {
        error "compare: $path is not a predictions file of sizer/size.tcl"
    }
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#" || [string match row,* $line]} { continue }
        set fields [split $line ,]
        if {[llength $fields] != 9} {
            error "compare: $path:$number: [llength $fields] fields where 9"
        }
        lassign $fields row figure unit corner document two_pole refined limit verdict
        if {$corner eq "all" || [string match "worst *" $corner] || [string match "not predicted*" $verdict]} { continue }
        foreach value [list $document $two_pole $refined] {
            if {$value ne "" && ![string is double -strict $value]} {
                error "compare: $path:$number: cannot read '$value'"
            }
        }
        if {$refined eq ""} {
            error "compare: $path:$number: no refined figure for $figure at $corner"
        }
        dict set values $figure $corner [dict create document $document two_pole $two_pole refined $refined]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Differences
# ----------------------------------------------------------------------------
proc compare::difference {kind predicted simulated} {
    if {$predicted eq ""} { return "" }
    if {$kind eq "dB"} { return [expr {$predicted - $simulated}] }
    return [expr {100.0 * ($predicted / $simulated - 1.0)}]
}

proc compare::show {kind value} {
    if {$value eq ""} { return "-" }
    if {$kind eq "dB"} { return [format "%+.2f dB" $value] }
    return [format "%+.1f %%" $value]
}

proc compare::number {value} {
    if {$value eq ""} { return "-" }
    return [format %.4g $value]
}

# Markdown table of one corner and the figures past their mark
proc compare::corner_table {predictions simulated corner} {
    variable figures
    set lines [list "| figure | simulated | refined | difference | two-pole | difference | document | difference |" \
        "|--------|-----------|---------|------------|----------|------------|----------|------------|"]
    set past {}
    foreach {figure name unit kind mark} $figures {
        if {![dict exists $simulated $figure]} {
            error "compare: no simulated $figure at $corner"
        }
        if {![dict exists $predictions $figure $corner]} {
            error "compare: no predicted $figure at $corner"
        }
        set sim [dict get $simulated $figure]
        set forms [dict get $predictions $figure $corner]
        set refined [dict get $forms refined]
        set two_pole [dict get $forms two_pole]
        set document [dict get $forms document]
        set off [difference $kind $refined $sim]
        if {abs($off) > $mark} { lappend past "$name $corner [show $kind $off]" }
        lappend lines "| $name ($unit) | [number $sim] | [number $refined] | [show $kind $off] |\
            [number $two_pole] | [show $kind [difference $kind $two_pole $sim]] |\
            [number $document] | [show $kind [difference $kind $document $sim]] |"
    }
    return [list [join $lines "\n"] $past]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: compare.tcl PREDICTIONS FOLDER CORNER..."
        exit 2
    }
    set corners [lassign $argv predictions_path folder]
    if {[catch {
        set predictions [compare::read_predictions $predictions_path]
        set past {}
        foreach corner $corners {
            set simulated [compare::read_sim [file join $folder $corner.txt] $corner]
            lassign [compare::corner_table $predictions $simulated $corner] table misses
            puts "$corner\n\n$table\n"
            lappend past {*}$misses
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    if {[llength $past] > 0} {
        puts "past the mark: [join $past {; }]"
    } else {
        puts "past the mark: none"
    }
}
