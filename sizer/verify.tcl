# ============================================================================
# verify.tcl  pulse bench and loop gain on the schematic of a candidate
# ============================================================================

namespace eval verify {
    variable corners     {ss_rbcs ss_rwcs ff_rwcs}
    variable amplitudes  {10u 20u 50u 100u 200u 500u 1m 2m 5m}
    variable deck        benches/tia/pulse.sp
    variable jobs        2
    variable loop_header {row,corner,iph,schematic,margin,shortfall,how,verdict}
}

# The stability check sources this file in turn, so it is read only once
if {![namespace exists ::stability]} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] checks stability.tcl]
}

# ----------------------------------------------------------------------------
# Pulse rows of the sign-off configuration
# ----------------------------------------------------------------------------
# Every [[spec]] whose figure is pulse.NAME, as name, figure, sense, limit
# and whether it is a crossing row (its `at` names temp or vdd)
proc verify::rows {path} {
    set rows {}
    foreach spec [corners::read_specs $path] {
        if {![dict exists $spec figure] || ![string match pulse.* [dict get $spec figure]]} { continue }
        set sense [expr {[dict exists $spec max] ? "max" : "min"}]
        if {![dict exists $spec $sense] || ![string is double -strict [dict get $spec $sense]]} {
            error "verify: $path: pulse row [dict get $spec name] has no limit"
        }
        set crossing 0
        if {[dict exists $spec at]} {
            if {[catch {corners::inline_table [dict get $spec at]} at]} {
                error "verify: $path: pulse row [dict get $spec name]: $at"
            }
            set crossing [expr {[dict exists $at temp] || [dict exists $at vdd]}]
        }
        lappend rows [list [dict get $spec name] [string range [dict get $spec figure] 6 end] \
            $sense [dict get $spec $sense] $crossing]
    }
    if {[llength $rows] == 0} { error "verify: $path has no pulse row" }
    return $rows
}

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
# Condition of a corner named process_rRES (or a bare process, with the
# typical resistors) at 27 C and 1.2 V, as corners::conditions gives it
proc verify::corner_condition {name} {
    lassign [split $name _] process res
    set res [expr {$res eq "" ? "typ" : [string range $res 1 end]}]
    dict create name $name corner $name process $process res $res temp 27 vdd 1.2 rows {} crossing 0
}

# The pulse corners, then every crossing that holds a pulse row
proc verify::conditions {limits specs} {
    variable corners
    set all [corners::conditions $limits $specs]
    set pulse {}
    foreach spec $specs {
        if {[dict exists $spec figure] && [string match pulse.* [dict get $spec figure]]} {
            lappend pulse [dict get $spec name]
        }
    }
    set chosen {}
    foreach name $corners {
        set found {}
        foreach condition $all {
            if {![dict get $condition crossing] && [dict get $condition name] eq $name} { set found $condition }
        }
        if {$found eq ""} { error "verify: the limits file has no corner $name" }
        lappend chosen $found
    }
    foreach condition $all {
        if {![dict get $condition crossing]} { continue }
        foreach row [dict get $condition rows] {
            if {$row in $pulse} {
                lappend chosen $condition
                break
            }
        }
    }
    return $chosen
}

