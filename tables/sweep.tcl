#!/usr/bin/env tclsh
# ============================================================================
# sweep.tcl  device tables of the kit's lv MOS and rppd devices
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------
# Vgs is given as segments of start, stop and step, each one dc sweep.
# Each MOS table is a model corner of cornerMOSlv.lib at a temperature in
# C; each rppd table holds the resistor corners of cornerRES.lib at one
# temperature. The 27 C tables are the corners of the limits files, the
# others the crossings of the TIA and the comparator's skewed corners.
set grids {
    full {
        fw          {0.5 1 2 4 5 10}
        l           {0.13 0.15 0.18 0.20 0.25 0.35 0.5 1.0 2.0 4.0}
        vsb         {0 0.3 0.6 0.9}
        vgs         {{0 0.3 0.0125} {0.325 1.2 0.025}}
        vds         {0.025 0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.2}
        mos_tables  {{tt 27} {ff 27} {ss 27} {sf 27} {fs 27} {ss -40} {ff 125}}
        res_temps   {27 -40 125}
        res_corners {typ bcs wcs}
        res_w       {0.5 1 2}
    }
    small {
        fw          {5 10}
        l           {0.13 0.5}
        vsb         {0 0.6}
        vgs         {{0 1.2 0.1}}
        vds         {0.05 0.3 0.6 1.2}
        mos_tables  {{tt 27}}
        res_temps   {27}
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

# Device figures saved at each point; those with an edge part; those that
# the table takes from the low count alone, and are saved only there
set figures  {ids gm gmb gds cgs cgsol cgd cgdol cgb cjd cjs sid vth vdss}
set edged    {cgs cgd cgb cjd cjs}
set low_only {vth vdss}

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

# File stem of a table: a 27 C table keeps its corner's name, any other
# adds its temperature, m for minus (ss_m40, ff_125, rppd_m40)
proc stem {name temp} {
    if {$temp == 27} { return $name }
    return ${name}_[string map {- m} [format %g $temp]]
}

# First line of a table, which names its models and temperature; the
# loader checks it against the table asked for
proc first_line {models temp} {
    global grid_name
    return "# Written by tables/sweep.tcl --grid $grid_name at [join $models {, }], [format %g $temp] C; do not edit."
}

# ----------------------------------------------------------------------------
# MOS deck
# ----------------------------------------------------------------------------
# Source on ground, bulk at -Vsb, gate and drain swept; the PMOS sees the
# same voltages with the opposite sign. The kit reports PMOS figures as
# magnitudes.
proc mos_deck {corner temp model sign grid} {
    global finger_counts figures low_only
    set lines {}
    lappend lines "device table of $model at mos_$corner, [format %g $temp] C"
    lappend lines ".lib cornerMOSlv.lib mos_$corner"
    lappend lines ".temp [format %g $temp]"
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
                    if {$count != [lindex $finger_counts 0] && $figure in $low_only} { continue }
                    lappend saves "@n.$name.n$model\[$figure\]"
                }
            }
            incr li
        }
        incr fi
    }

    lappend lines ".control"
    lappend lines "set num_threads=1"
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
                lappend lines "write sweep.raw all"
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
proc res_deck {corner temp grid} {
    global res_lengths res_bias res_freq
    set lines {}
    lappend lines "device table of rppd at res_$corner, [format %g $temp] C"
    lappend lines ".lib cornerRES.lib res_$corner"
    lappend lines ".temp [format %g $temp]"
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
# line or a missing end mark. While the next runs go on, the command done
# is called with the folder of each run that has ended well, until one
# has failed.
proc run_all {folders jobs done} {
    global pending failures ended
    set pending 0
    set failures {}
    set ended {}
    set queue $folders
    while {[llength $queue] > 0 || $pending > 0 || [llength $ended] > 0} {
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
        if {[llength $ended] > 0} {
            set ended [lassign $ended folder]
            if {[llength $failures] == 0} { {*}$done $folder }
            continue
        }
        vwait pending
    }
    return $failures
}

proc finish {channel folder} {
    global pending failures ended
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
        } else {
            lappend ended $folder
        }
    }
    incr pending -1
}

