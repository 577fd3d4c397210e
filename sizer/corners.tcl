# ============================================================================
# corners.tcl  corners, limits and stated loads read from their files
# ============================================================================

package provide cabsize::corners 1.0

namespace eval corners {
    variable processes   {tt ff ss sf fs}
    variable resistors   {typ bcs wcs}
    variable loads       {c_pd c_esd c_pad c_load}

    # Figures the sizer predicts, and those it leaves to the sign-off
    variable predicted {
        ac.zt_dbohm       gain
        ac.bw_mhz         bandwidth
        ac.peak_db        peaking
        noise.in_rms_na   noise
        dc.slope_min_ohm  slope
        dc.headroom_mv    headroom
        op.idd_ma         supply
    }
    variable not_predicted {
        tia.area_um2       "layout area known after layout"
        step.ring_low_pct  "settling is a transient the model does not solve"
        step.ring_high_pct "settling is a transient the model does not solve"
        dc10.slope_min_ohm "transfer beyond the 5 mA end of the model's DC grid"
        dc10.headroom_mv   "transfer beyond the 5 mA end of the model's DC grid"
        dr.dr_db           "dynamic range needs the transfer beyond 5 mA"
        ac_high.peak_db    "peaking at 5 mA is outside the model's small-signal point"
    }
}

# ----------------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------------
# The subset of TOML that the limits file uses: tables of arrays, keys with
# strings, numbers, booleans, inline tables and arrays kept as text
proc corners::read_limits {path} {
    if {![file readable $path]} {
        error "limits: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set corners {}
    set specs {}
    set section top
    set entry {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[(corner|spec)\]\]$} $line -> kind]} {
            if {$section eq "corner"} { lappend corners $entry }
            if {$section eq "spec"} { lappend specs $entry }
            set section $kind
            set entry [dict create line $number]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "limits: $path:$number: cannot read '$line'"
        }
        set value [string trim $value]
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {$value in {true false}} {
        } elseif {[string is double -strict $value]} {
        } elseif {[regexp {^[\[\{].*[\]\}]$} $value]} {
        } else {
            error "limits: $path:$number: cannot read the value of $key: '$value'"
        }
        if {$section ne "top"} { dict set entry $key $value }
    }
    if {$section eq "corner"} { lappend corners $entry }
    if {$section eq "spec"} { lappend specs $entry }
    if {[llength $corners] == 0} {
        error "limits: $path holds no corner"
    }
    return [dict create corners [lmap corner $corners {check_corner $path $corner}] \
        specs [lmap spec $specs {check_spec $path $spec}]]
}

# Every [[spec]] of a sign-off configuration and of the files it includes,
# in order, as dicts of its keys with quotes taken off; stretch and samples
# default to false and 0. Include paths count from the project's root.
proc corners::read_specs {path} {
    if {![file readable $path]} { error "specs: cannot read $path" }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set specs {}
    set entry {}
    set in_spec 0
    foreach line [concat $lines {{[[end]]}}] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend specs {*}[read_specs [file join [file dirname [file dirname $path]] $included]]
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> section]} {
            if {$in_spec} { lappend specs $entry }
            set entry [dict create stretch false samples 0 unit "" about ""]
            set in_spec [expr {$section eq "spec"}]
            continue
        }
        if {$in_spec && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {[regexp {^"(.*)"$} $value -> text]} { set value $text }
            dict set entry $key $value
        }
    }
    return $specs
}

proc corners::check_corner {path corner} {
    variable processes
    variable resistors
    set number [dict get $corner line]
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "limits: $path:$number: corner has no $key"
        }
    }
    set name [dict get $corner name]
    if {[dict get $corner process] ni $processes} {
        error "limits: $path:$number: corner $name has process '[dict get $corner process]', which has no tables ([join $processes {, }])"
    }
    if {![dict exists $corner res]} { dict set corner res typ }
    if {[dict get $corner res] ni $resistors} {
        error "limits: $path:$number: corner $name has resistor corner '[dict get $corner res]' ([join $resistors {, }])"
    }
    if {![string is double -strict [dict get $corner vdd]]} {
        error "limits: $path:$number: corner $name has vdd '[dict get $corner vdd]'"
    }
    if {![string is double -strict [dict get $corner temp]]} {
        error "limits: $path:$number: corner $name has temp '[dict get $corner temp]'"
    }
    return $corner
}