# The condition of the list with a name; with no list, a corner at 27 C
proc verify::find {conditions name} {
    if {[llength $conditions] == 0} { return [corner_condition $name] }
    foreach condition $conditions {
        if {[dict get $condition name] eq $name} { return $condition }
    }
    error "verify: figures at $name, which is none of the conditions ([join [lmap c $conditions {dict get $c name}] {, }])"
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# Deck text as a schematic run of the sign-off reads it: title, the
# condition's MOS and rppd libraries, temperature, supply, cell, then the
# bench body with its amplitude. The bench's KLU option is dropped, because
# on the schematic's small matrix the default solver took 2.1 s where KLU
# took 3.6.
proc verify::deck_text {root netlist condition amplitude} {
    variable deck
    foreach key {process res temp vdd} {
        if {[catch {dict exists $condition $key} found] || !$found} {
            error "verify: the condition has no $key"
        }
    }
    foreach key {temp vdd} {
        if {![string is double -strict [dict get $condition $key]]} {
            error "verify: the condition has $key '[dict get $condition $key]'"
        }
    }
    set path [file join $root $deck]
    if {![file readable $path]} { error "verify: cannot read $path" }
    if {![file readable $netlist]} { error "verify: cannot read $netlist" }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set body {}
    set found 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.options\s+klu\s*$} $line]} {
            continue
        } elseif {[regexp {^\.param\s+amp\s*=} $line]} {
            set line ".param amp = $amplitude"
            set found 1
        } elseif {[regexp {^\.include\s+(\S+)} $line -> included]} {
            set line ".include [file join $root $included]"
        } elseif {$line eq ".control"} {
            set line ".control\nset num_threads=1"
        }
        lappend body $line
    }
    if {!$found} { error "verify: $path sets no amp" }
    return [join [list [lindex $lines 0] ".lib cornerMOSlv.lib mos_[dict get $condition process]" \
        ".lib cornerRES.lib res_[dict get $condition res]" ".temp [dict get $condition temp]" \
        ".param vdd=[dict get $condition vdd]" ".include $netlist" {*}$body] "\n"]\n
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Schematic netlist of a sizing, written into an empty folder; ngspice runs
# inside run folders below it, so the folder is made absolute
proc verify::netlist {root sizing_path folder} {
    if {![file readable $sizing_path]} { error "verify: cannot read $sizing_path" }
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder tia.spice]
    if {[catch {exec tclsh [file join $root netlist tia.tcl] $sizing_path $netlist 2>@1} message]} {
        error "verify: netlist/tia.tcl failed: $message"
    }
    return $netlist
}

# Every condition and amplitude in a run folder of its own, two ngspice
# runs at a time, one thread each; without conditions, the pulse corners
# at 27 C. Returns a dict condition amplitude figure value.
proc verify::run {root sizing_path folder {conditions {}}} {
    variable corners
    variable amplitudes
    variable jobs
    global env
    if {[llength $conditions] == 0} {
        set conditions [lmap name $corners { corner_condition $name }]
    }
    set netlist [netlist $root $sizing_path $folder]
    set folder [file dirname $netlist]
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} { error "verify: cannot read $spiceinit" }
    set runs {}
    foreach condition $conditions {
        foreach amplitude $amplitudes {
            set run [file join $folder [dict get $condition name]_$amplitude]
            file mkdir $run
            set handle [open [file join $run run.sp] w]
            puts -nonewline $handle [deck_text $root $netlist $condition $amplitude]
            close $handle
            file copy -force $spiceinit $run
            lappend runs $run
        }
    }
    run_folders $runs $jobs

    set figures [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        foreach amplitude $amplitudes {
            dict set figures $name $amplitude [read_run [file join $folder ${name}_$amplitude]]
        }
    }
    return $figures
}

# ngspice on run.sp in each folder, jobs at a time, one thread each; the
# output goes to out.txt and the exit status to status.txt, which the
# readers judge
proc verify::run_folders {folders jobs} {
    set list [file join [file dirname [lindex $folders 0]] runs.txt]
    set handle [open $list w]
    puts $handle [join $folders "\n"]
    close $handle
    catch {exec sh -c {xargs -P "$2" -I @ sh -c 'cd "@" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > out.txt 2>&1; echo $? > status.txt' < "$1"} \
        sh $list $jobs 2>@1}
}

# Printed output of a folder that run_folders ran; a missing file, a
# non-zero exit or a line that names an error fails, the message led by who
proc verify::run_output {folder who} {
    foreach name {out.txt status.txt} {
        if {![file readable [file join $folder $name]]} { error "$who: $folder has no $name" }
    }
    set handle [open [file join $folder status.txt] r]
    set status [string trim [read $handle]]
    close $handle
    set handle [open [file join $folder out.txt] r]
    set output [read $handle]
    close $handle
    if {$status ne "0" || [regexp -nocase -line {^.*error.*$} $output]} {
        error "$who: ngspice failed in $folder"
    }
    return $output
}

