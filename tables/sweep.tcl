#!/usr/bin/env tclsh
# ============================================================================
# sweep.tcl  device tables of the kit's lv MOS and rppd devices
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------
# Vgs is given as segments of start, stop and step, each one dc sweep.
set grids {
    full {
        fw          {0.5 1 2 4 5 10}
        l           {0.13 0.15 0.18 0.20 0.25 0.35 0.5 1.0 2.0 4.0}
        vsb         {0 0.3 0.6 0.9}
        vgs         {{0 0.3 0.0125} {0.325 1.2 0.025}}
        vds         {0.025 0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.2}
        mos_corners {tt ff ss}
        res_corners {typ bcs wcs}
        res_w       {0.5 1 2}
    }
    small {
        fw          {5 10}
        l           {0.13 0.5}
        vsb         {0 0.6}
        vgs         {{0 1.2 0.1}}
        vds         {0.05 0.3 0.6 1.2}
        mos_corners {tt}
        res_corners {typ}
        res_w       {1}
    }
}

# Devices: model, sign of the terminal voltages
set mos_devices {
    sg13_lv_nmos  1
    sg13_lv_pmos -1
}

# Finger counts of the two instances swept at each width and length. The
# kit's overlap capacitance holds a part that does not grow with the finger
# count, as do the source junctions of its even-count default areas, so
# the table keeps the slope over the count and that remainder apart.
set finger_counts {2 4}

# Device figures saved at each point; those with an edge part
set figures {ids gm gmb gds cgs cgsol cgd cgdol cgb cjd cjs sid vth vdss}
set edged   {cgs cgd cgb cjd cjs}

# Columns of a MOS table
set mos_header [join {
    fw[um] l[um] vsb[V] vgs[V] vds[V]
    id[A/um] gm[S/um] gmb[S/um] gds[S/um] cgs[F/um] cgd[F/um] cgb[F/um] cjd[F/um] cjs[F/um]
    sid[A2/Hz/um] cgs_edge[F] cgd_edge[F] cgb_edge[F] cjd_edge[F] cjs_edge[F] vth[V] vdsat[V]
} ,]
set res_header "corner,w\[um\],rsh\[ohm/sq\],rend\[ohm\],cbody\[F/um2\],cend\[F\]"

# Resistor lengths of the two-length fit, bias across it, AC frequency
set res_lengths {2 20}
set res_bias    0.1
set res_freq    1e6

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

proc segment_values {segment} {
    lassign $segment start stop step
    set count [expr {int(round(($stop - $start) / $step))}]
    set values {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend values [format %g [expr {$start + $k * $step}]]
    }
    return $values
}

proc instance {fi li count} { return "x${fi}_${li}_$count" }

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------------------
# MOS deck
# ----------------------------------------------------------------------------
# Source on ground, bulk at -Vsb, gate and drain swept; the PMOS sees the
# same voltages with the opposite sign. The kit reports PMOS figures as
# magnitudes.
proc mos_deck {corner model sign grid} {
    global finger_counts figures
    set lines {}
    lappend lines "device table of $model at mos_$corner"
    lappend lines ".lib cornerMOSlv.lib mos_$corner"
    lappend lines ".temp 27"
    lappend lines "Vg g 0 0"
    lappend lines "Vd d 0 0"
    lappend lines "Vb b 0 0"
    set saves {}
    set fi 0
    foreach fw [dict get $grid fw] {
        set li 0
        foreach l [dict get $grid l] {
            foreach count $finger_counts {
                set name [instance $fi $li $count]
                lappend lines [format "%s d g 0 b %s w=%gu l=%gu ng=%d" \
                    $name $model [expr {$fw * $count}] $l $count]
                foreach figure $figures {
                    lappend saves "@n.$name.n$model\[$figure\]"
                }
            }
            incr li
        }
        incr fi
    }

    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "set appendwrite"
    for {set k 0} {$k < [llength $saves]} {incr k 20} {
        lappend lines "save [join [lrange $saves $k [expr {$k + 19}]]]"
    }
    foreach vsb [dict get $grid vsb] {
        lappend lines [format "alter vb dc = %g" [expr {-$sign * $vsb}]]
        foreach vds [dict get $grid vds] {
            lappend lines [format "alter vd dc = %g" [expr {$sign * $vds}]]
            foreach segment [dict get $grid vgs] {
                lassign $segment start stop step
                lappend lines [format "dc vg %g %g %g" \
                    [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]]
                lappend lines "wrdata sweep.dat all"
                lappend lines "destroy all"
            }
        }
    }
    lappend lines "echo sweep finished"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines "\n"]\n
}

