# ============================================================================
# bench.tcl  runs a bench deck on a stand-in cell
# ============================================================================

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ----------------------------------------------------------------------------
# Deck text with its includes inlined
# ----------------------------------------------------------------------------
# Include paths count from the project's root, as signoff reads them.
proc bench::inline {path} {
    variable root
    set handle [open [file join $root $path] r]
    set lines [split [read $handle] "\n"]
    close $handle
    set text ""
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)} $line -> included]} {
            append text [inline $included]
        } else {
            append text $line\n
        }
    }
    return $text
}

# ----------------------------------------------------------------------------
# Deck in a run folder of its own
# ----------------------------------------------------------------------------
# The kit's .spiceinit goes beside the deck, and every control section
# starts by holding ngspice to one thread. Returns the "name = value" lines.
proc bench::simulate {text folder} {
    file mkdir $folder
    set text [regsub -line {^\.control$} $text ".control\nset num_threads=1"]
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $text
    close $handle

    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set status [catch {
        exec sh -c {cd "$1" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp} sh $folder 2>@1
    } output]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    if {$status != 0 || [regexp -nocase {error} $output]} {
        return -code error "ngspice failed in $folder"
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Deck on a stand-in
# ----------------------------------------------------------------------------
# The deck is assembled as signoff assembles it: title, supply parameter,
# cell file, then the bench body.
proc bench::run {deck cell folder} {
    variable root
    set lines [split [inline $deck] "\n"]
    set text "[lindex $lines 0]\n.param vdd=1.2\n.include [file join $root $cell]\n"
    append text [join [lrange $lines 1 end] "\n"]
    if {[catch {simulate $text $folder} figures]} {
        return -code error "ngspice failed on $deck with $cell"
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Deck on a cell netlist at one corner
# ----------------------------------------------------------------------------
# In the order of a schematic run of signoff, which also loads the kit's
# other corner libraries: title, the corner's MOS and rppd models, supply
# parameter and further lines, cell file, then the body.
proc bench::corner_run {deck netlist folder mos res {lines ""}} {
    set body [split [inline $deck] "\n"]
    set text "[lindex $body 0]\n.lib cornerMOSlv.lib mos_$mos\n.lib cornerRES.lib res_$res\n.temp 27\n"
    append text ".param vdd=1.2\n$lines.include $netlist\n[join [lrange $body 1 end] "\n"]"
    simulate $text $folder
}
