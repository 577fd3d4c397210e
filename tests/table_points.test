# ============================================================================
# table_points.test  device tables against separate ngspice runs
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set tables_folder [file join $root build tables]
set folder [file join $root build test table_points]
file delete -force $folder
file mkdir $folder
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
source [file join $root sizer tables.tcl]
source [file join $root tests bench.tcl]

# ----------------------------------------------------------------------------
# Separate runs
# ----------------------------------------------------------------------------
proc simulate {name text} {
    global folder
    bench::simulate $text [file join $folder $name]
}

# Operating point of one device with its source on ground, bulk at -Vsb;
# the PMOS gets every voltage with the opposite sign
proc device_op {name model w l nf vsb vgs vds {process tt} {temp 27}} {
    set sign [expr {$model eq "sg13_lv_pmos" ? -1 : 1}]
    set probe "@n.xm.n$model"
    set text "$name\n.lib cornerMOSlv.lib mos_$process\n.temp $temp\n"
    append text [format "Vg g 0 %g\nVd d 0 %g\nVb b 0 %g\n" \
        [expr {$sign * $vgs}] [expr {$sign * $vds}] [expr {-$sign * $vsb}]]
    append text "xm d g 0 b $model w=${w}u l=${l}u ng=$nf\n.control\nop\n"
    foreach figure {ids gm gmb gds cgs cgsol cgd cgdol cgb cjd cjs sid vth vdss} {
        append text "echo \"$figure = \$&$probe\[$figure\]\"\n"
    }
    append text ".endc\n.end\n"
    set figures [simulate $name $text]
    dict set figures cgs_total [expr {[dict get $figures cgs] + [dict get $figures cgsol]}]
    dict set figures cgd_total [expr {[dict get $figures cgd] + [dict get $figures cgdol]}]
    return $figures
}

# Relative differences of table figures against a run, as "name percent";
# the figures themselves are left in compared as "name table run"
proc differences {table simulated pairs fw l nf vsb vgs vds} {
    global compared
    set result {}
    set compared {}
    foreach {column figure} $pairs {
        set looked [tables::device $table $column $fw $l $nf $vsb $vgs $vds]
        set value [dict get $simulated $figure]
        lappend result $column [expr {100.0 * ($looked / $value - 1.0)}]
        lappend compared $column $looked $value
    }
    return $result
}

# The figures of the last comparison, table against run
proc figures {name} {
    global compared
    set report {}
    foreach {column looked value} $compared {
        lappend report [format "%s %.5g / %.5g" $column $looked $value]
    }
    puts "      $name, table / run: [join $report {, }]"
}

proc beyond {name differences limit} {
    set misses {}
    set report {}
    foreach {column percent} $differences {
        lappend report [format "%s %+.3f%%" $column $percent]
    }
    puts "      $name: [join $report {, }] (limit $limit %)"
    foreach {column percent} $differences {
        if {abs($percent) > $limit} { lappend misses [format "%s %+.2f%%" $column $percent] }
    }
    return $misses
}

set nmos [tables::open_mos $tables_folder tt sg13_lv_nmos]
set pmos [tables::open_mos $tables_folder tt sg13_lv_pmos]

# ----------------------------------------------------------------------------
# Kinds of MOS figure
# ----------------------------------------------------------------------------
# The cell's 30 um, 6-finger NMOS at Vsb 0.6 V, Vgs 0.6 V and Vds 0.6 V
test points-nmos {Mn1's form at Vsb 0.6 V within 2 % of an operating point} -body {
    set run [device_op nmos sg13_lv_nmos 30 0.13 6 0.6 0.6 0.6]
    beyond points-nmos [differences $nmos $run {id ids gm gm gds gds gmb gmb} 5 0.13 6 0.6 0.6 0.6] 2
} -result {}

test points-nmos-more {the other columns at the same point within 2 %} -body {
    set run [device_op nmos_more sg13_lv_nmos 30 0.13 6 0.6 0.6 0.6]
    beyond points-nmos-more [differences $nmos $run {cgs cgs_total cjd cjd cjs cjs sid sid vth vth vdsat vdss} \
        5 0.13 6 0.6 0.6 0.6] 2
} -result {}

# Mcomp at rest: off the grid in Vsb and Vds, Vgs on its first point. Its
# gate-bulk capacitance, about 200 fF here, loads out.
test points-mcomp {Mcomp at Vgs 0 V and Vsb 0.57 V within 2 % of an operating point} -body {
    set run [device_op mcomp sg13_lv_nmos 400 0.5 40 0.57 0 0.63]
    beyond points-mcomp [differences $nmos $run {id ids gm gm gds gds gmb gmb cgs cgs_total cgb cgb} \
        10 0.5 40 0.57 0 0.63] 2
} -result {}

