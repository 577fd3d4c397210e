# ============================================================================
# sizing.tcl  reads and checks a key and value sizing file
# ============================================================================

namespace eval sizing {
    # Devices of each block, and those a sizing may leave out with all keys
    variable devices
    variable optional
    array set devices {
        tia {
            mn1   mos    mp1   mos    mn2   mos    mp2   mos    mcomp mos
            mbn1  mos    mbn2  mos    mbp1  mos    mbp2  mos
            rf    res    rbn   res    rbp   res
        }
        comparator {
            rbias res    mbias mos    mtail mos
            minp  mos    mdum  mos    mload mos    mmir  mos
            mpd   mos    mpm   mos
            mi1n  mos    mi1p  mos    mi2n  mos    mi2p  mos
            mi3n  mos    mi3p  mos
        }
    }
    array set optional {
        tia        {mcc mos}
        comparator {}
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

proc sizing::blocks {} {
    variable devices
    return [lsort [array names devices]]
}

proc sizing::devices {{block tia}} {
    variable devices
    if {![info exists devices($block)]} {
        error "sizing: unknown block '$block', expected one of [join [blocks] {, }]"
    }
    return $devices($block)
}

proc sizing::keys {{block tia}} {
    return [device_keys [devices $block]]
}

# ----------------------------------------------------------------------------
# Read a file into a dict, or raise a one-line error
# ----------------------------------------------------------------------------
proc sizing::read {path {block tia}} {
    variable optional
    set required [keys $block]
    set extra $optional($block)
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
        if {$key ni $required && $key ni [device_keys $extra]} {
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
    foreach {name kind} $extra {
        set given {}
        set missing {}
        foreach key [device_keys [list $name $kind]] {
            if {[dict exists $values $key]} { lappend given $key } else { lappend missing $key }
        }
        if {[llength $given] > 0 && [llength $missing] > 0} {
            error "sizing: $path: [join $given {, }] without [join $missing {, }]"
        }
    }

    foreach key $required {
        if {![dict exists $values $key]} {
            error "sizing: $path: missing key $key"
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# Instances that share one device's keys
# ----------------------------------------------------------------------------
# Each drawn instance gets keys of its own, which the netlist and the layout
# both read, so that the two always agree instance by instance.
proc sizing::instances {values key names} {
    foreach name $names {
        foreach part {w l nf} {
            dict set values ${name}_$part [dict get $values ${key}_$part]
        }
    }
    return $values
}
