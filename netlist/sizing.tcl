# ============================================================================
# sizing.tcl  reads and checks a key and value sizing file
# ============================================================================

namespace eval sizing {
    variable devices {
        mn1   mos    mp1   mos    mn2   mos    mp2   mos    mcomp mos
        mbn1  mos    mbn2  mos    mbp1  mos    mbp2  mos
        rf    res    rbn   res    rbp   res
    }

    # Devices that a sizing may leave out, with all of their keys
    variable optional {
        mcc   mos
    }
}

# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------
proc sizing::device_keys {devices} {
    set keys {}
    foreach {name kind} $devices {
        lappend keys ${name}_w ${name}_l
        if {$kind eq "mos"} { lappend keys ${name}_nf }
    }
    return $keys
}

proc sizing::keys {} {
    variable devices
    return [device_keys $devices]
}

# ----------------------------------------------------------------------------
# Read a file into a dict, or raise a one-line error
# ----------------------------------------------------------------------------
proc sizing::read {path} {
    variable optional
    if {![file readable $path]} {
        error "sizing: cannot read $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set values [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[llength $line] != 2} {
            error "sizing: $path:$number: expected 'key value', got '$line'"
        }
        lassign $line key value
        if {[dict exists $values $key]} {
            error "sizing: $path:$number: $key given twice"
        }
        if {$key ni [keys] && $key ni [device_keys $optional]} {
            error "sizing: $path:$number: unknown key $key"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "sizing: $path:$number: $key is not a positive number: '$value'"
        }
        if {[string match *_nf $key] && ![string is integer -strict $value]} {
            error "sizing: $path:$number: $key is not a whole number: '$value'"
        }
        dict set values $key $value
    }

    # an optional device comes with all of its keys or none
    foreach {name kind} $optional {
        set given {}
        set missing {}
        foreach key [device_keys [list $name $kind]] {
            if {[dict exists $values $key]} { lappend given $key } else { lappend missing $key }
        }
        if {[llength $given] > 0 && [llength $missing] > 0} {
            error "sizing: $path: [join $given {, }] without [join $missing {, }]"
        }
    }

    foreach key [keys] {
        if {![dict exists $values $key]} {
            error "sizing: $path: missing key $key"
        }
    }
    return $values
}
