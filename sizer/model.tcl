# ============================================================================
# model.tcl  refined model of the tia from the device tables
# ============================================================================

package provide cabsize::model 1.0
package require cabsize::tables
package require cabsize::solve
source [file join [file dirname [file dirname [file normalize [info script]]]] checks stability.tcl]

namespace eval model {
    # Devices as netlist/tia.tcl writes them: name, kind, d g s b or a b body
    variable cell {
        Mn1   nmos n1   in   vss  vss
        Mn2   nmos out  vbn  n1   vss
        Mp1   pmos p1   in   vdd  vdd
        Mp2   pmos out  vctl p1   vdd
        RF    res  in   out  vss  -
        Mcomp nmos vdd  out  in   vss
        Rbn   res  vdd  vbn  vss  -
        Mbn1  nmos vbn  vbn  nb   vss
        Mbn2  nmos nb   nb   vss  vss
        Mbp1  pmos pb   pb   vdd  vdd
        Mbp2  pmos vctl vctl pb   vdd
        Rbp   res  vctl vss  vss  -
    }
    # Devices that a sizing may leave out
    variable optional_cell {
        Mcc   nmos vss  out  vss  vss
    }
    variable bias_devices  {Rbn Mbn1 Mbn2 Mbp1 Mbp2 Rbp}
    variable bias_nodes    {vbn nb vctl pb}
    variable signal_nodes  {in out n1 p1}
    variable ac_nodes      {in out n1 p1 vbn nb vctl pb}
    variable temperature   27.0
    variable boltzmann     1.380649e-23

    # Noise integration: lower end, points a decade
    variable noise_start   1e4
    variable noise_points  40
    # Bandwidth scan: points a decade from 1 MHz to the top frequency
    variable scan_points   20
    variable scan_top      1e11
}

# ----------------------------------------------------------------------------
# Devices of one sizing at one corner
# ----------------------------------------------------------------------------
# A context holds the tables of a corner: nmos, pmos, rppd, res (the rppd
# corner), vdd and the fixture's capacitances.
proc model::devices {context sizing} {
    variable cell
    variable optional_cell
    set devices {}
    foreach {name kind a b c d} [concat $cell $optional_cell] {
        set key [string tolower $name]
        if {$name ni $cell && ![dict exists $sizing ${key}_w]} { continue }
        set w [dict get $sizing ${key}_w]
        set l [dict get $sizing ${key}_l]
        if {$kind eq "res"} {
            lassign [tables::rppd_value [dict get $context rppd] [dict get $context res] $w $l] r c_body
            if {[info exists solve::mismatch($name)]} {
                set r [expr {$r * [lindex $solve::mismatch($name) 1]}]
            }
            lappend devices [list res $name [expr {1.0 / $r}] $a $b $c $c_body $w $l]
        } else {
            set nf [dict get $sizing ${key}_nf]
            set polarity [expr {$kind eq "nmos" ? 1 : -1}]
            set table [dict get $context $kind]
            # the grid's own spelling of the finger width and length
            set fw [tables::grid_value $table fw [expr {$w / double($nf)}]]
            set l  [tables::grid_value $table l $l]
            lappend devices [list mos $name $table $polarity $fw $l $nf $a $b $c $d]
        }
    }
    return $devices
}

# Temperature of a context, 27 C where it names none
proc model::temperature {context} {
    variable temperature
    if {[dict exists $context temp]} { return [dict get $context temp] }
    return $temperature
}

proc model::pick {devices names} {
    set chosen {}
    foreach device $devices {
        if {[lindex $device 1] in $names} { lappend chosen $device }
    }
    return $chosen
}

# Elements of the DC solve: MOS devices as they are, resistors without body
proc model::elements {devices} {
    lmap device $devices {
        if {[lindex $device 0] eq "res"} { lrange $device 0 4 } else { set device }
    }
}

