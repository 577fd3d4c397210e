# ============================================================================
# solve.tcl  DC and small-signal solves of a table circuit
# ============================================================================

package provide cabsize::solve 1.0
package require cabsize::tables

namespace eval solve {
    variable iterations 100
    variable tolerance  1e-8
    variable step_limit 0.1
    variable off_grid   {}
    variable bounds
    # per device name: threshold shift (V) and current factor, for the
    # mismatch sensitivities
    variable mismatch
    array set mismatch {}
}

# ----------------------------------------------------------------------------
# Linear systems
# ----------------------------------------------------------------------------
# Gaussian elimination with partial pivoting; a is a list of rows
proc solve::linear {a b} {
    set n [llength $b]
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        set best [expr {abs([lindex $a $c $c])}]
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set size [expr {abs([lindex $a $r $c])}]
            if {$size > $best} { set best $size; set pivot $r }
        }
        if {$best == 0.0} { error "solve: singular matrix at column $c" }
        if {$pivot != $c} {
            set row [lindex $a $c]; lset a $c [lindex $a $pivot]; lset a $pivot $row
            set value [lindex $b $c]; lset b $c [lindex $b $pivot]; lset b $pivot $value
        }
        set top [lindex $a $c]
        set diagonal [lindex $top $c]
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set row [lindex $a $r]
            set factor [expr {double([lindex $row $c]) / $diagonal}]
            if {$factor == 0.0} { continue }
            for {set k $c} {$k < $n} {incr k} {
                lset row $k [expr {[lindex $row $k] - $factor * [lindex $top $k]}]
            }
            lset a $r $row
            lset b $r [expr {[lindex $b $r] - $factor * [lindex $b $c]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set row [lindex $a $r]
        set sum [lindex $b $r]
        for {set k [expr {$r + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $row $k] * [lindex $x $k]}]
        }
        lset x $r [expr {double($sum) / [lindex $row $r]}]
    }
    return $x
}

# The same for complex values held as {re im} pairs: real parts ar, ai
proc solve::complex {ar ai br bi} {
    set n [llength $br]
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        set best -1.0
        for {set r $c} {$r < $n} {incr r} {
            set size [expr {abs([lindex $ar $r $c]) + abs([lindex $ai $r $c])}]
            if {$size > $best} { set best $size; set pivot $r }
        }
        if {$best == 0.0} { error "solve: singular matrix at column $c" }
        if {$pivot != $c} {
            foreach name {ar ai} {
                set row [lindex [set $name] $c]
                lset $name $c [lindex [set $name] $pivot]
                lset $name $pivot $row
            }
            foreach name {br bi} {
                set value [lindex [set $name] $c]
                lset $name $c [lindex [set $name] $pivot]
                lset $name $pivot $value
            }
        }
        set top_r [lindex $ar $c]
        set top_i [lindex $ai $c]
        set dr [lindex $top_r $c]
        set di [lindex $top_i $c]
        set size [expr {double($dr * $dr + $di * $di)}]
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set row_r [lindex $ar $r]
            set row_i [lindex $ai $r]
            set xr [lindex $row_r $c]
            set xi [lindex $row_i $c]
            if {$xr == 0.0 && $xi == 0.0} { continue }
            set fr [expr {($xr * $dr + $xi * $di) / $size}]
            set fi [expr {($xi * $dr - $xr * $di) / $size}]
            for {set k $c} {$k < $n} {incr k} {
                set tr [lindex $top_r $k]
                set ti [lindex $top_i $k]
                lset row_r $k [expr {[lindex $row_r $k] - ($fr * $tr - $fi * $ti)}]
                lset row_i $k [expr {[lindex $row_i $k] - ($fr * $ti + $fi * $tr)}]
            }
            lset ar $r $row_r
            lset ai $r $row_i
            set vr [lindex $br $c]
            set vi [lindex $bi $c]
            lset br $r [expr {[lindex $br $r] - ($fr * $vr - $fi * $vi)}]
            lset bi $r [expr {[lindex $bi $r] - ($fr * $vi + $fi * $vr)}]
        }
    }
    set xr [lrepeat $n 0.0]
    set xi [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set row_r [lindex $ar $r]
        set row_i [lindex $ai $r]
        set sr [lindex $br $r]
        set si [lindex $bi $r]
        for {set k [expr {$r + 1}]} {$k < $n} {incr k} {
            set ur [lindex $row_r $k]
            set ui [lindex $row_i $k]
            set vr [lindex $xr $k]
            set vi [lindex $xi $k]
            set sr [expr {$sr - ($ur * $vr - $ui * $vi)}]
            set si [expr {$si - ($ur * $vi + $ui * $vr)}]
        }
        set dr [lindex $row_r $r]
        set di [lindex $row_i $r]
        set size [expr {double($dr * $dr + $di * $di)}]
        lset xr $r [expr {($sr * $dr + $si * $di) / $size}]
        lset xi $r [expr {($si * $dr - $sr * $di) / $size}]
    }
    return [list $xr $xi]
}