test points-pmos {a 30 um, 6-finger PMOS at Vsb 0.6 V within 2 % of an operating point} -body {
    set run [device_op pmos sg13_lv_pmos 30 0.13 6 0.6 0.6 0.6]
    beyond points-pmos [differences $pmos $run {id ids gm gm gds gds gmb gmb} 5 0.13 6 0.6 0.6 0.6] 2
} -result {}

# The same form at L 0.15 and 0.20 um
foreach {device model l} {
    nmos sg13_lv_nmos 0.15
    nmos sg13_lv_nmos 0.20
    pmos sg13_lv_pmos 0.15
    pmos sg13_lv_pmos 0.20
} {
    test points-$device-$l "a 30 um, 6-finger [string toupper $device] of L $l um at Vsb 0.6 V within 2 % of an operating point" -body {
        set table [expr {$device eq "nmos" ? $nmos : $pmos}]
        set run [device_op ${device}_$l $model 30 $l 6 0.6 0.6 0.6]
        beyond points-$device-$l [differences $table $run {id ids gm gm gds gds gmb gmb} 5 $l 6 0.6 0.6 0.6] 2
    } -result {}
}

# Cgd as -dQg/dVd: the imaginary part of the gate current under a 1 V AC
# drive on the drain, gate and source held by their sources. At 0.1 V of
# drain voltage the intrinsic part is a fifth of the whole, so a wrong sign
# on it moves the figure by 40 %.
test points-cgd {Cgd of Mn1's form in triode within 5 % of an AC measurement} -body {
    set text "cgd\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"
    append text "Vg g 0 0.6\nVd d 0 dc 0.1 ac 1\nVb b 0 0\n"
    append text "xm d g 0 b sg13_lv_nmos w=30u l=0.13u ng=6\n"
    append text ".control\nac lin 1 1e6 1e6\nlet c = imag(i(Vg)) / (2 * pi * 1e6)\n"
    append text "echo \"cgd = \$&c\"\n.endc\n.end\n"
    set measured [dict get [simulate cgd $text] cgd]
    set looked [tables::device $nmos cgd 5 0.13 6 0 0.6 0.1]
    set percent [expr {100.0 * ($looked / $measured - 1.0)}]
    puts [format "      points-cgd: cgd %+.3f%% (limit 5 %%), %.4g F measured" $percent $measured]
    expr {abs($percent) <= 5 ? "" : [format "cgd %+.2f%%" $percent]}
} -result {}

# The stack devices at the operating point of the hand sizing (tt, 1 uA):
# Vgs, Vds and Vsb as `make oppoint` reports them, off the grid in Vds
test points-stack {gm and gds of the four stack devices within 2 % at their bias} -body {
    set misses {}
    foreach {name model vgs vds vsb} {
        mn1 sg13_lv_nmos 0.568214 0.317586 0
        mn2 sg13_lv_nmos 0.608975 0.252    0.317586
        mp1 sg13_lv_pmos 0.631786 0.394869 0
        mp2 sg13_lv_pmos 0.710091 0.235545 0.394869
    } {
        set table [expr {$model eq "sg13_lv_nmos" ? $nmos : $pmos}]
        set run [device_op stack_$name $model 30 0.13 6 $vsb $vgs $vds]
        lappend misses {*}[beyond points-stack:$name \
            [differences $table $run {gm gm gds gds} 5 0.13 6 $vsb $vgs $vds] 2]
    }
    set misses
} -result {}

# Mcc, an NMOS whose gate is out and whose other terminals sit on vss: its
# capacitance at out is Cgs + Cgd + Cgb of the tables at the first Vds
# point, against Im(I)/(2 pi f) of its gate at 1 MHz with Vds at 0 V
test points-mcc {Mcc's gate capacitance at out 0.75 V within 5 % of an AC measurement} -body {
    set text "mcc\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"
    append text "Vg g 0 dc 0.75 ac 1\nxm 0 g 0 0 sg13_lv_nmos w=16u l=1u ng=8\n"
    append text ".control\nac lin 1 1e6 1e6\nlet c = -imag(i(Vg)) / (2 * pi * 1e6)\n"
    append text "echo \"c = \$&c\"\n.endc\n.end\n"
    set measured [dict get [simulate mcc $text] c]
    set vds [lindex [tables::grid $nmos vds] 0]
    set looked 0.0
    foreach column {cgs cgd cgb} {
        set looked [expr {$looked + [tables::device $nmos $column 2 1.0 8 0 0.75 $vds]}]
    }
    set percent [expr {100.0 * ($looked / $measured - 1.0)}]
    puts [format "      points-mcc: %+.3f%% (limit 5 %%), %.4g F measured, %.4g F from the tables" $percent $measured $looked]
    expr {abs($percent) <= 5 ? "" : [format "c %+.2f%%" $percent]}
} -result {}