# ----------------------------------------------------------------------------
# DC solves
# ----------------------------------------------------------------------------
# Bias branches first, because no signal node reaches them in DC
proc model::bias {context devices} {
    variable bias_devices
    variable bias_nodes
    set vdd [dict get $context vdd]
    set circuit [dict create nodes $bias_nodes fixed [dict create vdd $vdd vss 0.0] \
        top $vdd elements [elements [pick $devices $bias_devices]]]
    set start [list [expr {0.75 * $vdd}] [expr {0.4 * $vdd}] [expr {0.1 * $vdd}] [expr {0.6 * $vdd}]]
    set x [solve::dc $circuit $start]
    set voltages [dict create vdd $vdd vss 0.0]
    foreach node $bias_nodes value $x { dict set voltages $node $value }
    return $voltages
}

# Signal nodes at photocurrent iph, from the start x or a neutral guess
proc model::signal {context devices bias iph {x {}}} {
    variable signal_nodes
    set vdd [dict get $context vdd]
    set fixed [dict create vdd $vdd vss 0.0 vbn [dict get $bias vbn] vctl [dict get $bias vctl]]
    set elements [elements [pick $devices {Mn1 Mn2 Mp1 Mp2 RF Mcomp}]]
    lappend elements [list current Iph $iph in vss]
    set circuit [dict create nodes $signal_nodes fixed $fixed top $vdd elements $elements]
    if {$x eq ""} {
        set x [list [expr {0.5 * $vdd}] [expr {0.5 * $vdd}] [expr {0.25 * $vdd}] [expr {0.75 * $vdd}]]
    }
    return [solve::dc $circuit $x]
}

proc model::voltages {bias x} {
    variable signal_nodes
    set voltages $bias
    foreach node $signal_nodes value $x { dict set voltages $node $value }
    return $voltages
}

# Current that a device carries from its first to its second node
proc model::through {device voltages} {
    if {[lindex $device 0] eq "res"} {
        lassign $device - - conductance a b
        return [expr {$conductance * ([dict get $voltages $a] - [dict get $voltages $b])}]
    }
    lassign [lrange $device 7 10] d g s b
    return [lindex [solve::mos [lrange $device 1 6] [dict get $voltages $d] \
        [dict get $voltages $g] [dict get $voltages $s] [dict get $voltages $b]] 0]
}

# Current drawn from vdd
proc model::supply {devices voltages} {
    set total 0.0
    foreach device $devices {
        set a [lindex $device [expr {[lindex $device 0] eq "res" ? 3 : 7}]]
        set b [lindex $device [expr {[lindex $device 0] eq "res" ? 4 : 9}]]
        if {$a eq "vdd"} { set total [expr {$total + [through $device $voltages]}] }
        if {$b eq "vdd"} { set total [expr {$total - [through $device $voltages]}] }
    }
    return $total
}

# ----------------------------------------------------------------------------
# DC transfer
# ----------------------------------------------------------------------------
# The grid of the dc bench: decade points from one point below 1 uA to
# 1 mA, then linear steps to one step past 5 mA. The end points only serve
# the central differences of their neighbours.
proc model::dc_grid {decade_points linear_points} {
    set grid {}
    for {set k 0} {$k < $decade_points} {incr k} {
        lappend grid [expr {1e-6 * pow(10.0, ($k - 1) / 20.0)}]
    }
    for {} {$k < $decade_points + $linear_points} {incr k} {
        lappend grid [expr {1e-3 + 25e-6 * ($k - $decade_points + 1)}]
    }
    return $grid
}

# Signal node voltages at each grid point, started from a straight line
# through the two points before; a step that does not converge is split in
# two, at most eight times
proc model::transfer {context devices bias start grid} {
    set x $start
    set previous 0.0
    set before {}
    set states {}
    foreach iph $grid {
        set guess $x
        if {$before ne ""} {
            lassign $before iph_before x_before
            set ratio [expr {($iph - $previous) / ($previous - $iph_before)}]
            set guess [lmap a $x b $x_before {expr {$a + $ratio * ($a - $b)}}]
        }
        if {[catch {signal $context $devices $bias $iph $guess} solved]} {
            set solved [march $context $devices $bias $previous $iph $x 0]
        }
        set before [list $previous $x]
        set x $solved
        set previous $iph
        lappend states $x
    }
    return $states
}