# ----------------------------------------------------------------------------
# rppd deck
# ----------------------------------------------------------------------------
# Each resistor sits alone between its own source and ground, body on
# ground. The AC run drives both ends together to read the body capacitance.
proc res_deck {corner grid} {
    global res_lengths res_bias res_freq
    set lines {}
    lappend lines "device table of rppd at res_$corner"
    lappend lines ".lib cornerRES.lib res_$corner"
    lappend lines ".temp 27"
    set names {}
    set wi 0
    foreach w [dict get $grid res_w] {
        set li 0
        foreach l $res_lengths {
            set name "${wi}_$li"
            lappend lines "Vr$name a$name 0 dc $res_bias ac 1"
            lappend lines [format "Xr%s a%s 0 0 rppd w=%gu l=%gu m=1 b=0" $name $name $w $l]
            lappend lines "Vc$name c$name 0 dc 0 ac 1"
            lappend lines [format "Xc%s c%s c%s 0 rppd w=%gu l=%gu m=1 b=0" $name $name $name $w $l]
            lappend names [list $name $w $l]
            incr li
        }
        incr wi
    }
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "op"
    foreach entry $names {
        lassign $entry name w l
        lappend lines "let r_$name = $res_bias / abs(i(Vr$name))"
        lappend lines "echo rppd r $w $l \$&r_$name"
    }
    lappend lines "ac lin 1 $res_freq $res_freq"
    foreach entry $names {
        lassign $entry name w l
        lappend lines "let c_$name = abs(imag(i(Vc$name))) / (2 * pi * $res_freq)"
        lappend lines "echo rppd c $w $l \$&c_$name"
    }
    lappend lines "echo sweep finished"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines "\n"]\n
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# At most jobs ngspice processes at once, each in its own folder. ngspice
# starts two threads unless its deck sets num_threads, and two such runs on
# two cores took 17 times as long. A run fails on a non-zero exit, an error
# line or a missing end mark.
proc run_all {folders jobs} {
    global pending failures
    set pending 0
    set failures {}
    set queue $folders
    while {[llength $queue] > 0 || $pending > 0} {
        while {$pending < $jobs && [llength $queue] > 0} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set here [pwd]
            cd $folder
            set channel [open "|ngspice -b -o run.log run.sp 2>@1" r]
            cd $here
            fconfigure $channel -blocking 0
            fileevent $channel readable [list finish $channel $folder]
            incr pending
        }
        vwait pending
    }
    return $failures
}

proc finish {channel folder} {
    global pending failures
    read $channel
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} problem]} {
        lappend failures "$folder: ngspice failed ([lindex [split $problem \n] 0])"
    } else {
        set handle [open [file join $folder run.log] r]
        set log [read $handle]
        close $handle
        if {[regexp -line -nocase {^.*\merror\M.*$} $log line]} {
            lappend failures "$folder: [string trim $line]"
        } elseif {![regexp -line {^sweep finished$} $log]} {
            lappend failures "$folder: the run stopped before its end"
        }
    }
    incr pending -1
}