# Figures of one run; a failed run, an error line or a figure that is not a
# number fails
proc verify::read_run {run} {
    set output [run_output $run verify]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^\s*(\w+_(?:pct|mv))\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { error "verify: $run: cannot read '$line'" }
            dict set figures $name $value
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------
# Whether a pulse row of rows is judged at a condition: a crossing holds
# only the rows that name it, and a corner at its own temperature and
# supply every row but the crossing rows
proc verify::judged {condition spec} {
    if {[dict get $condition crossing]} { return [corners::holds $condition [lindex $spec 0]] }
    return [expr {[lindex $spec 4] ne "1"}]
}

# Each pulse row at each condition that judges it: the worst figure over
# the amplitudes, its amplitude, and the shortfall after the calibrated
# extraction shift at that condition where that shift hurts the row.
# Without conditions, every condition of the figures is a corner. Returns a
# list of records {row condition amplitude value margin short}; short > 0
# is a miss.
proc verify::judge {figures rows calibration {conditions {}}} {
    foreach condition $conditions {
        if {![dict exists $figures [dict get $condition name]]} {
            error "verify: no pulse figures at [dict get $condition name]"
        }
    }
    set records {}
    dict for {name by_amplitude} $figures {
        set condition [find $conditions $name]
        foreach spec $rows {
            if {![judged $condition $spec]} { continue }
            lassign $spec row figure sense limit
            set worst ""
            set at ""
            dict for {amplitude values} $by_amplitude {
                if {![dict exists $values $figure]} {
                    error "verify: no $figure at $name, $amplitude"
                }
                set value [dict get $values $figure]
                if {$worst eq "" || ($sense eq "max" ? $value > $worst : $value < $worst)} {
                    set worst $value
                    set at $amplitude
                }
            }
            # a crossing with no record of its own takes the shift of the
            # row of the same figure at its own corner, until a sign-off
            # there calibrates it
            set margin 0.0
            set entry ""
            if {[dict exists $calibration $row $name]} {
                set entry [dict get $calibration $row $name]
            } elseif {[dict get $condition crossing]} {
                foreach other $rows {
                    if {[lindex $other 1] eq $figure && [lindex $other 4] ne "1"
                            && [dict exists $calibration [lindex $other 0] [dict get $condition corner]]} {
                        set entry [dict get $calibration [lindex $other 0] [dict get $condition corner]]
                    }
                }
            }
            if {$entry ne ""} {
                set shift [dict get $entry extracted_shift]
                set hurt [expr {$sense eq "max" ? $shift : -$shift}]
                if {$hurt > 0.0} { set margin $hurt }
            }
            set short [expr {$sense eq "max" ? $worst + $margin - $limit : $limit + $margin - $worst}]
            lappend records [list $row $name $at $worst $margin $short]
        }
    }
    return $records
}

proc verify::misses {records} {
    lmap record $records { if {[lindex $record 5] > 0.0} { set record } else { continue } }
}

# Lines of the verification file
proc verify::text {records generator} {
    set lines [list "# Written by $generator; do not edit." "row,corner,amplitude,schematic,margin,shortfall,verdict"]
    foreach record $records {
        lassign $record row corner amplitude value margin short
        lappend lines [join [list $row $corner $amplitude [format %.5g $value] [format %.4g $margin] \
            [format %.4g $short] [expr {$short > 0.0 ? "missed" : "met"}]] ,]
    }
    return [join $lines "\n"]\n
}

# ----------------------------------------------------------------------------
# Loop margins
# ----------------------------------------------------------------------------
# The stability check on the schematic of a sizing at every condition
# given, its table written into the folder and judged by loop_judge
proc verify::loop {root sizing_path folder conditions calibration {jobs 2}} {
    set netlist [netlist $root $sizing_path $folder]
    set folder [file dirname $netlist]
    lassign [stability::check $root $netlist $conditions [file join $folder stability] $jobs] count records
    set table [file join $folder stability.csv]
    stability::write $table $records
    return [loop_judge [stability::read_table $table] $conditions $calibration]
}

# Extraction shift of a loop row at a condition where it hurts the row: a
# shift below zero lowers a margin. The absolute shift is taken, as for the
# pulse rows. A crossing with no record of its own yet takes the record of
# the row at its own corner, as the search and the pulse verdict do, since
# the shift of a crossing is measured only after its first sign-off.
proc verify::loop_margin {calibration conditions row condition} {
    set names [list [dict get $condition name]]
    if {![dict exists $calibration $row [lindex $names 0]] && [dict get $condition crossing]} {
        set names [list [dict get $condition corner]]
    }
    set margin 0.0
    foreach name $names {
        if {![dict exists $calibration $row $name]} { continue }
        set shift [expr {[dict exists $calibration $row $name extracted_shift] ?
            [dict get $calibration $row $name extracted_shift] : ""}]
        if {![string is double -strict $shift]} {
            error "verify: the calibration of $row at $name has extracted shift '$shift'"
        }
        if {-$shift > $margin} { set margin [expr {-$shift}] }
    }
    return $margin
}

# Each loop row at each condition on its worst over the judged
# photocurrents, by the rule of stability::meets with the margin added to
# the least value. A point left unmeasured misses first, then a held-gates
# rise over its limit (judged bare, since the shifts are degrees and dB of
# margin), then a measured or bound figure short of the least value and its
# margin; a condition whose every judged point has no crossover shows its
# greatest held-gates rise. Every judged photocurrent of every condition
# must be in the records. Returns a list of records
# {row condition iph value margin short how}, with short > 0 a miss (Inf for
# an unmeasured point) and how measured, bound, held or unmeasured.
proc verify::loop_judge {records conditions calibration} {
    set results {}
    foreach condition $conditions {
        set name [dict get $condition name]
        set mine [lmap record $records { expr {[dict get $record corner] eq $name ? $record : [continue]} }]
        set points [lmap record $mine { dict get $record iph }]
        foreach iph $stability::currents {
            if {$iph ni $points} { error "verify: the stability table has no point at $name, $iph" }
        }
        foreach {row figure least unit} $stability::rows {
            set worst [stability::worst $mine $figure $stability::currents]
            set margin [loop_margin $calibration $conditions $row $condition]
            set held {}
            foreach point [dict get $worst held] {
                if {$held eq "" || [lindex $point 2] > [lindex $held 2]} { set held $point }
            }
            if {[llength [dict get $worst unmeasured]] > 0} {
                set record [list $row $name [lindex [dict get $worst unmeasured] 0 1] "" $margin Inf unmeasured]
            } elseif {$held ne "" && ([lindex $held 2] > $stability::held_limit || [dict get $worst value] eq "")} {
                set record [list $row $name [lindex $held 1] "" $margin \
                    [expr {[lindex $held 2] - $stability::held_limit}] held]
            } else {
                set value [dict get $worst value]
                set record [list $row $name [dict get $worst iph] $value $margin \
                    [expr {$least + $margin - $value}] [dict get $worst how]]
            }
            lappend results $record
        }
    }
    return $results
}

# Lines of the loop verification file
proc verify::loop_text {records generator} {
    variable loop_header
    set lines [list "# Written by $generator; do not edit." $loop_header]
    foreach record $records {
        lassign $record row condition iph value margin short how
        lappend lines [join [list $row $condition $iph [expr {$value eq "" ? "" : [format %.5g $value]}] \
            [format %.4g $margin] [format %.4g $short] $how [expr {$short > 0.0 ? "missed" : "met"}]] ,]
    }
    return [join $lines "\n"]\n
}