proc model::march {context devices bias from to x depth} {
    if {![catch {signal $context $devices $bias $to $x} result]} {
        return $result
    }
    if {$depth >= 8} { error $result }
    set middle [expr {0.5 * ($from + $to)}]
    set x [march $context $devices $bias $from $middle $x [expr {$depth + 1}]]
    return [march $context $devices $bias $middle $to $x [expr {$depth + 1}]]
}

# Least central-difference slope and least rail distance over the inner
# points, as the dc bench reads them
proc model::transfer_figures {grid outputs vdd} {
    set slope_min Inf
    set slope_at 0.0
    set headroom Inf
    set count [llength $grid]
    for {set k 1} {$k < $count - 1} {incr k} {
        set slope [expr {([lindex $outputs [expr {$k + 1}]] - [lindex $outputs [expr {$k - 1}]])
                         / ([lindex $grid [expr {$k + 1}]] - [lindex $grid [expr {$k - 1}]])}]
        if {$slope < $slope_min} { set slope_min $slope; set slope_at [lindex $grid $k] }
        set output [lindex $outputs $k]
        set headroom [expr {min($headroom, $output, $vdd - $output)}]
    }
    return [dict create slope_min $slope_min slope_at $slope_at headroom $headroom \
        out_end [lindex $outputs end-1]]
}

# ----------------------------------------------------------------------------
# Small-signal parameters
# ----------------------------------------------------------------------------
# Conductances, capacitances and drain noise of every device at one
# operating point. A device with its drain below its source is entered
# with the two swapped.
proc model::small_signal {devices voltages} {
    set parameters [dict create]
    foreach device $devices {
        set name [lindex $device 1]
        if {[lindex $device 0] eq "res"} {
            lassign $device - - conductance a b body c_body
            dict set parameters $name [dict create kind res g $conductance a $a b $b body $body c_body $c_body]
            continue
        }
        lassign $device - - table polarity fw l nf d g s b
        if {$polarity * ([dict get $voltages $d] - [dict get $voltages $s]) < 0.0} {
            lassign [list $s $d] d s
        }
        set vgs [expr {$polarity * ([dict get $voltages $g] - [dict get $voltages $s])}]
        set vds [expr {$polarity * ([dict get $voltages $d] - [dict get $voltages $s])}]
        set vsb [expr {$polarity * ([dict get $voltages $s] - [dict get $voltages $b])}]
        lassign [solve::point $name $table $fw $l $vsb $vgs $vds] id gm gds gmb
        set vds_low [lindex [tables::grid $table vds] 0]
        set shift 0.0
        set factor 1.0
        if {[info exists solve::mismatch($name)]} { lassign $solve::mismatch($name) shift factor }
        if {$vgs - $shift >= 0.0 && $vds >= $vds_low} {
            # the slopes of the tables' own columns, not those of a DC step
            foreach column {gm gds gmb} {
                set $column [expr {$factor * [tables::lookup $table $column $fw $l $vsb [expr {$vgs - $shift}] $vds]}]
            }
        }
        set vgs [expr {min(max($vgs, 0.0), 1.2)}]
        set vds [expr {min(max($vds, $vds_low), 1.2)}]
        set width [expr {$nf * $fw}]
        set entry [dict create kind mos d $d g $g s $s b $b \
            id [expr {$id * $width}] gm [expr {$gm * $width}] \
            gds [expr {$gds * $width}] gmb [expr {$gmb * $width}] \
            vgs $vgs vds $vds vsb $vsb]
        foreach column {cgs cgd cgb cjd cjs sid} {
            dict set entry $column [tables::device $table $column $fw $l $nf $vsb $vgs $vds]
        }
        dict set entry vth [tables::lookup $table vth $fw $l $vsb $vgs $vds]
        dict set parameters $name $entry
    }
    return $parameters
}

# Drain-source and saturation voltage of one device at an operating point
proc model::region {devices voltages name} {
    set entry [dict get [small_signal [pick $devices $name] $voltages] $name]
    set device [lindex [pick $devices $name] 0]
    lassign $device - - table polarity fw l
    set vdsat [tables::lookup $table vdsat $fw $l [dict get $entry vsb] [dict get $entry vgs] [dict get $entry vds]]
    return [list [dict get $entry vds] $vdsat]
}