# ----------------------------------------------------------------------------
# MOS device from the tables
# ----------------------------------------------------------------------------
# Current from node d to node s and its slopes against vd, vg, vs and vb.
# A device with vds below zero runs with drain and source swapped. Below the
# first Vds point the current falls in a straight line to zero, below
# Vgs 0 it falls exponentially with the stored gm over id, and a point
# past the other edges is held at the edge and noted in off_grid.
proc solve::mos {device vd vg vs vb} {
    lassign $device name table polarity fw l nf
    set reversed [expr {$polarity * ($vd - $vs) < 0.0}]
    if {$reversed} { lassign [list $vs $vd] vd vs }
    set vgs [expr {$polarity * ($vg - $vs)}]
    set vds [expr {$polarity * ($vd - $vs)}]
    set vsb [expr {$polarity * ($vs - $vb)}]
    lassign [point $name $table $fw $l $vsb $vgs $vds] id gm gds gmb
    set width [expr {$nf * $fw}]
    set id  [expr {$id * $width}]
    set gm  [expr {$gm * $width}]
    set gds [expr {$gds * $width}]
    set gmb [expr {$gmb * $width}]
    set current [expr {$polarity * $id}]
    if {$reversed} {
        return [list [expr {-$current}] [expr {$gm + $gds + $gmb}] [expr {-$gm}] [expr {-$gds}] [expr {-$gmb}]]
    }
    return [list $current $gds $gm [expr {-($gm + $gds + $gmb)}] $gmb]
}

proc solve::point {name table fw l vsb vgs vds} {
    variable mismatch
    if {[info exists mismatch($name)]} {
        lassign $mismatch($name) shift factor
        lassign [point_nominal $name $table $fw $l $vsb [expr {$vgs - $shift}] $vds] id gm gds gmb
        return [list [expr {$id * $factor}] [expr {$gm * $factor}] [expr {$gds * $factor}] [expr {$gmb * $factor}]]
    }
    return [point_nominal $name $table $fw $l $vsb $vgs $vds]
}

proc solve::point_nominal {name table fw l vsb vgs vds} {
    variable off_grid
    variable bounds
    if {![info exists bounds($table)]} {
        set edges {}
        foreach axis {vsb vgs vds} {
            lappend edges [lindex [tables::grid $table $axis] 0] [lindex [tables::grid $table $axis] end]
        }
        set bounds($table) $edges
    }
    lassign $bounds($table) vsb_low vsb_high vgs_low vgs_high vds_low vds_high
    if {$vsb < $vsb_low || $vsb > $vsb_high} {
        lappend off_grid [format "%s at Vsb %.4f V" $name $vsb]
        set vsb [expr {min(max($vsb, $vsb_low), $vsb_high)}]
    }
    if {$vgs > $vgs_high} {
        lappend off_grid [format "%s at Vgs %.4f V" $name $vgs]
        set vgs $vgs_high
    }
    if {$vds > $vds_high} {
        lappend off_grid [format "%s at Vds %.4f V" $name $vds]
        set vds $vds_high
    }
    set scale 1.0
    set gds_add 0.0
    if {$vds < $vds_low} {
        set scale [expr {$vds / $vds_low}]
        set vds $vds_low
    }
    if {$vgs < $vgs_low} {
        lassign [tables::bias $table $fw $l $vsb $vgs_low $vds] id gm gds gmb
        set factor [expr {exp(($vgs - $vgs_low) * $gm / $id)}]
        set id  [expr {$id * $factor}]
        set gm  [expr {$gm * $factor}]
        set gds [expr {$gds * $factor}]
        set gmb [expr {$gmb * $factor}]
    } else {
        lassign [tables::bias $table $fw $l $vsb $vgs $vds] id gm gds gmb
    }
    if {$scale != 1.0} {
        set gds [expr {$id / $vds_low}]
        set id  [expr {$id * $scale}]
        set gm  [expr {$gm * $scale}]
        set gmb [expr {$gmb * $scale}]
    }
    return [list $id $gm $gds $gmb]
}