proc corners::check_spec {path spec} {
    set number [dict get $spec line]
    if {![dict exists $spec name]} {
        error "limits: $path:$number: row has no name"
    }
    if {![dict exists $spec figure]} {
        error "limits: $path:$number: row [dict get $spec name] has no figure"
    }
    if {![dict exists $spec min] && ![dict exists $spec max]} {
        error "limits: $path:$number: row [dict get $spec name] has no min or max"
    }
    foreach key {min max} {
        if {[dict exists $spec $key] && ![string is double -strict [dict get $spec $key]]} {
            error "limits: $path:$number: row [dict get $spec name] has $key '[dict get $spec $key]'"
        }
    }
    return $spec
}

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
# An inline table of a row's `at` key, as each key with its list of values
# (quotes taken off); a key with one value gives a list of one
proc corners::inline_table {text} {
    set text [string trim $text]
    if {![regexp {^\{(.*)\}$} $text -> body]} {
        error "at: '$text' is not an inline table"
    }
    set table [dict create]
    set body [string trim $body]
    while {$body ne ""} {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $body -> key rest]} {
            error "at: cannot read '$body' in '$text'"
        }
        if {[regexp {^\[([^\]]*)\](.*)$} $rest -> items rest]} {
            set values [lmap item [split $items ,] { string trim [string trim $item] \" }]
            set values [lmap value $values { expr {$value eq "" ? [continue] : $value} }]
        } elseif {[regexp {^("[^"]*"|[^,]+)(.*)$} $rest -> item rest]} {
            set values [list [string trim [string trim $item] \"]]
        } else {
            error "at: key $key has no value in '$text'"
        }
        if {[llength $values] == 0} { error "at: key $key has no value in '$text'" }
        dict set table $key $values
        set body [string trim $rest]
        if {$body eq ""} { break }
        if {[string index $body 0] ne ","} { error "at: cannot read '$body' in '$text'" }
        set body [string trim [string range $body 1 end]]
    }
    return $table
}

# Name of a corner at a temperature or supply other than its own: the
# corner, then the temperature (m for minus) and the supply, as in
# ss_rbcs_m40c and ff_rwcs_125c_1v08
proc corners::condition_name {corner temp vdd} {
    set name [dict get $corner name]
    if {$temp != [dict get $corner temp]} {
        append name _[string map {- m . p} [format %g $temp]]c
    }
    if {$vdd != [dict get $corner vdd]} {
        append name _[string map {. v} [format %g $vdd]]
    }
    return $name
}

# Conditions the sizer judges: every corner of the limits file at its own
# temperature and supply, then every crossing that a row of the specs names
# with a temperature or a supply in `at`, at each of its corners. A corner
# holds every row; a crossing holds only the rows that name it.
proc corners::conditions {limits specs} {
    set conditions [dict create]
    foreach corner [dict get $limits corners] {
        dict set conditions [dict get $corner name] [dict merge $corner \
            [dict create corner [dict get $corner name] rows {} crossing 0]]
    }
    foreach spec $specs {
        if {![dict exists $spec at]} { continue }
        set row [dict get $spec name]
        set at [inline_table [dict get $spec at]]
        if {![dict exists $at temp] && ![dict exists $at vdd]} { continue }
        if {![dict exists $spec corners]} {
            error "conditions: row $row names a crossing in `at` but no corners of its own"
        }
        set names [dict get [inline_table "{corners = [dict get $spec corners]}"] corners]
        foreach name $names {
            set corner [find $limits $name]
            set temps [expr {[dict exists $at temp] ? [dict get $at temp] : [list [dict get $corner temp]]}]
            set supplies [expr {[dict exists $at vdd] ? [dict get $at vdd] : [list [dict get $corner vdd]]}]
            foreach temp $temps {
                foreach vdd $supplies {
                    foreach {key value} [list temp $temp vdd $vdd] {
                        if {![string is double -strict $value]} {
                            error "conditions: row $row has $key '$value'"
                        }
                    }
                    set condition [condition_name $corner $temp $vdd]
                    if {![dict exists $conditions $condition]} {
                        dict set conditions $condition [dict merge $corner [dict create name $condition \
                            corner $name temp $temp vdd $vdd rows {} crossing 1]]
                    }
                    if {[dict get $conditions $condition crossing]} {
                        dict set conditions $condition rows [concat [dict get $conditions $condition rows] [list $row]]
                    }
                }
            }
        }
    }
    return [dict values $conditions]
}

# Whether a row is judged at a condition
proc corners::holds {condition row} {
    if {![dict get $condition crossing]} { return 1 }
    return [expr {$row in [dict get $condition rows]}]
}

proc corners::spec {limits name} {
    foreach spec [dict get $limits specs] {
        if {[dict get $spec name] eq $name} { return $spec }
    }
    error "limits: no row '$name'"
}

proc corners::find {limits name} {
    foreach corner [dict get $limits corners] {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "limits: unknown corner '$name' ([join [lmap c [dict get $limits corners] {dict get $c name}] {, }])"
}

# Whether the sizer predicts a row: "predicted", or the reason it does not;
# a figure it does not know is an error
proc corners::kind {spec} {
    variable predicted
    variable not_predicted
    set figure [dict get $spec figure]
    if {[dict exists $spec samples]} {
        return "mismatch spread over samples is not yet predicted"
    }
    if {[dict exists $predicted $figure]} { return predicted }
    if {[dict exists $not_predicted $figure]} { return [dict get $not_predicted $figure] }
    error "limits: row [dict get $spec name] holds figure $figure, which the sizer neither predicts nor leaves to the sign-off"
}

# ----------------------------------------------------------------------------
# Stated loads
# ----------------------------------------------------------------------------
proc corners::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        return ""
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# Keys of the pending list, the first word of each line that is not blank
proc corners::pending_keys {path} {
    if {![file readable $path]} { error "pending: cannot read $path" }
    set handle [open $path r]
    set keys {}
    foreach line [split [read $handle] "\n"] {
        if {[string trim $line] ne ""} { lappend keys [lindex [split [string trim $line]] 0] }
    }
    close $handle
    return $keys
}

proc corners::read_fixture {path} {
    variable loads
    if {![file readable $path]} {
        error "fixture: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {![regexp -nocase {^\s*\.param\s+(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} { continue }
        set parsed [spice_number $value]
        if {$parsed eq ""} {
            error "fixture: $path:$number: $name is not a number: '$value'"
        }
        dict set values [string tolower $name] $parsed
    }
    foreach name $loads {
        if {![dict exists $values $name]} {
            error "fixture: $path has no .param $name"
        }
    }
    return [dict filter $values key {*}$loads]
}

# Fields of one CSV line; a quoted field may hold commas and doubled quotes
proc corners::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set k 0} {$k < $length} {incr k} {
        set char [string index $line $k]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$k + 1}]] eq "\""} {
                append field "\""
                incr k
            } else {
                set quoted 0
            }
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} { error "an unclosed quote" }
    lappend fields $field
    return $fields
}