# ----------------------------------------------------------------------------
# Nodal small-signal model
# ----------------------------------------------------------------------------
# Conductance and capacitance matrices over the nodes, as lists of rows;
# the held nodes are tied to ground
proc model::matrices {parameters context nodes {held {}}} {
    set n [llength $nodes]
    set index [dict create]
    set k 0
    foreach node $nodes { dict set index $node $k; incr k }
    set conductance [lrepeat $n [lrepeat $n 0.0]]
    set capacitance [lrepeat $n [lrepeat $n 0.0]]

    # stamp: value into the matrix between row nodes and column nodes
    set stamps {}
    dict for {name entry} $parameters {
        if {[dict get $entry kind] eq "res"} {
            set a [dict get $entry a]
            set b [dict get $entry b]
            set body [dict get $entry body]
            set half [expr {0.5 * [dict get $entry c_body]}]
            lappend stamps [list g $a $b [dict get $entry g]]
            lappend stamps [list c $a $body $half] [list c $b $body $half]
            continue
        }
        dict with entry {
            # drain current: gm vgs + gds vds + gmb vbs, from d to s
            foreach {node sign} [list $d 1.0 $s -1.0] {
                lappend stamps [list t $node $g [expr {$sign * $gm}]]
                lappend stamps [list t $node $d [expr {$sign * $gds}]]
                lappend stamps [list t $node $b [expr {$sign * $gmb}]]
                lappend stamps [list t $node $s [expr {-$sign * ($gm + $gds + $gmb)}]]
            }
            lappend stamps [list c $g $s $cgs] [list c $g $d $cgd] [list c $g $b $cgb] \
                [list c $d $b $cjd] [list c $s $b $cjs]
        }
    }
    set fixture [corners::input_load $context]
    lappend stamps [list c in gnd $fixture] [list c out gnd [dict get $context c_load]]

    foreach stamp $stamps {
        lassign $stamp type a b value
        if {$a in $held} { set a gnd }
        if {$b in $held} { set b gnd }
        if {$type eq "t"} {
            # transconductance: row a, column b
            if {[dict exists $index $a] && [dict exists $index $b]} {
                set i [dict get $index $a]
                set j [dict get $index $b]
                lset conductance $i $j [expr {[lindex $conductance $i $j] + $value}]
            }
            continue
        }
        set matrix [expr {$type eq "g" ? "conductance" : "capacitance"}]
        foreach {p q sign} [list $a $a 1.0 $b $b 1.0 $a $b -1.0 $b $a -1.0] {
            if {[dict exists $index $p] && [dict exists $index $q]} {
                set i [dict get $index $p]
                set j [dict get $index $q]
                lset $matrix $i $j [expr {[lindex [set $matrix] $i $j] + $sign * $value}]
            }
        }
    }
    return [list $conductance $capacitance]
}

# Node voltages for unit current injected into node at frequency f; with
# transpose, the adjoint solution, whose entry k is the output voltage per
# unit current injected at node k
proc model::response {matrices nodes f inject {transpose 0}} {
    lassign $matrices g c
    set w [expr {2.0 * acos(-1.0) * $f}]
    set n [llength $nodes]
    set ar {}
    set ai {}
    for {set i 0} {$i < $n} {incr i} {
        set row_r {}
        set row_i {}
        for {set j 0} {$j < $n} {incr j} {
            if {$transpose} { set p $j; set q $i } else { set p $i; set q $j }
            lappend row_r [lindex $g $p $q]
            lappend row_i [expr {$w * [lindex $c $p $q]}]
        }
        lappend ar $row_r
        lappend ai $row_i
    }
    set br [lrepeat $n 0.0]
    lset br [lsearch -exact $nodes $inject] 1.0
    return [solve::complex $ar $ai $br [lrepeat $n 0.0]]
}

proc model::magnitude {solution k} {
    lassign $solution xr xi
    return [expr {hypot([lindex $xr $k], [lindex $xi $k])}]
}

