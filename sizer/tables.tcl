# ============================================================================
# tables.tcl  loads device tables and interpolates in them
# ============================================================================

package provide cabsize::tables 1.0

namespace eval tables {
    variable corners    {tt ff ss}
    variable devices    {sg13_lv_nmos sg13_lv_pmos}
    variable axes       {fw l vsb vgs vds}
    variable res_corners {typ bcs wcs}
    variable generator  "# Written by tables/sweep.tcl"
    variable count      0
    variable data
    variable info
    variable points
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
proc tables::path {folder corner device} {
    variable corners
    variable devices
    if {$corner ni $corners} {
        error "tables: unknown corner '$corner' ([join $corners {, }])"
    }
    if {$device ni $devices} {
        error "tables: unknown device '$device' ([join $devices {, }])"
    }
    return [file join $folder ${corner}_$device.csv]
}

proc tables::open_mos {folder corner device} {
    return [load [path $folder $corner $device]]
}

# Every line of a table, after a check of its first line and length
proc tables::read_lines {path} {
    variable generator
    if {![file readable $path]} {
        error "tables: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read -nonewline $handle] "\n"]
    close $handle
    if {[string first $generator [lindex $lines 0]] != 0} {
        error "tables: $path is not a table of tables/sweep.tcl (first line '[lindex $lines 0]')"
    }
    if {[llength $lines] < 4} {
        error "tables: $path holds no rows"
    }
    return $lines
}

# Names and units of a header line: "id\[A/um\]" is id in A/um
proc tables::header {path line} {
    set names {}
    set units {}
    foreach field [split $line ,] {
        if {[regexp {^([a-z0-9_]+)\[([^]]+)\]$} $field -> name unit]} {
            lappend names $name
            lappend units $unit
        } elseif {[regexp {^([a-z]+)$} $field -> name]} {
            lappend names $name
            lappend units ""
        } else {
            error "tables: $path:3: column '$field' has no name and unit"
        }
    }
    return [list $names $units]
}

proc tables::fields {path number line count names} {
    set fields [split $line ,]
    if {[llength $fields] != $count} {
        error "tables: $path:$number: short line, [llength $fields] fields where $count"
    }
    foreach field $fields name $names {
        if {![string is double -strict $field]} {
            error "tables: $path:$number: $name is not a number: '$field'"
        }
    }
    return $fields
}

# ----------------------------------------------------------------------------
# MOS table
# ----------------------------------------------------------------------------
# Rows run by finger width, length, Vsb, Vgs and Vds. Each column of a
# width and length is kept as one flat list in that order.
proc tables::load {path} {
    variable axes
    variable count
    variable data
    variable info
    variable points
    set lines [read_lines $path]
    lassign [header $path [lindex $lines 2]] names units
    if {[lrange $names 0 4] ne $axes} {
        error "tables: $path:3: the first columns are not [join $axes {, }]"
    }
    set values [lrange $names 5 end]
    if {[llength $values] == 0} {
        error "tables: $path:3: no figure columns"
    }
    set width [llength $names]

    # Axes from a first pass
    set seen [dict create fw {} l {} vsb {} vgs {} vds {}]
    foreach line [lrange $lines 3 end] {
        foreach axis $axes field [lrange [split $line ,] 0 4] {
            dict set seen $axis $field 1
        }
    }
    set grid [dict create]
    foreach axis $axes {
        set found {}
        foreach point [dict keys [dict get $seen $axis]] {
            if {[string is double -strict $point]} { lappend found $point }
        }
        dict set grid $axis [lsort -real -unique $found]
    }
    set block [expr {[llength [dict get $grid vsb]] * [llength [dict get $grid vgs]] * [llength [dict get $grid vds]]}]
    set total [expr {[llength [dict get $grid fw]] * [llength [dict get $grid l]] * $block}]

    # Columns by width and length, checking every row against the grid order
    set table t[incr count]
    set body [lrange $lines 3 end]
    set index 0
    foreach fw [dict get $grid fw] {
        foreach l [dict get $grid l] {
            array unset column
            foreach vsb [dict get $grid vsb] {
                foreach vgs [dict get $grid vgs] {
                    foreach vds [dict get $grid vds] {
                        set number [expr {$index + 4}]
                        if {$index >= [llength $body]} {
                            error "tables: $path: the grid is not complete, [llength $body] rows where $total"
                        }
                        set fields [fields $path $number [lindex $body $index] $width $names]
                        incr index
                        foreach axis $axes want [list $fw $l $vsb $vgs $vds] field [lrange $fields 0 4] {
                            if {$field != $want} {
                                error "tables: $path:$number: $axis is $field where the grid order puts $want"
                            }
                        }
                        set k 0
                        foreach field [lrange $fields 5 end] {
                            lappend column($k) [expr {double($field)}]
                            incr k
                        }
                    }
                }
            }
            set k 0
            foreach name $values {
                set data($table,$fw,$l,$name) $column($k)
                incr k
            }
        }
    }
    if {$index != [llength $body]} {
        error "tables: $path: the grid is not complete, [llength $body] rows where $total"
    }
    set info($table) [dict create path $path grid $grid columns $values \
        units [lrange $units 5 end]]
    foreach axis {vsb vgs vds} {
        set points($table,$axis) [dict get $grid $axis]
    }
    set points($table,ngs) [llength [dict get $grid vgs]]
    set points($table,nds) [llength [dict get $grid vds]]
    set vds_points [dict get $grid vds]
    set points($table,vds_steps) [lmap a [lrange $vds_points 0 end-1] b [lrange $vds_points 1 end] {expr {$b - $a}}]
    return $table
}

proc tables::grid {table axis} {
    variable info
    return [dict get $info($table) grid $axis]
}

proc tables::columns {table} {
    variable info
    return [dict get $info($table) columns]
}

# Grid value of a width or length, or a one-line error
proc tables::grid_value {table axis value} {
    variable info
    if {![string is double -strict $value]} {
        error "tables: $axis '$value' is not a number"
    }
    foreach point [dict get $info($table) grid $axis] {
        if {abs($point - $value) <= 1e-9 * max(1.0, abs($value))} {
            return $point
        }
    }
    error "tables: $axis $value is not on the grid of [file tail [dict get $info($table) path]] ([join [dict get $info($table) grid $axis] {, }])"
}

# Index of the interval that holds value on an axis, and the fraction across it
proc tables::interval {table axis value} {
    variable points
    if {![string is double -strict $value]} {
        error "tables: $axis '$value' is not a number"
    }
    set axis_points $points($table,$axis)
    set low  [lindex $axis_points 0]
    set high [lindex $axis_points end]
    set slack [expr {1e-9 * ($high - $low)}]
    if {$value < $low - $slack || $value > $high + $slack} {
        variable info
        error "tables: $axis $value is off the grid of [file tail [dict get $info($table) path]] ($low to $high)"
    }
    set i [lsearch -real -sorted -bisect $axis_points $value]
    set last [expr {[llength $axis_points] - 2}]
    if {$i < 0} { set i 0 } elseif {$i > $last} { set i $last }
    set a [lindex $axis_points $i]
    set t [expr {($value - $a) / ([lindex $axis_points [expr {$i + 1}]] - $a)}]
    return [list $i [expr {$t < 0.0 ? 0.0 : ($t > 1.0 ? 1.0 : $t)}]]
}

# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------
# Value at fraction s across Vds interval k of one Vsb and Vgs row starting
# at index base: a monotone cubic (Fritsch and Carlson) through the row, so
# that gds, the slope of the drain current, follows the knee at Vdsat that
# a straight line between the coarse Vds points cuts.
proc tables::across_vds {table values base k s} {
    variable points
    set steps $points($table,vds_steps)
    set last [expr {$points($table,nds) - 1}]
    set y0 [lindex $values [expr {$base + $k}]]
    set y1 [lindex $values [expr {$base + $k + 1}]]
    if {$s == 0.0} { return $y0 }
    if {$s == 1.0} { return $y1 }
    set h [lindex $steps $k]
    set d [expr {($y1 - $y0) / $h}]
    if {$k > 0} {
        set h0 [lindex $steps [expr {$k - 1}]]
        set d0 [expr {($y0 - [lindex $values [expr {$base + $k - 1}]]) / $h0}]
        set m0 [expr {$d0 * $d <= 0.0 ? 0.0 : (3.0 * ($h0 + $h)) / ((2.0 * $h + $h0) / $d0 + ($h + 2.0 * $h0) / $d)}]
    } else {
        set m0 $d
    }
    if {$k + 1 < $last} {
        set h2 [lindex $steps [expr {$k + 1}]]
        set d2 [expr {([lindex $values [expr {$base + $k + 2}]] - $y1) / $h2}]
        set m1 [expr {$d * $d2 <= 0.0 ? 0.0 : (3.0 * ($h + $h2)) / ((2.0 * $h2 + $h) / $d + ($h2 + 2.0 * $h) / $d2)}]
    } else {
        set m1 $d
    }
    set s2 [expr {$s * $s}]
    set s3 [expr {$s2 * $s}]
    return [expr {(2.0 * $s3 - 3.0 * $s2 + 1.0) * $y0 + ($s3 - 2.0 * $s2 + $s) * $h * $m0
                  + (3.0 * $s2 - 2.0 * $s3) * $y1 + ($s3 - $s2) * $h * $m1}]
}

# At a grid finger width and length. Each of the four Vsb and Vgs corners
# is first interpolated across Vds. Across Vsb and Vgs a figure that is
# positive at all four corners is interpolated in its logarithm, because
# below threshold it grows exponentially with both, and linearly otherwise.
proc tables::lookup {table column fw l vsb vgs vds} {
    variable data
    variable points
    if {![info exists data($table,$fw,$l,$column)]} {
        variable info
        if {![info exists info($table)]} {
            error "tables: no table '$table' is loaded"
        }
        if {$column ni [dict get $info($table) columns]} {
            error "tables: no column '$column' in [file tail [dict get $info($table) path]]"
        }
        set fw [grid_value $table fw $fw]
        set l  [grid_value $table l $l]
    }
    set values $data($table,$fw,$l,$column)
    lassign [interval $table vsb $vsb] i u
    lassign [interval $table vgs $vgs] j v
    lassign [interval $table vds $vds] k w
    set nds $points($table,nds)
    set row00 [expr {($i * $points($table,ngs) + $j) * $nds}]
    set row01 [expr {$row00 + $nds}]
    set row10 [expr {$row00 + $nds * $points($table,ngs)}]
    set row11 [expr {$row10 + $nds}]
    set x00 [across_vds $table $values $row00 $k $w]
    set x01 [across_vds $table $values $row01 $k $w]
    set x10 [across_vds $table $values $row10 $k $w]
    set x11 [across_vds $table $values $row11 $k $w]
    if {($u == 0.0 || $u == 1.0) && ($v == 0.0 || $v == 1.0)} {
        return [expr {$u == 0.0 ? ($v == 0.0 ? $x00 : $x01) : ($v == 0.0 ? $x10 : $x11)}]
    }
    set u1 [expr {1.0 - $u}]
    set v1 [expr {1.0 - $v}]
    if {$x00 > 0.0 && $x01 > 0.0 && $x10 > 0.0 && $x11 > 0.0} {
        return [expr {exp($u1 * ($v1 * log($x00) + $v * log($x01)) + $u * ($v1 * log($x10) + $v * log($x11)))}]
    }
    return [expr {$u1 * ($v1 * $x00 + $v * $x01) + $u * ($v1 * $x10 + $v * $x11)}]
}

# Figure of a whole device of nf fingers: a per-um column times the total
# width, plus its edge column where the table has one
proc tables::device {table column fw l nf vsb vgs vds} {
    variable info
    if {![string is integer -strict $nf] || $nf < 1} {
        error "tables: finger count '$nf' is not a whole number of at least 1"
    }
    set value [lookup $table $column $fw $l $vsb $vgs $vds]
    set columns [dict get $info($table) columns]
    set unit [lindex [dict get $info($table) units] [lsearch -exact $columns $column]]
    if {[string match */um $unit]} {
        set value [expr {$value * $nf * $fw}]
        if {"${column}_edge" in $columns} {
            set value [expr {$value + [lookup $table ${column}_edge $fw $l $vsb $vgs $vds]}]
        }
    }
    return $value
}

# ----------------------------------------------------------------------------
# rppd table
# ----------------------------------------------------------------------------
proc tables::load_rppd {path} {
    variable count
    variable data
    variable info
    variable res_corners
    set lines [read_lines $path]
    set names [lindex [header $path [lindex $lines 2]] 0]
    if {[lindex $names 0] ne "corner" || [lindex $names 1] ne "w"} {
        error "tables: $path:3: the first columns are not corner, w"
    }
    set table t[incr count]
    set widths {}
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        set fields [split $line ,]
        set corner [lindex $fields 0]
        if {$corner ni $res_corners} {
            error "tables: $path:$number: unknown resistor corner '$corner'"
        }
        set fields [fields $path $number [join [lrange $fields 1 end] ,] \
            [expr {[llength $names] - 1}] [lrange $names 1 end]]
        set w [lindex $fields 0]
        foreach name [lrange $names 2 end] field [lrange $fields 1 end] {
            set data($table,$corner,$w,$name) $field
        }
        lappend widths $w
    }
    set info($table) [dict create path $path columns [lrange $names 2 end] \
        grid [dict create w [lsort -real -unique $widths]]]
    return $table
}

proc tables::rppd {table corner w column} {
    variable data
    variable info
    variable res_corners
    if {$corner ni $res_corners} {
        error "tables: unknown resistor corner '$corner' ([join $res_corners {, }])"
    }
    if {$column ni [dict get $info($table) columns]} {
        error "tables: no column '$column' in [file tail [dict get $info($table) path]]"
    }
    set w [grid_value $table w $w]
    if {![info exists data($table,$corner,$w,$column)]} {
        error "tables: [file tail [dict get $info($table) path]] has no row at $corner, w $w"
    }
    return $data($table,$corner,$w,$column)
}

# Resistance and body capacitance of one rppd of width w and length l
proc tables::rppd_value {table corner w l} {
    set rsh   [rppd $table $corner $w rsh]
    set rend  [rppd $table $corner $w rend]
    set cbody [rppd $table $corner $w cbody]
    set cend  [rppd $table $corner $w cend]
    return [list [expr {$rsh * $l / $w + 2.0 * $rend}] [expr {$cbody * $w * $l + 2.0 * $cend}]]
}