# Lines of a values file that `signoff` leaves (spec/values.csv), each as
# line number, row, where, value, unit and netlist
proc corners::read_values {path} {
    set header {row,where,value,unit,netlist}
    if {![file readable $path]} { error "values: cannot read $path" }
    set handle [open $path r]
    set lines [split [read -nonewline $handle] "\n"]
    close $handle
    if {[lindex $lines 0] ne $header} {
        error "values: $path:1: header is not '$header'"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields]} {
            error "values: $path:$number: $fields"
        }
        if {[llength $fields] != 5} {
            error "values: $path:$number: [llength $fields] fields where 5"
        }
        if {![string is double -strict [lindex $fields 2]]} {
            error "values: $path:$number: cannot read '[lindex $fields 2]'"
        }
        lappend records [list $number {*}$fields]
    }
    return $records
}

# Stated capacitance at in: photodiode, ESD and pad
proc corners::input_load {loads} {
    return [expr {[dict get $loads c_pd] + [dict get $loads c_esd] + [dict get $loads c_pad]}]
}

# ----------------------------------------------------------------------------
# Worst corner of a row
# ----------------------------------------------------------------------------
# results: corner and value in corner order. The least value for a min
# row, the greatest for a max row; for a row with both, the least margin
# to either limit over the span between them. Ties keep the first corner.
proc corners::worst {spec results} {
    set best {}
    set best_margin {}
    dict for {corner value} $results {
        if {![string is double -strict $value]} {
            error "worst: row [dict get $spec name] has no figure at $corner ('$value')"
        }
        set margins {}
        if {[dict exists $spec min]} { lappend margins [expr {$value - [dict get $spec min]}] }
        if {[dict exists $spec max]} { lappend margins [expr {[dict get $spec max] - $value}] }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$best eq "" || $margin < $best_margin} {
            set best [list $corner $value]
            set best_margin $margin
        }
    }
    if {$best eq ""} {
        error "worst: row [dict get $spec name] has no corner"
    }
    return $best
}

# Whether a value meets a row
proc corners::meets {spec value} {
    if {[dict exists $spec min] && $value < [dict get $spec min]} { return 0 }
    if {[dict exists $spec max] && $value > [dict get $spec max]} { return 0 }
    return 1
}

proc corners::limit_text {spec} {
    set parts {}
    if {[dict exists $spec min]} { lappend parts "min [dict get $spec min]" }
    if {[dict exists $spec max]} { lappend parts "max [dict get $spec max]" }
    return [join $parts " "]
}