# Transimpedance in ohm at f
proc model::zt {matrices nodes f} {
    return [magnitude [response $matrices $nodes $f in] [lsearch -exact $nodes out]]
}

# Gain at 1 MHz, first -3 dB point above it and peaking over the scan of
# |Zt|, which command gives at a frequency appended to it
proc model::response_figures {command} {
    variable scan_points
    variable scan_top
    set reference [{*}$command 1e6]
    set target [expr {$reference / sqrt(2.0)}]
    set peak $reference
    set low 1e6
    set high {}
    set steps [expr {int(round(log10($scan_top / 1e6) * $scan_points))}]
    for {set k 1} {$k <= $steps} {incr k} {
        set f [expr {1e6 * pow(10.0, double($k) / $scan_points)}]
        set value [{*}$command $f]
        set peak [expr {max($peak, $value)}]
        if {$value < $target} { set high $f; break }
        set low $f
    }
    if {$high eq ""} {
        error "model: the transimpedance does not fall 3 dB below [format %g $scan_top] Hz"
    }
    for {set k 0} {$k < 40} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$command $middle] < $target} { set high $middle } else { set low $middle }
    }
    set bandwidth [expr {sqrt($low * $high)}]
    return [dict create zt $reference bandwidth $bandwidth peak [expr {20.0 * log10($peak / $reference)}]]
}

proc model::ac_figures {matrices nodes} {
    return [response_figures [list model::zt $matrices $nodes]]
}

# Input capacitance with out held: Im(Yin) / (2 pi f) at 1 MHz
proc model::cin {parameters context {nodes {in n1 p1 vbn nb vctl pb}}} {
    set matrices [matrices $parameters $context $nodes out]
    lassign [response $matrices $nodes 1e6 in] xr xi
    set vr [lindex $xr 0]
    set vi [lindex $xi 0]
    set size [expr {$vr * $vr + $vi * $vi}]
    return [expr {(-$vi / $size) / (2.0 * acos(-1.0) * 1e6)}]
}

# Noise sources: nodes a and b and the density in A2/Hz
proc model::noise_sources {parameters {temperature ""}} {
    variable boltzmann
    if {$temperature eq ""} { set temperature $model::temperature }
    set kt4 [expr {4.0 * $boltzmann * ($temperature + 273.15)}]
    set sources {}
    dict for {name entry} $parameters {
        if {[dict get $entry kind] eq "res"} {
            lappend sources [list $name [dict get $entry a] [dict get $entry b] [expr {$kt4 * [dict get $entry g]}]]
        } else {
            lappend sources [list $name [dict get $entry d] [dict get $entry s] [dict get $entry sid]]
        }
    }
    return $sources
}

