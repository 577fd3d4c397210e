# ============================================================================
# verify.tcl  pulse bench on the schematic of a candidate
# ============================================================================

namespace eval verify {
    variable corners    {ss_rbcs ss_rwcs ff_rwcs}
    variable amplitudes {10u 20u 50u 100u 200u 500u 1m 2m 5m}
    variable deck       benches/pulse.sp
    variable jobs       2
}

# ----------------------------------------------------------------------------
# Pulse rows of the sign-off configuration
# ----------------------------------------------------------------------------
# Every [[spec]] whose figure is pulse.NAME, as name, figure, sense and limit
proc verify::rows {path} {
    set rows {}
    foreach spec [corners::read_specs $path] {
        if {![dict exists $spec figure] || ![string match pulse.* [dict get $spec figure]]} { continue }
        set sense [expr {[dict exists $spec max] ? "max" : "min"}]
        if {![dict exists $spec $sense] || ![string is double -strict [dict get $spec $sense]]} {
            error "verify: $path: pulse row [dict get $spec name] has no limit"
        }
        lappend rows [list [dict get $spec name] [string range [dict get $spec figure] 6 end] \
            $sense [dict get $spec $sense]]
    }
    if {[llength $rows] == 0} { error "verify: $path has no pulse row" }
    return $rows
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# Deck text as a schematic run of the sign-off reads it: title, the
# corner's MOS and rppd libraries, supply, cell, then the bench body with
# its amplitude. The bench's KLU option is dropped, because on the
# schematic's small matrix the default solver took 2.1 s where KLU took 3.6.
proc verify::deck_text {root netlist corner amplitude} {
    variable deck
    set path [file join $root $deck]
    if {![file readable $path]} { error "verify: cannot read $path" }
    if {![file readable $netlist]} { error "verify: cannot read $netlist" }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    lassign [split $corner _] mos res
    set res [expr {$res eq "" ? "typ" : [string range $res 1 end]}]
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
    return [join [list [lindex $lines 0] ".lib cornerMOSlv.lib mos_$mos" ".lib cornerRES.lib res_$res" \
        ".temp 27" ".param vdd=1.2" ".include $netlist" {*}$body] "\n"]\n
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Every corner and amplitude in a run folder of its own, two ngspice runs
# at a time, one thread each. Returns a dict corner amplitude figure value.
proc verify::run {root sizing_path folder} {
    variable corners
    variable amplitudes
    variable jobs
    global env
    if {![file readable $sizing_path]} { error "verify: cannot read $sizing_path" }
    # ngspice runs inside each run folder, so every path it reads is absolute
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder tia.spice]
    if {[catch {exec tclsh [file join $root netlist tia.tcl] $sizing_path $netlist 2>@1} message]} {
        error "verify: netlist/tia.tcl failed: $message"
    }
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} { error "verify: cannot read $spiceinit" }
    set runs {}
    foreach corner $corners {
        foreach amplitude $amplitudes {
            set run [file join $folder ${corner}_$amplitude]
            file mkdir $run
            set handle [open [file join $run run.sp] w]
            puts -nonewline $handle [deck_text $root $netlist $corner $amplitude]
            close $handle
            file copy -force $spiceinit $run
            lappend runs $run
        }
    }
    run_folders $runs $jobs

    set figures [dict create]
    foreach corner $corners {
        foreach amplitude $amplitudes {
            set run [file join $folder ${corner}_$amplitude]
            dict set figures $corner $amplitude [read_run $run]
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
# Each pulse row at each corner: the worst figure over the amplitudes, its
# amplitude, and the shortfall after the calibrated extraction shift where
# that shift hurts the row. Returns a list of records
# {row corner amplitude value margin short}; short > 0 is a miss.
proc verify::judge {figures rows calibration} {
    set records {}
    dict for {corner by_amplitude} $figures {
        foreach spec $rows {
            lassign $spec row figure sense limit
            set worst ""
            set at ""
            dict for {amplitude values} $by_amplitude {
                if {![dict exists $values $figure]} {
                    error "verify: no $figure at $corner, $amplitude"
                }
                set value [dict get $values $figure]
                if {$worst eq "" || ($sense eq "max" ? $value > $worst : $value < $worst)} {
                    set worst $value
                    set at $amplitude
                }
            }
            set margin 0.0
            if {[dict exists $calibration $row $corner]} {
                set shift [dict get $calibration $row $corner extracted_shift]
                set hurt [expr {$sense eq "max" ? $shift : -$shift}]
                if {$hurt > 0.0} { set margin $hurt }
            }
            set short [expr {$sense eq "max" ? $worst + $margin - $limit : $limit + $margin - $worst}]
            lappend records [list $row $corner $at $worst $margin $short]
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