# ----------------------------------------------------------------------------
# Tables of the crossings and the skewed corners
# ----------------------------------------------------------------------------
# The same 30 um, 6-finger form at Vsb 0.6 V, Vgs 0.6 V and Vds 0.6 V, every
# column, from the table of each process and temperature against an
# operating point run at that process and temperature
set crossing_columns {id ids gm gm gds gds gmb gmb cgs cgs_total cgd cgd_total cjd cjd cjs cjs sid sid vth vth vdsat vdss}
foreach {process temp device model} {
    ss -40 nmos sg13_lv_nmos
    ss -40 pmos sg13_lv_pmos
    ff 125 nmos sg13_lv_nmos
    ff 125 pmos sg13_lv_pmos
    sf  27 nmos sg13_lv_nmos
    sf  27 pmos sg13_lv_pmos
    fs  27 nmos sg13_lv_nmos
    fs  27 pmos sg13_lv_pmos
} {
    set name points-$process-[string map {- m} $temp]-$device
    test $name "a 30 um, 6-finger [string toupper $device] at mos_$process and $temp C, Vsb 0.6 V, within 2 % of an operating point" -body {
        set table [tables::open_mos $tables_folder $process $model $temp]
        set run [device_op $name $model 30 0.13 6 0.6 0.6 0.6 $process $temp]
        set misses [beyond $name [differences $table $run $crossing_columns 5 0.13 6 0.6 0.6 0.6] 2]
        figures $name
        set misses
    } -result {}
}

# Mcomp at rest at the cold slow crossing, where its leakage and its
# capacitance set the slope and the bandwidth
test points-mcomp-ss-m40 {Mcomp at Vgs 0 V and Vsb 0.57 V at mos_ss and -40 C within 2 % of an operating point} -body {
    set table [tables::open_mos $tables_folder ss sg13_lv_nmos -40]
    set run [device_op mcomp_ss_m40 sg13_lv_nmos 400 0.5 40 0.57 0 0.63 ss -40]
    set misses [beyond points-mcomp-ss-m40 [differences $table $run {id ids gm gm gds gds gmb gmb cgs cgs_total cgb cgb} \
        10 0.5 40 0.57 0 0.63] 2]
    figures points-mcomp-ss-m40
    set misses
} -result {}

# The stack devices at the hand sizing's tt bias, off the grid in Vds and
# Vsb, from the tables of both crossings
foreach {process temp} {ss -40 ff 125} {
    set name points-stack-$process-[string map {- m} $temp]
    test $name "gm and gds of the four stack devices at mos_$process and $temp C within 2 % at the tt bias" -body {
        set misses {}
        foreach {device model vgs vds vsb} {
            mn1 sg13_lv_nmos 0.568214 0.317586 0
            mn2 sg13_lv_nmos 0.608975 0.252    0.317586
            mp1 sg13_lv_pmos 0.631786 0.394869 0
            mp2 sg13_lv_pmos 0.710091 0.235545 0.394869
        } {
            set table [tables::open_mos $tables_folder $process $model $temp]
            set run [device_op ${name}_$device $model 30 0.13 6 $vsb $vgs $vds $process $temp]
            lappend misses {*}[beyond $name:$device \
                [differences $table $run {gm gm gds gds} 5 0.13 6 $vsb $vgs $vds] 2]
            figures $name:$device
        }
        set misses
    } -result {}
}

# ----------------------------------------------------------------------------
# rppd
# ----------------------------------------------------------------------------
# The feedback resistor's form, 1 um by 5.2 um, 0.1 V across it, at each
# resistor corner and each temperature of a table
foreach temp {27 -40 125} {
  set rppd [tables::open_rppd $tables_folder $temp]
  foreach corner {typ bcs wcs} {
    set name points-rppd-$corner[expr {$temp == 27 ? "" : "-[string map {- m} $temp]"}]
    test $name "RF at res_$corner and $temp C within 1 % of a resistor run" -body {
        set text "rppd\n.lib cornerRES.lib res_$corner\n.temp $temp\n"
        append text "Vr a 0 dc 0.1\nxr a 0 0 rppd w=1u l=5.2u m=1 b=0\n"
        append text "Vc c 0 dc 0 ac 1\nxc c c 0 rppd w=1u l=5.2u m=1 b=0\n"
        append text ".control\nop\nlet r = 0.1 / abs(i(Vr))\necho \"r = \$&r\"\n"
        append text "ac lin 1 1e6 1e6\nlet c = abs(imag(i(Vc))) / (2 * pi * 1e6)\necho \"c = \$&c\"\n"
        append text ".endc\n.end\n"
        set run [simulate [string range $name 7 end] $text]
        lassign [tables::rppd_value $rppd $corner 1 5.2] r c
        set misses {}
        foreach {figure looked} [list r $r c $c] {
            set percent [expr {100.0 * ($looked / [dict get $run $figure] - 1.0)}]
            puts [format "      %s: %s %+.4f%% (limit 1 %%), %.6g from the run, %.6g from the table" \
                $name $figure $percent [dict get $run $figure] $looked]
            if {abs($percent) > 1} { lappend misses [format "%s %+.2f%%" $figure $percent] }
        }
        set misses
    } -result {}
  }
}

cleanupTests