# Input-referred noise current integrated from noise_start to f_stop, and
# the share of each source
proc model::noise {matrices nodes parameters f_stop {temperature ""}} {
    variable noise_start
    variable noise_points
    set sources [noise_sources $parameters $temperature]
    set output [lsearch -exact $nodes out]
    set input  [lsearch -exact $nodes in]
    set decades [expr {log10($f_stop / $noise_start)}]
    set steps [expr {max(2, int(ceil($decades * $noise_points)))}]
    set total 0.0
    set shares [dict create]
    set previous {}
    for {set k 0} {$k <= $steps} {incr k} {
        set f [expr {$noise_start * pow(10.0, $decades * $k / $steps)}]
        lassign [response $matrices $nodes $f out 1] zr zi
        set gain2 [expr {pow([lindex $zr $input], 2) + pow([lindex $zi $input], 2)}]
        set densities {}
        foreach source $sources {
            lassign $source name a b density
            set ia [lsearch -exact $nodes $a]
            set ib [lsearch -exact $nodes $b]
            set tr [expr {($ia < 0 ? 0.0 : [lindex $zr $ia]) - ($ib < 0 ? 0.0 : [lindex $zr $ib])}]
            set ti [expr {($ia < 0 ? 0.0 : [lindex $zi $ia]) - ($ib < 0 ? 0.0 : [lindex $zi $ib])}]
            lappend densities [expr {$density * ($tr * $tr + $ti * $ti) / $gain2}]
        }
        if {$previous ne ""} {
            lassign $previous f0 densities0
            foreach source $sources now $densities before $densities0 {
                set part [expr {0.5 * ($now + $before) * ($f - $f0)}]
                set name [lindex $source 0]
                set sum [expr {[dict exists $shares $name] ? [dict get $shares $name] : 0.0}]
                dict set shares $name [expr {$sum + $part}]
                set total [expr {$total + $part}]
            }
        }
        set previous [list $f $densities]
    }
    return [dict create rms [expr {sqrt($total)}] shares $shares]
}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
# Loop gain at f with the loop broken at the gates of Mn1 and Mp1, as the
# stability check breaks it: their gates move to a node of their own, tied
# to in by a source whose current is one more unknown. One solve injects
# 1 V in that source, the other 1 A into in; the stability check's formula
# takes the two.
proc model::loop_gain {parameters context f {nodes {}}} {
    variable ac_nodes
    if {$nodes eq ""} { set nodes $ac_nodes }
    set nodes [list {*}$nodes gate]
    foreach name {Mn1 Mp1} {
        if {![dict exists $parameters $name]} { error "model: no $name to break the loop at" }
        dict set parameters $name g gate
    }
    lassign [matrices $parameters $context $nodes] g c
    set w [expr {2.0 * acos(-1.0) * $f}]
    set n [llength $nodes]
    set x [lsearch -exact $nodes in]
    set y [lsearch -exact $nodes gate]
    set ar {}
    set ai {}
    for {set i 0} {$i < $n} {incr i} {
        set row_r [lindex $g $i]
        set row_i [lmap value [lindex $c $i] { expr {$w * $value} }]
        lappend row_r [expr {$i == $x ? 1.0 : ($i == $y ? -1.0 : 0.0)}]
        lappend row_i 0.0
        lappend ar $row_r
        lappend ai $row_i
    }
    set constraint [lrepeat [expr {$n + 1}] 0.0]
    lset constraint $x -1.0
    lset constraint $y 1.0
    lappend ar $constraint
    lappend ai [lrepeat [expr {$n + 1}] 0.0]
    set zero [lrepeat [expr {$n + 1}] 0.0]

    set voltage $zero
    lset voltage $n 1.0
    lassign [solve::complex $ar $ai $voltage $zero] vr vi
    set current $zero
    lset current $x 1.0
    lassign [solve::complex $ar $ai $current $zero] cr ci
    return [stability::loop_gain [list [lindex $vr $x] [lindex $vi $x]] [list [lindex $vr $y] [lindex $vi $y]] \
        [list [lindex $cr $n] [lindex $ci $n]] 1.0]
}

# Frequencies from start to the stability check's last, at its points a
# decade
proc model::loop_frequencies {start} {
    set frequencies {}
    set steps [expr {int(round(log10($stability::stop / $start) * $stability::points))}]
    for {set k 0} {$k <= $steps} {incr k} {
        lappend frequencies [expr {$start * pow(10.0, double($k) / $stability::points)}]
    }
    return $frequencies
}