# ----------------------------------------------------------------------------
# MOS table
# ----------------------------------------------------------------------------
# Reads the data blocks in the order the deck wrote them and checks every
# block's sweep values against the grid. A figure of n fingers of width fw
# is n fw x + x_edge: x is the slope between the two instances, per um.
proc mos_table {folder grid model label} {
    global finger_counts figures edged mos_header grid_name
    set handle [open [file join $folder sweep.dat] r]
    set blocks {}
    set block {}
    set names {}
    # Each line is read as a Tcl list, which splits on white space
    while {[gets $handle line] >= 0} {
        if {[catch {llength $line} count]} {
            fail "$folder: a line that does not split into fields"
        }
        if {$count == 0} { continue }
        if {![string is double -strict [lindex $line 0]]} {
            if {[llength $block] > 0} { lappend blocks [list $names $block] }
            set names [lrange $line 0 end]
            set block {}
            continue
        }
        lappend block $line
    }
    close $handle
    if {[llength $block] > 0} { lappend blocks [list $names $block] }
    set want [expr {[llength [dict get $grid vsb]] * [llength [dict get $grid vds]] * [llength [dict get $grid vgs]]}]
    if {[llength $blocks] != $want} {
        fail "$folder: [llength $blocks] data blocks where $want were swept"
    }

    # Column of each instance figure, the same in every block
    set names [lindex $blocks 0 0]
    set column [dict create]
    set k 0
    foreach name $names {
        dict set column $name $k
        incr k
    }
    set places [dict create]
    lassign $finger_counts low high
    set fi 0
    foreach fw [dict get $grid fw] {
        set li 0
        foreach l [dict get $grid l] {
            foreach count $finger_counts {
                foreach figure $figures {
                    set key "@n.[instance $fi $li $count].n$model\[$figure\]"
                    if {![dict exists $column $key]} {
                        fail "$folder: no vector $key"
                    }
                    dict set places $fw $l $count $figure [dict get $column $key]
                }
            }
            incr li
        }
        incr fi
    }

    # Rows of each block by Vsb, Vds and Vgs
    set index 0
    set width [llength $names]
    foreach vsb [dict get $grid vsb] {
        foreach vds [dict get $grid vds] {
            foreach segment [dict get $grid vgs] {
                lassign [lindex $blocks $index] block_names rows
                incr index
                if {$block_names ne $names} {
                    fail "$folder: data block $index names other vectors"
                }
                set values [segment_values $segment]
                if {[llength $rows] != [llength $values]} {
                    fail "$folder: a block of [llength $rows] points where [llength $values] were swept"
                }
                foreach row $rows vgs $values {
                    if {abs(abs([lindex $row 0]) - $vgs) > 1e-6} {
                        fail "$folder: sweep value [lindex $row 0] where $vgs was meant"
                    }
                    if {[llength $row] != $width} {
                        fail "$folder: a short data line at Vgs $vgs"
                    }
                    set point($vsb,$vds,$vgs) $row
                }
            }
        }
    }

    # Rows by finger width, length, Vsb, Vgs and Vds. Each per-um figure is
    # the slope between the two instances; Cgs and Cgd take their overlap
    # parts first, and the edged figures keep the remainder at the low count.
    set lines [list "# Written by tables/sweep.tcl --grid $grid_name at mos_$label; do not edit." \
        "# $model w=n*fw l=L ng=n for n in [join $finger_counts { and }], 27 C; slopes per um of total width, edges per device" \
        $mos_header]
    set per_um {ids gm gmb gds cgs cgd cgb cjd cjs sid}
    set overlaps {cgs cgsol cgd cgdol}
    set edge_places [lmap figure $edged {lsearch -exact $per_um $figure}]
    set line_format "%s,%s,%s,%s,%s,[join [lrepeat [expr {[llength $per_um] + [llength $edged]}] %.6e] ,],%.6f,%.6f"
    foreach fw [dict get $grid fw] {
        set span [expr {($high - $low) * $fw}]
        set low_width [expr {$low * $fw}]
        foreach l [dict get $grid l] {
            set at_low  [dict get $places $fw $l $low]
            set at_high [dict get $places $fw $l $high]
            set low_columns  [lmap figure $per_um { dict get $at_low $figure }]
            set high_columns [lmap figure $per_um { dict get $at_high $figure }]
            set low_overlaps {}
            set high_overlaps {}
            foreach {intrinsic overlap} $overlaps {
                set place [lsearch -exact $per_um $intrinsic]
                lappend low_overlaps  $place [dict get $at_low $overlap]
                lappend high_overlaps $place [dict get $at_high $overlap]
            }
            set vth_column  [dict get $at_low vth]
            set vdss_column [dict get $at_low vdss]
            foreach vsb [dict get $grid vsb] {
                foreach segment [dict get $grid vgs] {
                    foreach vgs [segment_values $segment] {
                        foreach vds [dict get $grid vds] {
                            set row $point($vsb,$vds,$vgs)
                            set a [lmap k $low_columns { lindex $row $k }]
                            set b [lmap k $high_columns { lindex $row $k }]
                            foreach {place k} $low_overlaps {
                                lset a $place [expr {[lindex $a $place] + [lindex $row $k]}]
                            }
                            foreach {place k} $high_overlaps {
                                lset b $place [expr {[lindex $b $place] + [lindex $row $k]}]
                            }
                            set slopes [lmap x $a y $b { expr {($y - $x) / $span} }]
                            set edges [lmap place $edge_places {
                                expr {[lindex $a $place] - $low_width * [lindex $slopes $place]}
                            }]
                            lappend lines [format $line_format $fw $l $vsb $vgs $vds {*}$slopes {*}$edges \
                                [lindex $row $vth_column] [lindex $row $vdss_column]]
                        }
                    }
                }
            }
        }
    }
    return [join $lines "\n"]\n
}