# ----------------------------------------------------------------------------
# MOS table
# ----------------------------------------------------------------------------
# The data blocks of a run's binary raw file, one for each dc sweep, as
# the names of its vectors and its rows of values. Each block is a text
# header that ends in "Binary:" and its points, all vectors of a point in
# a row of doubles in the order of the names. The values come as doubles
# without a trip through text, which took most of the reading time.
proc raw_blocks {folder} {
    set path [file join $folder sweep.raw]
    if {[catch {open $path rb} handle]} {
        fail "$folder: no raw file of the sweep"
    }
    set blocks {}
    set section ""
    while {[gets $handle line] >= 0} {
        # Header lines up to the binary part; the block's number for messages
        set block [expr {[llength $blocks] + 1}]
        set header [list $line]
        while {$line ne "Binary:"} {
            if {[gets $handle line] < 0} {
                fail "$folder: data block $block has no binary part"
            }
            lappend header $line
        }
        set header [join $header "\n"]
        if {![regexp -line {^Flags: real$} $header]
                || ![regexp -line {^No\. Variables: (\d+)$} $header -> count]
                || ![regexp -line {^No\. Points: (\d+)$} $header -> points]
                || [set start [string first "Variables:\n" $header]] < 0} {
            fail "$folder: data block $block has a header that is not of a real dc sweep"
        }
        # A block that lists the same vectors as the one before takes its
        # names. ngspice writes a current or voltage figure as i(...) or v(...).
        set variables [string range $header $start end]
        if {$variables ne $section} {
            set section $variables
            set names {}
            foreach {- name} [regexp -all -inline -line {^\t\d+\t(\S+)\t\S+$} $variables] {
                regexp {^[iv]\((.*)\)$} $name -> name
                lappend names $name
            }
            if {[llength $names] != $count} {
                fail "$folder: data block $block names [llength $names] of its $count vectors"
            }
        }
        set values [expr {$count * $points}]
        set data [read $handle [expr {8 * $values}]]
        if {[string length $data] != 8 * $values} {
            fail "$folder: data block $block is cut short"
        }
        binary scan $data d$values values
        set rows {}
        for {set k 0} {$k < $points} {incr k} {
            lappend rows [lrange $values [expr {$k * $count}] [expr {($k + 1) * $count - 1}]]
        }
        lappend blocks [list $names $rows]
    }
    close $handle
    return $blocks
}

# Reads the data blocks in the order the deck wrote them and checks every
# block's sweep values against the grid. A figure of n fingers of width fw
# is n fw x + x_edge: x is the slope between the two instances, per um.
proc mos_table {folder grid model corner temp} {
    global finger_counts figures low_only edged mos_header
    set blocks [raw_blocks $folder]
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
                    if {$count != $low && $figure in $low_only} { continue }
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
    unset blocks

    # Bias and simulated row of every table row at one width and length, in
    # the table's order of Vsb, Vgs and Vds
    set ordered {}
    foreach vsb [dict get $grid vsb] {
        foreach segment [dict get $grid vgs] {
            foreach vgs [segment_values $segment] {
                foreach vds [dict get $grid vds] {
                    lappend ordered $vsb $vgs $vds $point($vsb,$vds,$vgs)
                }
            }
        }
    }
    unset point

    # Rows by finger width, length, Vsb, Vgs and Vds. Each per-um figure is
    # the slope between the two instances; Cgs and Cgd take their overlap
    # parts first, and the edged figures keep the remainder at the low count.
    set lines [list [first_line [list mos_$corner] $temp] \
        "# $model w=n*fw l=L ng=n for n in [join $finger_counts { and }], [format %g $temp] C; slopes per um of total width, edges per device" \
        $mos_header]
    set per_um {ids gm gmb gds cgs cgd cgb cjd cjs sid}
    set overlaps {cgs cgsol cgd cgdol}
    set line_format "%s,%s,%s,%s,%s,[join [lrepeat [expr {[llength $per_um] + [llength $edged]}] %.6e] ,],%.6f,%.6f"
    foreach fw [dict get $grid fw] {
        set span [expr {($high - $low) * $fw}]
        set low_width [expr {$low * $fw}]
        foreach l [dict get $grid l] {
            set body [row_script [dict get $places $fw $l $low] [dict get $places $fw $l $high] \
                $per_um $overlaps $line_format]
            lappend lines {*}[apply [list {ordered fw l span low_width} $body] $ordered $fw $l $span $low_width]
        }
    }
    return [join $lines "\n"]\n
}