# Phase and gain margin over the stability check's sweep; where the loop
# gain stays below 0 dB, the rise of the transimpedance with the input
# gates held, as the check measures it. With a stride above 1 the sweep
# takes every stride-th point, and every point only between two of those
# where the loop gain crosses 0 dB or the phase crosses -180 degrees, which
# gives the same margins for a quarter of the solves where the phase moves
# by less than 180 degrees a step; the search uses it, the predictions not.
proc model::loop_margins {parameters context {nodes {}} {stride 1}} {
    set frequencies [loop_frequencies $stability::start]
    set count [llength $frequencies]
    if {$stride <= 1} {
        set gains [lmap f $frequencies { loop_gain $parameters $context $f $nodes }]
    } else {
        set coarse [lsort -integer -unique [concat [lmap k [lsearch -all $frequencies *] {
            expr {$k % $stride == 0 ? $k : [continue]}}] [expr {$count - 1}]]]
        set solved [dict create]
        foreach k $coarse { dict set solved $k [loop_gain $parameters $context [lindex $frequencies $k] $nodes] }
        lassign [stability::bode [lmap k $coarse { dict get $solved $k }]] magnitudes phases
        for {set j 0} {$j < [llength $coarse] - 1} {incr j} {
            set m0 [lindex $magnitudes $j]
            set m1 [lindex $magnitudes [expr {$j + 1}]]
            set u0 [expr {floor(([lindex $phases $j] + 180.0) / 360.0)}]
            set u1 [expr {floor(([lindex $phases [expr {$j + 1}]] + 180.0) / 360.0)}]
            if {($m0 >= 0.0) == ($m1 >= 0.0) && $u0 == $u1} { continue }
            for {set k [expr {[lindex $coarse $j] + 1}]} {$k < [lindex $coarse [expr {$j + 1}]]} {incr k} {
                dict set solved $k [loop_gain $parameters $context [lindex $frequencies $k] $nodes]
            }
        }
        set kept [lsort -integer [dict keys $solved]]
        set frequencies [lmap k $kept { lindex $frequencies $k }]
        set gains [lmap k $kept { dict get $solved $k }]
    }
    set margins [stability::margins $frequencies $gains]
    if {[dict get $margins pm] eq ""} {
        lassign [held_rise $parameters $context $nodes] rise at
        dict set margins held $rise
        dict set margins held_hz $at
    }
    return $margins
}

# Rise of the transimpedance above its value at the check's first held
# frequency with the gates of Mn1 and Mp1 on AC ground, and its frequency
proc model::held_rise {parameters context {nodes {}}} {
    variable ac_nodes
    if {$nodes eq ""} { set nodes $ac_nodes }
    foreach name {Mn1 Mp1} {
        if {![dict exists $parameters $name]} { error "model: no $name to hold" }
        dict set parameters $name g held
    }
    set matrices [matrices $parameters $context $nodes]
    set frequencies [loop_frequencies $stability::held_start]
    set k [lsearch -exact $nodes out]
    set responses [lmap f $frequencies {
        lassign [response $matrices $nodes $f in] xr xi
        list [lindex $xr $k] [lindex $xi $k]
    }]
    return [stability::rise $frequencies $responses]
}

# ----------------------------------------------------------------------------
# Two-pole form
# ----------------------------------------------------------------------------
# Nodes in and out only: Gm of the inverter, the cascode output resistance,
# RF with Mcomp's Cgs across it, Cin of equation (7) with Mcomp's source
# junction and half the rppd body, Cout with C_LOAD, the drains at out,
# Mcomp's gate-drain and gate-bulk capacitance and the other half of the
# body. Mcomp sits in depletion at rest, so its gate-bulk capacitance, about
# 200 fF, is some 40 % of Cout.
# Capacitance at out of the two-pole form: the load, the cascode drains,
# Mcomp's gate-drain and gate-bulk capacitance and half the RF body
proc model::cout {parameters context} {
    set n2 [dict get $parameters Mn2]
    set p2 [dict get $parameters Mp2]
    set comp [dict get $parameters Mcomp]
    return [expr {[dict get $context c_load] + [dict get $comp cgd] + [dict get $comp cgb]
                  + [dict get $n2 cgd] + [dict get $p2 cgd] + [dict get $n2 cjd] + [dict get $p2 cjd]
                  + 0.5 * [dict get $parameters RF c_body]}]
}