# ----------------------------------------------------------------------------
# DC solve
# ----------------------------------------------------------------------------
# A circuit is a dict: nodes (the unknowns), fixed (node and voltage) and
# elements, each {mos NAME TABLE POLARITY FW L NF D G S B}, {res NAME G A B},
# {current NAME VALUE A B} (from A through the source to B), and top, the
# highest voltage a node may take. Damped Newton from the start voltages x
# returns the node voltages, or a one-line error when it does not converge
# or ends off the grid of a table.
proc solve::dc {circuit x} {
    variable iterations
    variable tolerance
    variable step_limit
    variable off_grid
    set nodes [dict get $circuit nodes]
    set n [llength $nodes]
    set top [dict get $circuit top]
    array set index {}
    set k 0
    foreach node $nodes { set index($node) $k; incr k }
    array set voltage [dict get $circuit fixed]

    # Each element as kind, value, terminals, the rows it feeds and the
    # columns of its terminals, -1 where a node is fixed
    set compiled {}
    foreach element [dict get $circuit elements] {
        switch -- [lindex $element 0] {
            mos {
                set value [lrange $element 1 6]
                set terminals [lrange $element 7 10]
                lassign $terminals from - to
            }
            res {
                lassign $element - - value from to
                set terminals [list $from $to]
            }
            current {
                lassign $element - - value from to
                set terminals {}
            }
        }
        set rows [lmap node [list $from $to] { expr {[info exists index($node)] ? $index($node) : -1} }]
        set columns [lmap node $terminals { expr {[info exists index($node)] ? $index($node) : -1} }]
        lappend compiled [list [lindex $element 0] $value $terminals $rows $columns]
    }

    for {set pass 1} {$pass <= $iterations} {incr pass} {
        set off_grid {}
        foreach node $nodes value $x { set voltage($node) $value }
        set residual [lrepeat $n 0.0]
        set jacobian [lrepeat [expr {$n * $n}] 0.0]
        set largest 0.0
        foreach entry $compiled {
            lassign $entry kind value terminals rows columns
            switch -- $kind {
                mos {
                    lassign $terminals d g s b
                    set slopes [lassign [mos $value $voltage($d) $voltage($g) $voltage($s) $voltage($b)] current]
                }
                res {
                    lassign $terminals a b
                    set current [expr {$value * ($voltage($a) - $voltage($b))}]
                    set slopes [list $value [expr {-$value}]]
                }
                current {
                    set current $value
                    set slopes {}
                }
            }
            set largest [expr {max($largest, abs($current))}]
            lassign $rows from to
            foreach row [list $from $to] sign {1.0 -1.0} {
                if {$row < 0} { continue }
                lset residual $row [expr {[lindex $residual $row] + $sign * $current}]
                set base [expr {$row * $n}]
                foreach column $columns slope $slopes {
                    if {$column < 0} { continue }
                    set at [expr {$base + $column}]
                    lset jacobian $at [expr {[lindex $jacobian $at] + $sign * $slope}]
                }
            }
        }
        set matrix {}
        for {set row 0} {$row < $n} {incr row} {
            lappend matrix [lrange $jacobian [expr {$row * $n}] [expr {$row * $n + $n - 1}]]
        }
        set step [linear $matrix [lmap value $residual {expr {-$value}}]]
        set biggest 0.0
        foreach value $step { set biggest [expr {max($biggest, abs($value))}] }
        set factor [expr {$biggest > $step_limit ? $step_limit / $biggest : 1.0}]
        set x [lmap value $x change $step {
            expr {min(max($value + $factor * $change, 0.0), $top)}
        }]
        set worst 0.0
        foreach value $residual { set worst [expr {max($worst, abs($value))}] }
        if {$biggest < $tolerance && $worst < 1e-11 + 1e-8 * $largest} {
            if {[llength $off_grid] > 0} {
                error "solve: [lindex $off_grid 0], off the grid of its table"
            }
            return $x
        }
    }
    error "solve: no DC solution after $iterations Newton steps (largest step [format %.3g $biggest] V)"
}