# ----------------------------------------------------------------------------
# rppd rows
# ----------------------------------------------------------------------------
# Two lengths at each width give the slope and intercept of R and C.
proc res_rows {folder grid corner} {
    global res_lengths
    set handle [open [file join $folder run.log] r]
    set log [read $handle]
    close $handle
    set found [dict create]
    foreach {- kind w l value} [regexp -all -inline -line {^rppd (r|c) (\S+) (\S+) (\S+)$} $log] {
        if {![string is double -strict $value]} {
            fail "$folder: rppd $kind $w $l is not a number: '$value'"
        }
        dict set found $kind [format %g $w] [format %g $l] $value
    }
    lassign $res_lengths l1 l2
    set rows {}
    foreach w [dict get $grid res_w] {
        set w [format %g $w]
        foreach kind {r c} {
            foreach l [list $l1 $l2] {
                if {![dict exists $found $kind $w [format %g $l]]} {
                    fail "$folder: no rppd $kind figure at w $w, l $l"
                }
            }
        }
        set r1 [dict get $found r $w [format %g $l1]]
        set r2 [dict get $found r $w [format %g $l2]]
        set c1 [dict get $found c $w [format %g $l1]]
        set c2 [dict get $found c $w [format %g $l2]]
        set rsh   [expr {($r2 - $r1) / (($l2 - $l1) / $w)}]
        set rend  [expr {($r1 - $rsh * $l1 / $w) / 2.0}]
        set cbody [expr {($c2 - $c1) / ($w * ($l2 - $l1))}]
        set cend  [expr {($c1 - $cbody * $w * $l1) / 2.0}]
        lappend rows [format "%s,%s,%.6f,%.6f,%.6e,%.6e" $corner $w $rsh $rend $cbody $cend]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
set grid_name full
set out_dir [file join $root build tables]
set jobs 2
foreach {option value} $argv {
    switch -- $option {
        --grid { set grid_name $value }
        --out  { set out_dir [file normalize $value] }
        --jobs { set jobs $value }
        default { fail "unknown option $option (--grid, --out, --jobs)" }
    }
}
if {[llength $argv] % 2 != 0} {
    fail "options take a value each (--grid NAME, --out DIR, --jobs N)"
}
if {![dict exists $grids $grid_name]} {
    fail "unknown grid $grid_name ([join [dict keys $grids] {, }])"
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "--jobs takes a whole number of at least 1, not '$jobs'"
}
foreach name {PDK PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set spiceinit [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice .spiceinit]
if {![file readable $spiceinit]} {
    fail "no .spiceinit in the kit at $spiceinit"
}
set env(OMP_NUM_THREADS) 1
set grid [dict get $grids $grid_name]

# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------
set run_dir [file join $root build tables run $grid_name]
file delete -force $run_dir
set folders {}
set started [clock milliseconds]
foreach corner [dict get $grid mos_corners] {
    foreach {model sign} $mos_devices {
        set folder [file join $run_dir ${corner}_$model]
        file mkdir $folder
        file copy $spiceinit $folder
        write_file [file join $folder run.sp] [mos_deck $corner $model $sign $grid]
        lappend folders $folder
    }
}
foreach corner [dict get $grid res_corners] {
    set folder [file join $run_dir rppd_$corner]
    file mkdir $folder
    file copy $spiceinit $folder
    write_file [file join $folder run.sp] [res_deck $corner $grid]
    lappend folders $folder
}

set failures [run_all $folders $jobs]
if {[llength $failures] > 0} {
    fail [join $failures "; "]
}
set simulated [clock milliseconds]

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
# Every table is written beside its final name first, so that a failed
# build leaves none behind.
file mkdir $out_dir
set outputs {}
foreach corner [dict get $grid mos_corners] {
    foreach {model sign} $mos_devices {
        set folder [file join $run_dir ${corner}_$model]
        set path [file join $out_dir ${corner}_$model.csv]
        write_file $path.tmp [mos_table $folder $grid $model $corner]
        lappend outputs $path
    }
}
set lines [list "# Written by tables/sweep.tcl --grid $grid_name at res_[join [dict get $grid res_corners] {, res_}]; do not edit." \
    "# rppd b=0, [join $res_lengths { and }] um long, $res_bias V across, body on ground, 27 C" $res_header]
foreach corner [dict get $grid res_corners] {
    lappend lines {*}[res_rows [file join $run_dir rppd_$corner] $grid $corner]
}
set path [file join $out_dir rppd.csv]
write_file $path.tmp [join $lines "\n"]\n
lappend outputs $path
foreach path $outputs {
    file rename -force $path.tmp $path
}
foreach folder $folders {
    file delete [file join $folder sweep.dat]
}
set finished [clock milliseconds]
puts [format "sweep: %d tables in %s, %.1f s of ngspice and %.1f s of tables on %d jobs" \
    [llength $outputs] $out_dir [expr {($simulated - $started) / 1000.0}] \
    [expr {($finished - $simulated) / 1000.0}] $jobs]
