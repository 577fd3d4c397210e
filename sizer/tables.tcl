# ============================================================================
# tables.tcl  loads device tables and interpolates in them
# ============================================================================

package provide cabsize::tables 1.0

namespace eval tables {
    variable processes  {tt ff ss sf fs}
    variable devices    {sg13_lv_nmos sg13_lv_pmos}
    variable axes       {fw l vsb vgs vds}
    variable res_corners {typ bcs wcs}
    variable generator  "# Written by tables/sweep.tcl"
    # The MOS tables that tables/sweep.tcl writes, as process, temperature
    # in C and file stem, and the rppd tables as temperature and file name
    variable mos_tables {
        tt  27 tt
        ff  27 ff
        ss  27 ss
        sf  27 sf
        fs  27 fs
        ss -40 ss_m40
        ff 125 ff_125
    }
    variable rppd_tables {
         27 rppd.csv
        -40 rppd_m40.csv
        125 rppd_125.csv
    }
    variable count      0
    variable data
    variable info
    variable points
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
# A temperature in C as a number, or a one-line error
proc tables::temperature {temp} {
    if {![string is double -strict $temp]} {
        error "tables: temperature '$temp' is not a number"
    }
    return $temp
}

# Path of the MOS table of a process (tt, ff, ss, sf, fs) at a temperature
# in C. A pair with no table is a one-line error, never the 27 C table.
proc tables::mos_path {folder process temp device} {
    variable processes
    variable devices
    variable mos_tables
    if {$process ni $processes} {
        error "tables: unknown process '$process' ([join $processes {, }])"
    }
    if {$device ni $devices} {
        error "tables: unknown device '$device' ([join $devices {, }])"
    }
    temperature $temp
    foreach {known at stem} $mos_tables {
        if {$known eq $process && $at == $temp} {
            return [file join $folder ${stem}_$device.csv]
        }
    }
    error "tables: no table of $device at mos_$process and [format %g $temp] C (tables: [known_mos])"
}

# The MOS tables in words: "tt, ff, ss, sf and fs at 27 C, ss at -40 C, ff at 125 C"
proc tables::known_mos {} {
    variable mos_tables
    set temps {}
    foreach {process temp stem} $mos_tables {
        dict lappend temps $temp $process
    }
    set parts {}
    dict for {temp names} $temps {
        if {[llength $names] > 1} {
            set names "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
        }
        lappend parts "$names at $temp C"
    }
    return [join $parts {, }]
}

# Path of the old name, the 27 C table of a process
proc tables::path {folder corner device} {
    return [mos_path $folder $corner 27 $device]
}

# The MOS table of a process at a temperature, whose first line must name
# that model corner and temperature
proc tables::open_mos {folder process device {temp 27}} {
    return [load [mos_path $folder $process $temp $device] [list mos_$process] $temp]
}

# Path of the rppd table at a temperature in C, or a one-line error
proc tables::rppd_path {folder temp} {
    variable rppd_tables
    temperature $temp
    foreach {at name} $rppd_tables {
        if {$at == $temp} {
            return [file join $folder $name]
        }
    }
    set temps [lmap {at name} $rppd_tables { set at }]
    error "tables: no rppd table at [format %g $temp] C (tables at [join [lrange $temps 0 end-1] {, }] and [lindex $temps end] C)"
}

# The rppd table at a temperature, whose first line must name that
# temperature and resistor corners
proc tables::open_rppd {folder {temp 27}} {
    return [load_rppd [rppd_path $folder $temp] $temp]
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
    set first [lindex $lines 0]
    if {[string first $generator $first] != 0} {
        error "tables: $path is not a table of tables/sweep.tcl (first line '$first')"
    }
    if {[llength $lines] < 4} {
        error "tables: $path holds no rows"
    }
    return $lines
}

# Models, a list, and temperature in C that the first line of a table
# names, as "# Written by tables/sweep.tcl --grid full at mos_ss, -40 C; do
# not edit."
proc tables::label {path first} {
    if {![regexp {^# Written by tables/sweep\.tcl --grid \S+ at (.+), (\S+) C; do not edit\.$} $first -> named at]
            || ![string is double -strict $at]} {
        error "tables: $path does not name its models and temperature in its first line ('$first')"
    }
    return [list [split [string map {", " ,} $named] ,] $at]
}

# A one-line error unless the first line names the models and temperature
# asked for; the models may be a pattern that each named model must match
proc tables::check_label {path first models temp {pattern ""}} {
    lassign [label $path $first] named at
    if {$pattern ne ""} {
        set wrong [lsearch -all -inline -not -regexp $named $pattern]
    } else {
        set wrong [expr {$named eq $models ? "" : $named}]
    }
    if {[llength $wrong] > 0 || $at != $temp} {
        error "tables: $path is a table of [join $named {, }] at [format %g $at] C, not of $models at [format %g $temp] C"
    }
    return $named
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
proc tables::load {path {models ""} {temp ""}} {
    variable axes
    variable data
    set lines [read_lines $path]
    if {$temp ne ""} {
        check_label $path [lindex $lines 0] $models $temp
    }
    lassign [header $path [lindex $lines 2]] names units
    if {[lrange $names 0 4] ne $axes} {
        error "tables: $path:3: the first columns are not [join $axes {, }]"
    }
    set values [lrange $names 5 end]
    if {[llength $values] == 0} {
        error "tables: $path:3: no figure columns"
    }
    set width [llength $names]

    # Axes from a first pass over the first five fields
    foreach axis $axes { array set seen_$axis {} }
    foreach line [lrange $lines 3 end] {
        if {[scan $line {%[^,],%[^,],%[^,],%[^,],%[^,]} fw l vsb vgs vds] == 5} {
            set seen_fw($fw) 1
            set seen_l($l) 1
            set seen_vsb($vsb) 1
            set seen_vgs($vgs) 1
            set seen_vds($vds) 1
        }
    }
    set grid [dict create]
    foreach axis $axes {
        set found {}
        foreach point [array names seen_$axis] {
            if {[string is double -strict $point]} { lappend found $point }
        }
        dict set grid $axis [lsort -real -unique $found]
    }
    set block [expr {[llength [dict get $grid vsb]] * [llength [dict get $grid vgs]] * [llength [dict get $grid vds]]}]
    set total [expr {[llength [dict get $grid fw]] * [llength [dict get $grid l]] * $block}]

    # Columns by width and length, checking every row against the grid order
    set table [create $path $grid $values [lrange $units 5 end]]
    set body [lrange $lines 3 end]
    set index 0
    set count [llength $values]
    foreach fw [dict get $grid fw] {
        foreach l [dict get $grid l] {
            set rows {}
            foreach vsb [dict get $grid vsb] {
                foreach vgs [dict get $grid vgs] {
                    foreach vds [dict get $grid vds] {
                        set number [expr {$index + 4}]
                        if {$index >= [llength $body]} {
                            error "tables: $path: the grid is not complete, [llength $body] rows where $total"
                        }
                        # A sum of the fields fails on any that is not a
                        # number; the slow check then names it
                        set line [lindex $body $index]
                        set fields [split $line ,]
                        if {[llength $fields] != $width || [catch {::tcl::mathop::+ {*}$fields}]} {
                            set fields [fields $path $number $line $width $names]
                        }
                        incr index
                        lassign $fields a b c d e
                        if {$a != $fw || $b != $l || $c != $vsb || $d != $vgs || $e != $vds} {
                            foreach axis $axes want [list $fw $l $vsb $vgs $vds] field [list $a $b $c $d $e] {
                                if {$field != $want} {
                                    error "tables: $path:$number: $axis is $field where the grid order puts $want"
                                }
                            }
                        }
                        lappend rows [lrange $fields 5 end]
                    }
                }
            }
            for {set k 0} {$k < $count} {incr k} {
                set data($table,$fw,$l,[lindex $values $k]) [lmap row $rows {lindex $row $k}]
            }
        }
    }
    if {$index != [llength $body]} {
        error "tables: $path: the grid is not complete, [llength $body] rows where $total"
    }
    return $table
}

# A table handle with its grid and columns, before any data
proc tables::create {path grid columns units} {
    variable count
    variable info
    variable points
    set table t[incr count]
    set info($table) [dict create path $path grid $grid columns $columns units $units]
    foreach axis {vsb vgs vds} {
        set points($table,$axis) [dict get $grid $axis]
    }
    set points($table,ngs) [llength [dict get $grid vgs]]
    set points($table,nds) [llength [dict get $grid vds]]
    set vds_points [dict get $grid vds]
    set points($table,vds_steps) [lmap a [lrange $vds_points 0 end-1] b [lrange $vds_points 1 end] {expr {$b - $a}}]
    return $table
}

# One column at a width and length, in the order of Vsb, Vgs and Vds
proc tables::fill {table fw l column values} {
    variable data
    variable info
    variable points
    set count [expr {[llength $points($table,vsb)] * $points($table,ngs) * $points($table,nds)}]
    if {[llength $values] != $count} {
        error "tables: [llength $values] values for $column where the grid holds $count"
    }
    set data($table,$fw,$l,$column) $values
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
        lassign [checked $table $fw $l [list $column]] fw l
    }
    lassign [interval $table vsb $vsb] i u
    lassign [interval $table vgs $vgs] j v
    lassign [interval $table vds $vds] k w
    return [blend $table $data($table,$fw,$l,$column) $i $u $j $v $k $w]
}

proc tables::blend {table values i u j v k w} {
    variable points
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
# With a temperature, the first line must name it and only resistor
# corners, and every row must be at a corner that it names
proc tables::load_rppd {path {temp ""}} {
    variable count
    variable data
    variable info
    variable res_corners
    set lines [read_lines $path]
    set named [lmap corner $res_corners { string cat res_$corner }]
    if {$temp ne ""} {
        temperature $temp
        set named [check_label $path [lindex $lines 0] rppd $temp "^res_([join $res_corners |])\$"]
    }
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
        if {"res_$corner" ni $named} {
            error "tables: $path:$number: a row at res_$corner, which the first line does not name"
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

# ----------------------------------------------------------------------------
# Drain current for a DC solve
# ----------------------------------------------------------------------------
# Across Vgs the current is a cubic Hermite through the stored current and
# its stored slope gm, in the logarithm where both ends are positive. A
# straight line in the logarithm holds gm constant over each Vgs step, and
# the kinks at the steps showed as a ragged least slope of the DC transfer.
proc tables::hermite_vgs {table values slopes index j v} {
    variable points
    set y0 [lindex $values [expr {$index}]]
    if {$v == 0.0} { return $y0 }
    set nds $points($table,nds)
    set next [expr {$index + $nds}]
    set y1 [lindex $values $next]
    if {$v == 1.0} { return $y1 }
    set vgs_points $points($table,vgs)
    set h [expr {[lindex $vgs_points [expr {$j + 1}]] - [lindex $vgs_points $j]}]
    set m0 [lindex $slopes $index]
    set m1 [lindex $slopes $next]
    set v2 [expr {$v * $v}]
    set v3 [expr {$v2 * $v}]
    set h00 [expr {2.0 * $v3 - 3.0 * $v2 + 1.0}]
    set h10 [expr {$v3 - 2.0 * $v2 + $v}]
    set h01 [expr {3.0 * $v2 - 2.0 * $v3}]
    set h11 [expr {$v3 - $v2}]
    if {$y0 > 0.0 && $y1 > 0.0} {
        return [expr {exp($h00 * log($y0) + $h10 * $h * $m0 / $y0
                          + $h01 * log($y1) + $h11 * $h * $m1 / $y1)}]
    }
    return [expr {$h00 * $y0 + $h10 * $h * $m0 + $h01 * $y1 + $h11 * $h * $m1}]
}

# Drain current per um at a grid finger width and length, as tables::bias
# gives it
proc tables::current {table fw l vsb vgs vds} {
    return [lindex [bias $table $fw $l $vsb $vgs $vds] 0]
}

# Grid width and length of a loaded table that holds the columns, or a
# one-line error
proc tables::checked {table fw l columns} {
    variable info
    if {![info exists info($table)]} {
        error "tables: no table '$table' is loaded"
    }
    foreach column $columns {
        if {$column ni [dict get $info($table) columns]} {
            error "tables: no column '$column' in [file tail [dict get $info($table) path]]"
        }
    }
    return [list [grid_value $table fw $fw] [grid_value $table l $l]]
}

# Current per um with gm, gds and gmb at one point, for a DC solve. The
# current is a cubic Hermite across Vgs through the stored current and gm
# at the four stored Vsb and Vds corners around the point, then a cubic
# Hermite across Vds through those and gds, held monotone, then a straight
# line across Vsb, in the logarithm where both ends are positive. The
# slopes, which only steer the Newton steps, are straight lines along all
# three axes.
proc tables::bias {table fw l vsb vgs vds} {
    variable data
    variable points
    if {![info exists data($table,$fw,$l,gmb)] || ![info exists data($table,$fw,$l,gds)]
            || ![info exists data($table,$fw,$l,id)] || ![info exists data($table,$fw,$l,gm)]} {
        lassign [checked $table $fw $l {id gm gds gmb}] fw l
    }
    lassign [interval $table vsb $vsb] i u
    lassign [interval $table vgs $vgs] j v
    lassign [interval $table vds $vds] k w
    set ids  $data($table,$fw,$l,id)
    set gms  $data($table,$fw,$l,gm)
    set gdss $data($table,$fw,$l,gds)
    set gmbs $data($table,$fw,$l,gmb)
    set nds $points($table,nds)
    set ngs $points($table,ngs)
    set h [lindex $points($table,vds_steps) $k]
    set w2 [expr {$w * $w}]
    set w3 [expr {$w2 * $w}]
    set q00 [expr {2.0 * $w3 - 3.0 * $w2 + 1.0}]
    set q10 [expr {($w3 - 2.0 * $w2 + $w) * $h}]
    set q01 [expr {3.0 * $w2 - 2.0 * $w3}]
    set q11 [expr {($w3 - $w2) * $h}]
    set v1 [expr {1.0 - $v}]
    set w1 [expr {1.0 - $w}]
    set ends {}
    set slopes {0.0 0.0 0.0}
    foreach row [list $i [expr {$i + 1}]] weight [list [expr {1.0 - $u}] $u] {
        if {$weight == 0.0} {
            lappend ends 0.0
            continue
        }
        set base [expr {($row * $ngs + $j) * $nds + $k}]
        set up [expr {$base + $nds}]
        set y0 [hermite_vgs $table $ids $gms $base $j $v]
        set y1 [hermite_vgs $table $ids $gms [expr {$base + 1}] $j $v]
        set d0 [expr {$v1 * [lindex $gdss $base] + $v * [lindex $gdss $up]}]
        set d1 [expr {$v1 * [lindex $gdss [expr {$base + 1}]] + $v * [lindex $gdss [expr {$up + 1}]]}]
        # Fritsch and Carlson's bound keeps the cubic monotone where the
        # device leaves triode inside the step and gds falls steeply
        set delta [expr {$y1 - $y0}]
        if {$delta != 0.0} {
            set a [expr {max($d0 * $h / $delta, 0.0)}]
            set b [expr {max($d1 * $h / $delta, 0.0)}]
            set size [expr {$a * $a + $b * $b}]
            if {$size > 9.0} {
                set a [expr {3.0 * $a / sqrt($size)}]
                set b [expr {3.0 * $b / sqrt($size)}]
            }
            set d0 [expr {$a * $delta / $h}]
            set d1 [expr {$b * $delta / $h}]
        }
        lappend ends [expr {$q00 * $y0 + $q10 * $d0 + $q01 * $y1 + $q11 * $d1}]
        set index 0
        foreach values [list $gms $gdss $gmbs] {
            set corner [expr {$w1 * ($v1 * [lindex $values $base] + $v * [lindex $values $up])
                              + $w * ($v1 * [lindex $values [expr {$base + 1}]] + $v * [lindex $values [expr {$up + 1}]])}]
            lset slopes $index [expr {[lindex $slopes $index] + $weight * $corner}]
            incr index
        }
    }
    lassign $ends x0 x1
    if {$u == 0.0} {
        set current $x0
    } elseif {$u == 1.0} {
        set current $x1
    } elseif {$x0 > 0.0 && $x1 > 0.0} {
        set current [expr {exp((1.0 - $u) * log($x0) + $u * log($x1))}]
    } else {
        set current [expr {(1.0 - $u) * $x0 + $u * $x1}]
    }
    return [list $current {*}$slopes]
}