# The loop that turns the simulated rows of one width and length into table
# lines, written out with the column of each figure as a constant: the
# same sums in the same order as a loop over the figures, without that
# loop's list commands, which took half the time of a table.
proc row_script {at_low at_high per_um overlaps line_format} {
    global edged
    set body "set lines {}\nforeach {vsb vgs vds row} \$ordered \{\n"
    set fields {}
    foreach figure $per_um {
        set k [llength $fields]
        foreach side {a b} at [list $at_low $at_high] {
            set value "\[lindex \$row [dict get $at $figure]\]"
            if {[dict exists $overlaps $figure]} {
                set value "\[expr \{$value + \[lindex \$row [dict get $at [dict get $overlaps $figure]]\]\}\]"
            }
            append body "    set $side$k $value\n"
        }
        append body "    set s$k \[expr \{(\$b$k - \$a$k) / \$span\}\]\n"
        lappend fields "\$s$k"
    }
    foreach figure $edged {
        set k [lsearch -exact $per_um $figure]
        lappend fields "\[expr \{\$a$k - \$low_width * \$s$k\}\]"
    }
    lappend fields "\[lindex \$row [dict get $at_low vth]\]" "\[lindex \$row [dict get $at_low vdss]\]"
    append body "    lappend lines \[format [list $line_format] \$fw \$l \$vsb \$vgs \$vds [join $fields]\]\n"
    append body "\}\nreturn \$lines\n"
    return $body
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
set list_only 0
set options $argv
while {[llength $options] > 0} {
    set options [lassign $options option]
    if {$option eq "--list"} {
        set list_only 1
        continue
    }
    if {$option ni {--grid --out --jobs}} {
        fail "unknown option $option (--grid, --out, --jobs, --list)"
    }
    if {[llength $options] == 0} {
        fail "$option takes a value (--grid NAME, --out DIR, --jobs N)"
    }
    set options [lassign $options value]
    switch -- $option {
        --grid { set grid_name $value }
        --out  { set out_dir [file normalize $value] }
        --jobs { set jobs $value }
    }
}
if {![dict exists $grids $grid_name]} {
    fail "unknown grid $grid_name ([join [dict keys $grids] {, }])"
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "--jobs takes a whole number of at least 1, not '$jobs'"
}
set grid [dict get $grids $grid_name]

# Every table of the grid: its file, then the run folders it is made from
set run_dir [file join $root build tables run $grid_name]
set mos_tables {}
foreach pair [dict get $grid mos_tables] {
    lassign $pair corner temp
    foreach {model sign} $mos_devices {
        set name [stem $corner $temp]_$model
        lappend mos_tables [file join $out_dir $name.csv] [file join $run_dir $name] $corner $temp $model $sign
    }
}
set res_tables {}
foreach temp [dict get $grid res_temps] {
    set name [stem rppd $temp]
    set folders [lmap corner [dict get $grid res_corners] { file join $run_dir ${name}_$corner }]
    lappend res_tables [file join $out_dir $name.csv] $folders $temp
}
if {$list_only} {
    foreach {path - - - - -} $mos_tables { puts $path }
    foreach {path - -} $res_tables { puts $path }
    exit 0
}

foreach name {PDK PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set spiceinit [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice .spiceinit]
if {![file readable $spiceinit]} {
    fail "no .spiceinit in the kit at $spiceinit"
}
set env(OMP_NUM_THREADS) 1

# ----------------------------------------------------------------------------
# Decks, runs and tables
# ----------------------------------------------------------------------------
# The MOS runs, the long ones, go first, so that the jobs end together.
# Each MOS table is written as soon as its run has ended, while the next
# runs go on; the rppd tables, a few lines each, are written at the end.
# Every table is written beside its final name first, so that a failed
# build leaves none behind.
file delete -force $run_dir
file mkdir $out_dir
set folders {}
set mos_folders [dict create]
set started [clock milliseconds]
foreach {path folder corner temp model sign} $mos_tables {
    file mkdir $folder
    file copy $spiceinit $folder
    write_file [file join $folder run.sp] [mos_deck $corner $temp $model $sign $grid]
    lappend folders $folder
    dict set mos_folders $folder [list $path $corner $temp $model]
}
foreach {path res_folders temp} $res_tables {
    foreach folder $res_folders corner [dict get $grid res_corners] {
        file mkdir $folder
        file copy $spiceinit $folder
        write_file [file join $folder run.sp] [res_deck $corner $temp $grid]
        lappend folders $folder
    }
}

set writing 0
proc write_mos {folder} {
    global mos_folders grid writing
    if {![dict exists $mos_folders $folder]} { return }
    set begun [clock milliseconds]
    lassign [dict get $mos_folders $folder] path corner temp model
    write_file $path.tmp [mos_table $folder $grid $model $corner $temp]
    file delete [file join $folder sweep.raw]
    incr writing [expr {[clock milliseconds] - $begun}]
}

set failures [run_all $folders $jobs write_mos]
if {[llength $failures] > 0} {
    foreach {path - - - - -} $mos_tables { file delete $path.tmp }
    fail [join $failures "; "]
}

set outputs {}
foreach {path - - - - -} $mos_tables {
    lappend outputs $path
}
foreach {path res_folders temp} $res_tables {
    set corners [dict get $grid res_corners]
    set lines [list [first_line [lmap corner $corners { string cat res_$corner }] $temp] \
        "# rppd b=0, [join $res_lengths { and }] um long, $res_bias V across, body on ground, [format %g $temp] C" \
        $res_header]
    foreach folder $res_folders corner $corners {
        lappend lines {*}[res_rows $folder $grid $corner]
    }
    write_file $path.tmp [join $lines "\n"]\n
    lappend outputs $path
}
foreach path $outputs {
    file rename -force $path.tmp $path
}
set finished [clock milliseconds]
puts [format "sweep: %d tables in %s from %d ngspice runs, %.1f s on %d jobs, %.1f s of it writing MOS tables" \
    [llength $outputs] $out_dir [llength $folders] [expr {($finished - $started) / 1000.0}] $jobs \
    [expr {$writing / 1000.0}]]