proc model::two_pole {parameters context} {
    set n1 [dict get $parameters Mn1]
    set n2 [dict get $parameters Mn2]
    set p1 [dict get $parameters Mp1]
    set p2 [dict get $parameters Mp2]
    set comp [dict get $parameters Mcomp]
    set rf [dict get $parameters RF]
    set gm [expr {[dict get $n1 gm] + [dict get $p1 gm]}]
    set rn [cascode $n1 $n2]
    set rp [cascode $p1 $p2]
    set go [expr {1.0 / $rn + 1.0 / $rp}]
    set gf [dict get $rf g]
    set cf [dict get $comp cgs]
    set body [expr {0.5 * [dict get $rf c_body]}]
    set cin [expr {[corners::input_load $context]
                   + [dict get $n1 cgs] + [dict get $p1 cgs] + [dict get $n1 cgd] + [dict get $p1 cgd]
                   + [dict get $comp cjs] + $body}]
    set cout [cout $parameters $context]
    set a2 [expr {$cin * $cout + $cf * ($cin + $cout)}]
    set a1 [expr {$cin * ($gf + $go) + $cf * $go + $cout * $gf + $gm * $cf}]
    set a0 [expr {$gf * ($go + $gm)}]
    set zt0 [expr {($gm - $gf) / $a0}]
    set form [dict create gm $gm go $go gf $gf cf $cf cin $cin cout $cout a2 $a2 a1 $a1 a0 $a0 zt0 $zt0]
    set figures [response_figures [list model::two_pole_zt $form]]
    dict set form zt [dict get $figures zt]
    dict set form bandwidth [dict get $figures bandwidth]
    dict set form ro [expr {1.0 / $go}]
    return $form
}

# Output resistance of an input device under its cascode
proc model::cascode {input cascode} {
    set r1 [expr {1.0 / [dict get $input gds]}]
    set r2 [expr {1.0 / [dict get $cascode gds]}]
    return [expr {$r1 + $r2 + ([dict get $cascode gm] + [dict get $cascode gmb]) * $r1 * $r2}]
}

proc model::two_pole_zt {form f} {
    dict with form {}
    set w [expr {2.0 * acos(-1.0) * $f}]
    set nr [expr {$gf - $gm}]
    set ni [expr {$w * $cf}]
    set dr [expr {$a0 - $a2 * $w * $w}]
    set di [expr {$a1 * $w}]
    return [expr {hypot($nr, $ni) / hypot($dr, $di)}]
}

# ----------------------------------------------------------------------------
# Every refined figure of one sizing at one corner
# ----------------------------------------------------------------------------
proc model::evaluate {context sizing grid} {
    variable ac_nodes
    set devices [devices $context $sizing]
    set vdd [dict get $context vdd]
    set bias [bias $context $devices]

    # quiescent point and supply
    set rest [signal $context $devices $bias 0.0]
    set quiescent [voltages $bias $rest]
    set result [dict create bias $bias quiescent $quiescent \
        supply [supply $devices $quiescent] devices $devices]

    # small signal at 1 uA
    set x [signal $context $devices $bias 1e-6 $rest]
    set voltages [voltages $bias $x]
    set parameters [small_signal $devices $voltages]
    set matrices [matrices $parameters $context $ac_nodes]
    set ac [ac_figures $matrices $ac_nodes]
    set noise [noise $matrices $ac_nodes $parameters [dict get $ac bandwidth] [temperature $context]]
    dict set result operating $voltages
    dict set result parameters $parameters
    dict set result ac $ac
    dict set result noise $noise
    dict set result cin [cin $parameters $context]
    dict set result two_pole [two_pole $parameters $context]

    # DC transfer over the grid
    set states [transfer $context $devices $bias $rest $grid]
    set outputs [lmap state $states {lindex $state 1}]
    dict set result dc [transfer_figures $grid $outputs $vdd]
    dict set result outputs $outputs

    # loop margins at the stability check's photocurrents
    set loop [dict create]
    foreach iph $stability::currents {
        set current [corners::spice_number $iph]
        set index -1
        set k 0
        foreach point $grid {
            if {abs($point / $current - 1.0) < 1e-9} { set index $k; break }
            incr k
        }
        if {$index < 0} { error "model: $iph is not a point of the DC grid" }
        set point [voltages $bias [lindex $states $index]]
        dict set loop $iph [loop_margins [small_signal $devices $point] $context]
    }
    dict set result loop $loop

    # Mn2's drain-source and saturation voltage at rest and at 5 mA
    set end [voltages $bias [lindex $states end-1]]
    dict set result mn2 [dict create rest [region $devices $quiescent Mn2] end [region $devices $end Mn2]]

    # Mcomp at the 5 mA point, for r_Comp
    dict set result end [small_signal [pick $devices Mcomp] $end]
    dict set result end_voltages $end
    return $result
}
