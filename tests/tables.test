# ============================================================================
# tables.test  table lookup, sweep options and the oppoint comparison
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set small  [file join $root tests cases tables_small]
set folder [file join $root build test tables]
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
file delete -force $folder
file mkdir $folder
source [file join $root sizer tables.tcl]

set nmos [tables::open_mos $small tt sg13_lv_nmos]
set pmos [tables::open_mos $small tt sg13_lv_pmos]

# Stored rows of the small table by their first five fields
proc stored {path} {
    set handle [open $path r]
    set lines [split [read -nonewline $handle] "\n"]
    close $handle
    set header [split [lindex $lines 2] ,]
    set rows [dict create]
    foreach line [lrange $lines 3 end] {
        set fields [split $line ,]
        set values [dict create]
        foreach name $header field $fields {
            dict set values [lindex [split $name {[}] 0] $field
        }
        dict set rows [join [lmap x [lrange $fields 0 4] {format %g $x}] ,] $values
    }
    return $rows
}
set rows [stored [file join $small tt_sg13_lv_nmos.csv]]

proc value {fw l vsb vgs vds column} {
    global rows
    dict get $rows [join [lmap x [list $fw $l $vsb $vgs $vds] {format %g $x}] ,] $column
}

# A damaged copy of the small NMOS table: line NUMBER replaced by TEXT
proc damaged {name number text} {
    global small folder
    set handle [open [file join $small tt_sg13_lv_nmos.csv] r]
    set lines [split [read -nonewline $handle] "\n"]
    close $handle
    if {$text eq ""} {
        set lines [lreplace $lines [expr {$number - 1}] [expr {$number - 1}]]
    } else {
        lset lines [expr {$number - 1}] $text
    }
    set path [file join $folder $name.csv]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

proc one_line {script} {
    set status [catch {uplevel 1 $script} message]
    list $status [llength [split $message "\n"]] $message
}

# ----------------------------------------------------------------------------
# Grid points and interpolation
# ----------------------------------------------------------------------------
test tables-grid-1 {a grid point returns the stored value of every column} -body {
    set misses {}
    foreach column [tables::columns $nmos] {
        set want [value 10 0.5 0.6 0.7 0.3 $column]
        set got  [tables::lookup $nmos $column 10 0.5 0.6 0.7 0.3]
        if {$got != $want} { lappend misses "$column $got $want" }
    }
    set misses
} -result {}

test tables-grid-2 {the last corner of the grid is a grid point} -body {
    expr {[tables::lookup $nmos id 5 0.13 0.6 1.2 1.2] == [value 5 0.13 0.6 1.2 1.2 id]}
} -result 1

# Across Vds the small grid has the points 0.05, 0.3, 0.6 and 1.2 V. In the
# interval 0.3 to 0.6 V the end slopes are the weighted harmonic means of
# the neighbouring secants (steps 0.25, 0.3 and 0.6 V), so at its middle
# y = (y0 + y1) / 2 + 0.3 (m0 - m1) / 8.
proc hand_middle {fw l vsb vgs column} {
    set a [value $fw $l $vsb $vgs 0.05 $column]
    set b [value $fw $l $vsb $vgs 0.3  $column]
    set c [value $fw $l $vsb $vgs 0.6  $column]
    set d [value $fw $l $vsb $vgs 1.2  $column]
    set d0 [expr {($b - $a) / 0.25}]
    set d1 [expr {($c - $b) / 0.3}]
    set d2 [expr {($d - $c) / 0.6}]
    set m0 [expr {$d0 * $d1 <= 0 ? 0.0 : 3 * 0.55 / ((2 * 0.3 + 0.25) / $d0 + (0.3 + 2 * 0.25) / $d1)}]
    set m1 [expr {$d1 * $d2 <= 0 ? 0.0 : 3 * 0.9 / ((2 * 0.6 + 0.3) / $d1 + (0.6 + 2 * 0.3) / $d2)}]
    expr {($b + $c) / 2.0 + 0.3 * ($m0 - $m1) / 8.0}
}

# Midpoint of the cell Vsb 0 to 0.6, Vgs 0.5 to 0.6, Vds 0.3 to 0.6: the
# cubic middle across Vds at each corner, then the geometric mean of four.
test tables-mid-1 {a midpoint of a positive figure against the hand interpolation} -body {
    set product 1.0
    foreach vsb {0 0.6} {
        foreach vgs {0.5 0.6} {
            set product [expr {$product * [hand_middle 5 0.13 $vsb $vgs gds]}]
        }
    }
    set want [expr {pow($product, 0.25)}]
    set got [tables::lookup $nmos gds 5 0.13 0.3 0.55 0.45]
    expr {abs($got / $want - 1.0) < 1e-12}
} -result 1

test tables-mid-2 {a figure that is zero at a corner is interpolated linearly in Vsb and Vgs} -body {
    set corners {}
    foreach vsb {0 0.6} {
        foreach vgs {0 0.1} {
            lappend corners [value 10 0.13 $vsb $vgs 0.3 cjd_edge]
        }
    }
    set want [expr {([tcl::mathop::+ {*}$corners]) / 4.0}]
    set got [tables::lookup $nmos cjd_edge 10 0.13 0.3 0.05 0.3]
    list [expr {[tcl::mathfunc::min {*}$corners] <= 0.0}] [expr {abs($got - $want) <= 1e-30}]
} -result {1 1}

# A quarter across, the Hermite weights are 0.84375 and 0.15625 on the
# values and 0.140625 h and -0.046875 h on the end slopes.
test tables-mid-3 {a point a quarter across Vds alone against the hand interpolation} -body {
    set b [value 5 0.13 0.6 0.8 0.3 id]
    set c [value 5 0.13 0.6 0.8 0.6 id]
    set middle [hand_middle 5 0.13 0.6 0.8 id]
    set d0 [expr {([value 5 0.13 0.6 0.8 0.3 id] - [value 5 0.13 0.6 0.8 0.05 id]) / 0.25}]
    set d1 [expr {($c - $b) / 0.3}]
    set d2 [expr {([value 5 0.13 0.6 0.8 1.2 id] - $c) / 0.6}]
    set m0 [expr {3 * 0.55 / ((2 * 0.3 + 0.25) / $d0 + (0.3 + 2 * 0.25) / $d1)}]
    set m1 [expr {3 * 0.9 / ((2 * 0.6 + 0.3) / $d1 + (0.6 + 2 * 0.3) / $d2)}]
    set want [expr {0.84375 * $b + 0.15625 * $c + 0.3 * (0.140625 * $m0 - 0.046875 * $m1)}]
    set got [tables::lookup $nmos id 5 0.13 0.6 0.8 0.375]
    list [expr {abs($got / $want - 1.0) < 1e-12}] [expr {$got > $b && $got < $c}]
} -result {1 1}

test tables-device-1 {a device of six fingers is six finger widths plus the edge} -body {
    set slope [value 5 0.13 0.6 0.6 0.6 cgs]
    set edge  [value 5 0.13 0.6 0.6 0.6 cgs_edge]
    set cgs [tables::device $nmos cgs 5 0.13 6 0.6 0.6 0.6]
    set id  [tables::device $nmos id 5 0.13 6 0.6 0.6 0.6]
    list [expr {abs($cgs / (30 * $slope + $edge) - 1.0) < 1e-12}] \
         [expr {abs($id / (30 * [value 5 0.13 0.6 0.6 0.6 id]) - 1.0) < 1e-12}] \
         [expr {[tables::device $nmos vth 5 0.13 6 0.6 0.6 0.6] == [value 5 0.13 0.6 0.6 0.6 vth]}]
} -result {1 1 1}

test tables-device-2 {a finger count of zero fails} -body {
    lrange [one_line {tables::device $nmos id 5 0.13 0 0 0.6 0.6}] 0 1
} -result {1 1}

# ----------------------------------------------------------------------------
# Current and slopes for a DC solve
# ----------------------------------------------------------------------------
test tables-bias-grid {a grid point returns the stored current and slopes} -body {
    set want [lmap column {id gm gds gmb} { value 10 0.5 0.6 0.7 0.3 $column }]
    lmap a [tables::bias $nmos 10 0.5 0.6 0.7 0.3] b $want { expr {$a == $b} }
} -result {1 1 1 1}

# Halfway across Vgs the Hermite weights are 1/2 on the values and h/8 and
# -h/8 on the end slopes, here of the logarithm: gm over id
test tables-bias-vgs {halfway across Vgs against the hand Hermite in the logarithm} -body {
    set y0 [value 10 0.5 0.6 0.7 0.3 id]
    set y1 [value 10 0.5 0.6 0.8 0.3 id]
    set m0 [expr {[value 10 0.5 0.6 0.7 0.3 gm] / $y0}]
    set m1 [expr {[value 10 0.5 0.6 0.8 0.3 gm] / $y1}]
    set want [expr {exp(0.5 * (log($y0) + log($y1)) + 0.1 * ($m0 - $m1) / 8.0)}]
    set got [tables::current $nmos 10 0.5 0.6 0.75 0.3]
    list [expr {abs($got / $want - 1.0) < 1e-12}] [expr {abs($got / sqrt($y0 * $y1) - 1.0) > 1e-4}]
} -result {1 1}

test tables-bias-vds {halfway across Vds against the hand Hermite through gds} -body {
    set y0 [value 10 0.5 0.6 0.7 0.3 id]
    set y1 [value 10 0.5 0.6 0.7 0.6 id]
    set d0 [value 10 0.5 0.6 0.7 0.3 gds]
    set d1 [value 10 0.5 0.6 0.7 0.6 gds]
    set want [expr {0.5 * ($y0 + $y1) + 0.3 * ($d0 - $d1) / 8.0}]
    set got [tables::current $nmos 10 0.5 0.6 0.7 0.45]
    expr {abs($got / $want - 1.0) < 1e-12}
} -result 1

test tables-bias-vsb {halfway across Vsb the current is the geometric mean} -body {
    set y0 [value 10 0.5 0 0.7 0.3 id]
    set y1 [value 10 0.5 0.6 0.7 0.3 id]
    set got [tables::current $nmos 10 0.5 0.3 0.7 0.3]
    expr {abs($got / sqrt($y0 * $y1) - 1.0) < 1e-12}
} -result 1

# At Vgs 0.4 V the 5 um, 0.5 um device leaves triode inside the step from
# 0.05 to 0.3 V, where a cubic through the stored gds alone falls back
test tables-bias-monotone {the current never falls as Vds rises} -body {
    set falls {}
    foreach vgs {0.3 0.4 0.6 0.9 1.2} {
        set previous -1.0
        for {set k 0} {$k <= 230} {incr k} {
            set vds [expr {0.05 + $k * 0.005}]
            set current [tables::current $nmos 5 0.5 0 $vgs $vds]
            if {$current < $previous} { lappend falls [format "%g %.3f" $vgs $vds] }
            set previous $current
        }
    }
    set falls
} -result {}

test tables-bias-slopes {the slopes halfway across Vgs are the mean of their ends} -body {
    set got [lrange [tables::bias $nmos 10 0.5 0.6 0.75 0.3] 1 end]
    set want [lmap column {gm gds gmb} {
        expr {0.5 * ([value 10 0.5 0.6 0.7 0.3 $column] + [value 10 0.5 0.6 0.8 0.3 $column])}
    }]
    set misses {}
    foreach a $got b $want { if {abs($a - $b) > 1e-12 * abs($b)} { lappend misses "$a $b" } }
    set misses
} -result {}

test tables-bias-edge {a point just past an edge, or off the grid in width, fails} -body {
    list [lrange [one_line {tables::bias $nmos 10 0.5 0.6 1.2001 0.3}] 0 1] \
         [lrange [one_line {tables::bias $nmos 10 0.5 0.6 0.7 0.0499}] 0 1] \
         [lrange [one_line {tables::bias $nmos 10 0.5 0.6001 0.7 0.3}] 0 1] \
         [lrange [one_line {tables::bias $nmos 4 0.5 0.6 0.7 0.3}] 0 1]
} -result {{1 1} {1 1} {1 1} {1 1}}

# ----------------------------------------------------------------------------
# Edges of the grid
# ----------------------------------------------------------------------------
# The small grid runs Vsb 0 to 0.6, Vgs 0 to 1.2 and Vds 0.05 to 1.2 V.
foreach {name vsb vgs vds} {
    vsb-low   -1e-6   0.6     0.6
    vsb-high   0.6001 0.6     0.6
    vgs-low    0.3   -1e-6    0.6
    vgs-high   0.3    1.2001  0.6
    vds-low    0.3    0.6     0.0499
    vds-high   0.3    0.6     1.2001
} {
    test tables-edge-$name "a lookup just past the $name edge fails with one line" -body {
        one_line [list tables::lookup $nmos id 5 0.13 $vsb $vgs $vds]
    } -match glob -result {1 1 *off the grid*}
}

test tables-edge-exact {a lookup on each edge holds} -body {
    list [string is double [tables::lookup $nmos id 5 0.13 0 0 0.05]] \
         [string is double [tables::lookup $nmos id 5 0.13 0.6 1.2 1.2]]
} -result {1 1}

test tables-offgrid-l {an off-grid length fails} -body {
    one_line {tables::lookup $nmos id 5 0.25 0.3 0.6 0.6}
} -match glob -result {1 1 *l 0.25 is not on the grid*}

test tables-offgrid-fw {an off-grid finger width fails} -body {
    one_line {tables::lookup $nmos id 4 0.13 0.3 0.6 0.6}
} -match glob -result {1 1 *fw 4 is not on the grid*}

test tables-offgrid-column {an unknown column fails} -body {
    one_line {tables::lookup $nmos idsat 5 0.13 0.3 0.6 0.6}
} -match glob -result {1 1 *no column 'idsat'*}

test tables-offgrid-number {a bias that is not a number fails} -body {
    one_line {tables::lookup $nmos id 5 0.13 0.3 high 0.6}
} -match glob -result {1 1 *vgs 'high' is not a number*}

# ----------------------------------------------------------------------------
# Bad files and names
# ----------------------------------------------------------------------------
test tables-corner {an unknown process fails} -body {
    list [one_line {tables::open_mos $small sn sg13_lv_nmos}] \
         [lrange [one_line {tables::mos_path $small TT 27 sg13_lv_nmos}] 0 1]
} -match glob -result {{1 1 {*unknown process 'sn' (tt, ff, ss, sf, fs)*}} {1 1}}

test tables-device-name {an unknown device fails} -body {
    one_line {tables::open_mos $small tt sg13_hv_nmos}
} -match glob -result {1 1 *unknown device*}

test tables-missing {a missing table fails} -body {
    one_line {tables::open_mos $small ff sg13_lv_nmos}
} -match glob -result {1 1 *cannot read*ff_sg13_lv_nmos.csv*}

test tables-short {a short line fails} -body {
    set path [damaged short 10 "5,0.13,0,0.6,0.05,1e-5,2e-4"]
    one_line [list tables::load $path]
} -match glob -result {1 1 *:10: short line*}

test tables-garbled {a field that is not a number fails} -body {
    set handle [open [file join $small tt_sg13_lv_nmos.csv] r]
    set line [lindex [split [read $handle] "\n"] 11]
    close $handle
    set path [damaged garbled 12 [join [lreplace [split $line ,] 6 6 nan5] ,]]
    one_line [list tables::load $path]
} -match glob -result {1 1 *:12: gm is not a number: 'nan5'*}

test tables-incomplete-1 {a dropped row fails where the grid order breaks} -body {
    set path [damaged dropped 40 ""]
    one_line [list tables::load $path]
} -match glob -result {1 1 *:40: vds is 0.3 where the grid order puts 0.05*}

test tables-incomplete-2 {a dropped last row fails} -body {
    set handle [open [file join $small tt_sg13_lv_nmos.csv] r]
    set count [llength [split [read -nonewline $handle] "\n"]]
    close $handle
    set path [damaged last $count ""]
    one_line [list tables::load $path]
} -match glob -result {1 1 *the grid is not complete*}

test tables-foreign {a file of another generator fails} -body {
    set path [damaged foreign 1 "# fw,l,vsb"]
    one_line [list tables::load $path]
} -match glob -result {1 1 *is not a table of tables/sweep.tcl*}

# ----------------------------------------------------------------------------
# Tables by process and temperature
# ----------------------------------------------------------------------------
test tables-pairs {each process and temperature with a table has its own file} -body {
    lmap {process temp} {tt 27 ff 27 ss 27 sf 27 fs 27 ss -40 ff 125 ff 125.0} {
        file tail [tables::mos_path $small $process $temp sg13_lv_pmos]
    }
} -result {tt_sg13_lv_pmos.csv ff_sg13_lv_pmos.csv ss_sg13_lv_pmos.csv sf_sg13_lv_pmos.csv fs_sg13_lv_pmos.csv ss_m40_sg13_lv_pmos.csv ff_125_sg13_lv_pmos.csv ff_125_sg13_lv_pmos.csv}

test tables-pairs-old {the old name gives the 27 C table} -body {
    list [expr {[tables::path $small ss sg13_lv_nmos] eq [tables::mos_path $small ss 27 sg13_lv_nmos]}] \
         [file tail [tables::path $small fs sg13_lv_nmos]]
} -result {1 fs_sg13_lv_nmos.csv}

# A pair with no table fails even where the 27 C table of the process is there
foreach {name process temp device} {
    tt-cold  tt -40 sg13_lv_nmos
    ss-hot   ss 125 sg13_lv_pmos
    sf-cold  sf -40 sg13_lv_pmos
    ff-85    ff  85 sg13_lv_nmos
} {
    test tables-pair-$name "mos_$process at $temp C has no table and fails with one line" -body {
        list [one_line [list tables::mos_path $small $process $temp $device]] \
             [lrange [one_line [list tables::open_mos $small $process $device $temp]] 0 1]
    } -match glob -result [list [list 1 1 "tables: no table of $device at mos_$process and $temp C (tables: tt, ff, ss, sf and fs at 27 C, ss at -40 C, ff at 125 C)"] {1 1}]
}

test tables-pair-number {a temperature that is not a number fails} -body {
    one_line {tables::open_mos $small tt sg13_lv_nmos cold}
} -match glob -result {1 1 *temperature 'cold' is not a number*}

# A folder with one table under the name of another; first line as given
proc relabelled {name source target first} {
    global small folder
    set handle [open [file join $small $source] r]
    set lines [split [read -nonewline $handle] "\n"]
    close $handle
    if {$first ne ""} { lset lines 0 $first }
    file mkdir [file join $folder $name]
    set handle [open [file join $folder $name $target] w]
    puts $handle [join $lines "\n"]
    close $handle
    return [file join $folder $name]
}

test tables-label-temp {a 27 C table under the -40 C name fails} -body {
    set there [relabelled cold_copy tt_sg13_lv_nmos.csv ss_m40_sg13_lv_nmos.csv \
        "# Written by tables/sweep.tcl --grid small at mos_ss, 27 C; do not edit."]
    one_line [list tables::open_mos $there ss sg13_lv_nmos -40]
} -match glob -result {1 1 *ss_m40_sg13_lv_nmos.csv is a table of mos_ss at 27 C, not of mos_ss at -40 C*}

test tables-label-corner {a table of another corner under a corner's name fails} -body {
    set there [relabelled corner_copy tt_sg13_lv_nmos.csv sf_sg13_lv_nmos.csv ""]
    one_line [list tables::open_mos $there sf sg13_lv_nmos]
} -match glob -result {1 1 *sf_sg13_lv_nmos.csv is a table of mos_tt at 27 C, not of mos_sf at 27 C*}

test tables-label-hot {a table of the right corner at another temperature fails} -body {
    set there [relabelled hot_copy tt_sg13_lv_pmos.csv ff_125_sg13_lv_pmos.csv \
        "# Written by tables/sweep.tcl --grid full at mos_ff, -40 C; do not edit."]
    one_line [list tables::open_mos $there ff sg13_lv_pmos 125]
} -match glob -result {1 1 *is a table of mos_ff at -40 C, not of mos_ff at 125 C*}

test tables-label-old {a table whose first line names no temperature fails} -body {
    set there [relabelled old_copy tt_sg13_lv_nmos.csv tt_sg13_lv_nmos.csv \
        "# Written by tables/sweep.tcl --grid full at mos_tt; do not edit."]
    list [one_line [list tables::open_mos $there tt sg13_lv_nmos]] \
         [string is alnum [tables::load [file join $there tt_sg13_lv_nmos.csv]]]
} -match glob -result {{1 1 *does not name its models and temperature in its first line*} 1}

test tables-label-right {the right first line loads, and the table reads as before} -body {
    set there [relabelled right_copy tt_sg13_lv_nmos.csv ss_m40_sg13_lv_nmos.csv \
        "# Written by tables/sweep.tcl --grid full at mos_ss, -40 C; do not edit."]
    set cold [tables::open_mos $there ss sg13_lv_nmos -40.0]
    expr {[tables::lookup $cold gm 5 0.13 0.3 0.55 0.45] == [tables::lookup $nmos gm 5 0.13 0.3 0.55 0.45]}
} -result 1

# rppd by temperature
test tables-rppd-pairs {each temperature with an rppd table has its own file} -body {
    list {*}[lmap temp {27 -40 125 27.0} { file tail [tables::rppd_path $small $temp] }] \
        [one_line {tables::rppd_path $small 85}] [lrange [one_line {tables::open_rppd $small -20}] 0 1]
} -result {rppd.csv rppd_m40.csv rppd_125.csv rppd.csv {1 1 {tables: no rppd table at 85 C (tables at 27, -40 and 125 C)}} {1 1}}

test tables-rppd-open {the 27 C rppd table opens by its temperature} -body {
    set table [tables::open_rppd $small]
    expr {[tables::rppd $table typ 1 rsh] == [tables::rppd [tables::load_rppd [file join $small rppd.csv]] typ 1 rsh]}
} -result 1

test tables-rppd-label-temp {a 27 C rppd table under the -40 C name fails} -body {
    set there [relabelled rppd_cold rppd.csv rppd_m40.csv ""]
    one_line [list tables::open_rppd $there -40]
} -match glob -result {1 1 *rppd_m40.csv is a table of res_typ at 27 C, not of rppd at -40 C*}

test tables-rppd-label-mos {an rppd table whose first line names a MOS corner fails} -body {
    set there [relabelled rppd_mos rppd.csv rppd_125.csv \
        "# Written by tables/sweep.tcl --grid full at mos_ff, 125 C; do not edit."]
    one_line [list tables::open_rppd $there 125]
} -match glob -result {1 1 *rppd_125.csv is a table of mos_ff at 125 C, not of rppd at 125 C*}

test tables-rppd-label-row {a row at a resistor corner that the first line does not name fails} -body {
    set there [relabelled rppd_row rppd.csv rppd.csv ""]
    set handle [open [file join $there rppd.csv] a]
    puts $handle "bcs,1,230.0,37.2,1.4e-16,8.5e-17"
    close $handle
    one_line [list tables::open_rppd $there]
} -match glob -result {1 1 *rppd.csv:5: a row at res_bcs, which the first line does not name*}

# ----------------------------------------------------------------------------
# rppd
# ----------------------------------------------------------------------------
set rppd [tables::load_rppd [file join $small rppd.csv]]

test tables-rppd-1 {resistance and capacitance of one resistor from its row} -body {
    set handle [open [file join $small rppd.csv] r]
    set row [split [lindex [split [read -nonewline $handle] "\n"] 3] ,]
    close $handle
    lassign $row corner w rsh rend cbody cend
    lassign [tables::rppd_value $rppd typ 1 5.2] r c
    list $corner $w [expr {abs($r / ($rsh * 5.2 + 2 * $rend) - 1.0) < 1e-12}] \
         [expr {abs($c / ($cbody * 5.2 + 2 * $cend) - 1.0) < 1e-12}]
} -result {typ 1 1 1}

test tables-rppd-2 {an unknown resistor corner fails} -body {
    one_line {tables::rppd $rppd fast 1 rsh}
} -match glob -result {1 1 *unknown resistor corner 'fast'*}

test tables-rppd-3 {an off-grid resistor width fails} -body {
    one_line {tables::rppd $rppd typ 0.7 rsh}
} -match glob -result {1 1 *w 0.7 is not on the grid*}

test tables-rppd-4 {a missing corner row fails} -body {
    one_line {tables::rppd $rppd bcs 1 rsh}
} -match glob -result {1 1 *no row at bcs, w 1*}

# ----------------------------------------------------------------------------
# Sweep options
# ----------------------------------------------------------------------------
proc sweep {args} {
    global root
    set status [catch {exec tclsh [file join $root tables sweep.tcl] {*}$args} message]
    list $status [llength [split [string trim $message] "\n"]] $message
}

test tables-sweep-grid {an unknown grid fails} -body {
    sweep --grid coarse --out [file join $folder coarse]
} -match glob -result {1 1 *unknown grid coarse*}

test tables-sweep-jobs {a job count that is not a whole number fails} -body {
    sweep --grid small --jobs two --out [file join $folder two]
} -match glob -result {1 1 *--jobs takes a whole number*}

test tables-sweep-option {an unknown option fails} -body {
    sweep --corner tt
} -match glob -result {1 1 *unknown option --corner*}

test tables-sweep-value {an option without its value fails} -body {
    sweep --jobs 2 --grid
} -match glob -result {1 1 *--grid takes a value*}

# The files that make tables rebuilds are those that the sweep writes, and
# each is the table of its process and temperature or rppd temperature
test tables-sweep-list {the full grid writes the Makefile's tables, each where the loader looks} -body {
    lassign [sweep --list --out build/tables] status - listed
    set made [exec make -s -C $root --no-print-directory --eval {print-tables: ; @echo $(TABLES)} print-tables]
    set known {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        foreach {process temp} {tt 27 ff 27 ss 27 sf 27 fs 27 ss -40 ff 125} {
            lappend known [tables::mos_path build/tables $process $temp $device]
        }
    }
    foreach temp {27 -40 125} { lappend known [tables::rppd_path build/tables $temp] }
    set listed [lmap path [split $listed "\n"] { file join build tables [file tail $path] }]
    list $status [llength $listed] [expr {[lsort $listed] eq [lsort $made]}] [expr {[lsort $listed] eq [lsort $known]}]
} -result {0 17 1 1}

test tables-sweep-kit {a kit that is not there fails} -body {
    set saved $env(PDK)
    set env(PDK) nokit
    set result [sweep --grid small --out [file join $folder nokit]]
    set env(PDK) $saved
    set result
} -match glob -result {1 1 *no .spiceinit in the kit*}

test tables-sweep-small {the small grid rebuilds the committed small tables} -body {
    set out [file join $folder rebuilt]
    lassign [sweep --grid small --out $out --jobs 2] status
    set differ {}
    foreach name {tt_sg13_lv_nmos.csv tt_sg13_lv_pmos.csv rppd.csv} {
        set a [open [file join $small $name]]
        set b [open [file join $out $name]]
        if {[read $a] ne [read $b]} { lappend differ $name }
        close $a
        close $b
    }
    list $status $differ
} -result {0 {}}

# ----------------------------------------------------------------------------
# Operating point against the tables
# ----------------------------------------------------------------------------
# The stand-in log puts every device on a grid point of the small tables,
# with each figure 10 % above the table, so every row must read -9.09 %.
# The stand-in log holds the devices of the hand sizing
proc oppoint {log} {
    global root small
    set status [catch {exec tclsh [file join $root tables oppoint.tcl] $log $small \
        [file join $root tests cases sizing_valid.sizing]} message]
    list $status $message
}

test tables-oppoint-1 {every stand-in figure reads 10 % above the tables} -body {
    lassign [oppoint [file join $root tests cases oppoint_stand_in.txt]] status text
    set rows [regexp -all -inline -line {^\| M\S+ \| .* \|$} $text]
    set wrong [lsearch -all -inline -not -glob $rows {*| -9.09 % |}]
    list $status [llength $rows] $wrong
} -result {0 20 {}}

test tables-oppoint-2 {a log with no 1 uA point fails} -body {
    lindex [oppoint [file join $root tests cases oppoint_garbled.txt]] 0
} -result 1

test tables-oppoint-3 {a missing log fails} -body {
    lindex [oppoint [file join $folder none.log]] 0
} -result 1

cleanupTests
