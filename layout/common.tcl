# ============================================================================
# common.tcl  Magic drawing procedures shared by the cell layouts
# ============================================================================

# ----------------------------------------------------------------------------
# Drawing rules
# ----------------------------------------------------------------------------
# Distances in um. Magic draws a via as its 0.19 um cut grown by 5 nm.
set wire         0.30    ;# m2 tracks and m3 jumpers
set space        0.30    ;# between metal of different nets
set pitch        0.60    ;# track and jumper pitch
set via_reach    0.145   ;# via centre to the end of the metal around it
set via_pitch    0.48    ;# between via1 cuts of one column
set pad_height   0.29    ;# gate pad, a via with 0.05 endcaps
set row_gap      0.80    ;# between devices of a row
set bridge_gap   1.00    ;# between devices joined by a bridge
set ring_width   0.50    ;# active and Metal1 of both rings
set ring_clear   0.60    ;# guard ring to the devices
set tap_clear    0.50    ;# n-well tap ring to the PMOS devices
set well_over    0.31    ;# n-well beyond the tap ring
set tap_inset    [expr {$well_over + $ring_width + $tap_clear}]

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
# Magic reports a failed script and still exits with 0, so every failure
# leaves by this exit instead.
proc fail {message} {
    global script
    puts stderr "[file tail $script]: $message"
    exit 1
}
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc cut {layer x y} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc shifted {area dx dy} {
    lassign $area x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc width_of {area}  { return [expr {[lindex $area 2] - [lindex $area 0]}] }
proc height_of {area} { return [expr {[lindex $area 3] - [lindex $area 1]}] }
proc middle_y {area}  { return [expr {([lindex $area 1] + [lindex $area 3]) / 2.0}] }

# Bounding box of a cell or of some of its layers
proc extent {cell {types ""}} {
    load $cell
    select top cell
    if {$types eq ""} {
        set found [box values]
    } else {
        box values -5000um -5000um 5000um 5000um
        select clear
        select area $types
        set found [select bbox]
    }
    select clear
    return $found
}

proc place {cell x y {orient 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell $orient
}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# Drain and source columns meet m2 straps laid across the upper and lower
# halves of the fingers; the gate has a third strap over its top contacts.
# Instances of one sized device share its keys.
proc make_mos {name model upper {key ""}} {
    global size devices pad_height space
    if {$key eq ""} { set key $name }
    set nf [dict get $size ${key}_nf]
    set w  [format %g [expr {round(double([dict get $size ${key}_w]) / $nf / 0.01) * 0.01}]]
    set l  [format %g [expr {round(double([dict get $size ${key}_l]) / 0.01) * 0.01}]]
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf m 1 \
        guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]

    # Contact columns and gate contacts as drawn
    set contact [expr {$model eq "sg13_lv_nmos" ? "ndc" : "pdc"}]
    lassign [extent $cell $contact] cx0 cy0 cx1 cy1
    lassign [extent $cell pc] px0 py0 px1 py1
    lassign [extent $cell] bx0 by0 bx1 by1

    set step [expr {($cx1 - $cx0 - 0.16) / $nf}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [snap [expr {$cx0 + 0.08 + $j * $step}]]
    }

    # Straps
    set left  [expr {[lindex $columns 0] - 0.15}]
    set right [expr {[lindex $columns end] + 0.15}]
    set lower [expr {$upper eq "d" ? "s" : "d"}]

    # A finger too short for two straps keeps only the upper one. The lower
    # terminal's columns then run on in Metal1, past the poly ends if need
    # be, to a strap of their own further down.
    set span  [expr {$cy1 - $cy0}]
    set strap [expr {floor(min(1.0, ($span - 0.4) / 2.0) / 0.01) * 0.01}]
    set extensions {}
    if {$strap >= 0.2} {
        set low [list $left [expr {$cy0 + 0.05}] $right [expr {$cy0 + 0.05 + $strap}]]
    } elseif {$span >= 0.3} {
        set strap 0.2
        set top [expr {$cy1 - 0.05 - $strap - $space}]
        set low [list $left [expr {$top - $strap}] $right $top]
        set first [expr {$lower eq "d" ? 0 : 1}]
        for {set j $first} {$j <= $nf} {incr j 2} {
            set column [lindex $columns $j]
            lappend extensions [list [expr {$column - 0.13}] [expr {$top - $strap - 0.05}] \
                                     [expr {$column + 0.13}] $cy0]
        }
    } else {
        fail "$name: fingers of [expr {$span + 0.14}] um leave no room for a strap"
    }
    set high [list $left [expr {$cy1 - 0.05 - $strap}] $right [expr {$cy1 - 0.05}]]
    set gate [list $left $py0 $right [expr {$py0 + $pad_height}]]

    dict set devices $name [dict create kind mos cell $cell nf $nf columns $columns \
        upper $upper straps [dict create $upper $high $lower $low g $gate] \
        extensions $extensions contacts [list $cx0 $cy0 $cx1 $cy1] \
        footprint [list [expr {min($bx0, $left)}] [expr {min($by0, [lindex $low 1] - 0.05)}] \
                       [expr {max($bx1, $right)}] [expr {max($by1, $py0 + $pad_height)}]] \
        bbox [list $bx0 $by0 $bx1 $by1]]
}

# Place a device with its footprint's corner at x y; returns the shift
proc place_device {name x y} {
    global devices
    set device [dict get $devices $name]
    lassign [dict get $device footprint] fx0 fy0
    set dx [expr {$x - $fx0}]
    set dy [expr {$y - $fy0}]
    lassign [dict get $device bbox] bx0 by0
    place [dict get $device cell] [expr {$bx0 + $dx}] [expr {$by0 + $dy}]
    identify $name
    return [list $dx $dy]
}

# As many via1 cuts as the strap height holds, centred on the strap
proc via_column {x area} {
    global via_reach via_pitch
    set height [height_of $area]
    set count [expr {max(1, int(floor(($height - 2 * $via_reach) / $via_pitch + 0.001)) + 1)}]
    set first [expr {[middle_y $area] - ($count - 1) * $via_pitch / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        cut via1 $x [expr {$first + $k * $via_pitch}]
    }
}

proc draw_mos {name x y} {
    global devices via_reach
    set device [dict get $devices $name]
    lassign [place_device $name $x $y] dx dy

    # Straps and column extensions
    set pins {}
    dict for {terminal area} [dict get $device straps] {
        set area [shifted $area $dx $dy]
        dict set pins $terminal $area
        rect m2 {*}$area
    }
    foreach area [dict get $device extensions] {
        rect m1 {*}[shifted $area $dx $dy]
    }

    # Drain on the even columns, source on the odd ones
    set j 0
    foreach column [dict get $device columns] {
        set terminal [expr {$j % 2 == 0 ? "d" : "s"}]
        via_column [expr {$column + $dx}] [dict get $pins $terminal]
        incr j
    }

    # Gate pad over the poly contacts, a via in every finger
    set gate [dict get $pins g]
    rect m1 {*}$gate
    set columns [dict get $device columns]
    for {set j 0} {$j < [dict get $device nf]} {incr j} {
        set centre [expr {([lindex $columns $j] + [lindex $columns [expr {$j + 1}]]) / 2.0 + $dx}]
        cut via1 $centre [middle_y $gate]
    }

    dict set devices $name pins $pins
    dict set devices $name footprint [shifted [dict get $device footprint] $dx $dy]
}

# Gate to drain of a diode-connected device
proc tie_gate {name} {
    global devices
    set pins [dict get $devices $name pins]
    lassign [dict get $pins d] x0 y0 x1 y1
    rect m2 $x0 $y1 $x1 [lindex [dict get $pins g] 1]
}

# Strap to a strap of the right neighbour
proc bridge {left left_terminal right right_terminal} {
    global devices wire
    set from [dict get $devices $left pins $left_terminal]
    set to   [dict get $devices $right pins $right_terminal]
    set centre [snap [expr {([lindex $from 2] + [lindex $to 0]) / 2.0}]]
    set x0 [expr {$centre - $wire / 2.0}]
    set x1 [expr {$centre + $wire / 2.0}]
    rect m2 [lindex $from 2] [lindex $from 1] $x1 [lindex $from 3]
    rect m2 $x0 [lindex $to 1] [lindex $to 0] [lindex $to 3]
    rect m2 $x0 [expr {min([lindex $from 1], [lindex $to 1])}] \
            $x1 [expr {max([lindex $from 3], [lindex $to 3])}]
}


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# The rppd cells are turned to lie along x. The via pad at each end reaches
# out beyond the resistor, where the jumpers land.
proc make_res {name {key ""}} {
    global size devices pad_reach
    if {$key eq ""} { set key $name }
    set w [format %g [expr {round(double([dict get $size ${key}_w]) / 0.01) * 0.01}]]
    set l [format %g [expr {round(double([dict get $size ${key}_l]) / 0.01) * 0.01}]]
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 \
        bar 0 guard 0 vias 0 snake 0 doports 0]

    # End contacts as drawn, before the turn
    lassign [extent $cell pc] cx0 cy0 cx1 cy1
    lassign [extent $cell] bx0 by0 bx1 by1
    set reach  [expr {$cy1 - 0.08}]
    set across [expr {max($cx1, 0.145)}]
    set half   [expr {max($bx1, $across + 0.05)}]
    dict set devices $name [dict create kind res cell $cell reach $reach across $across \
        length [expr {2 * ($reach + $pad_reach)}] thickness [expr {2 * $half}] \
        turned [list [expr {$by1 - $by0}] [expr {$bx1 - $bx0}]]]
}

proc draw_res {name x y} {
    global devices via_reach pad_reach
    set device [dict get $devices $name]
    set thickness [dict get $device thickness]
    set reach     [dict get $device reach]
    set across    [dict get $device across]
    lassign [dict get $device turned] long short
    set centre_x [expr {$x + $reach + $pad_reach}]
    set centre_y [expr {$y + $thickness / 2.0}]
    place [dict get $device cell] [expr {$centre_x - $long / 2.0}] [expr {$centre_y - $short / 2.0}] 90
    identify $name

    # Via pads, a on the left and b on the right
    set pins {}
    foreach {terminal sign} {a -1 b 1} {
        set end [expr {$centre_x + $sign * $reach}]
        rect m1 [expr {$end - $via_reach}] [expr {$centre_y - $across - 0.05}] \
                [expr {$end + $via_reach}] [expr {$centre_y + $across + 0.05}]
        cut via1 $end $centre_y
        set outer [expr {$end + $sign * $pad_reach}]
        set inner [expr {$end - $sign * $via_reach}]
        set area [list [expr {min($inner, $outer)}] [expr {$centre_y - 0.15}] \
                       [expr {max($inner, $outer)}] [expr {$centre_y + 0.15}]]
        rect m2 {*}$area
        dict set pins $terminal $area
    }
    dict set devices $name pins $pins
    dict set devices $name footprint [list $x $y [expr {$x + [dict get $device length]}] \
                                          [expr {$y + $thickness}]]
}

# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------
# Diffusion and Metal1 run closed. The contact strips stop short of the
# corners and each corner gets one contact of its own, so that Magic cuts
# every contact area as a plain rectangle.
proc ring {diffusion contact x0 y0 x1 y1} {
    global ring_width

    # Closed diffusion and Metal1
    foreach layer [list $diffusion m1] {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $ring_width}]
        rect $layer $x0 [expr {$y1 - $ring_width}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $ring_width}] $y1
        rect $layer [expr {$x1 - $ring_width}] $y0 $x1 $y1
    }

    # Contact strips and corners
    set edge [expr {($ring_width - 0.16) / 2.0}]
    set stop [expr {$ring_width + 0.2}]
    set left   [expr {$x0 + $edge}]
    set right  [expr {$x1 - $edge - 0.16}]
    set bottom [expr {$y0 + $edge}]
    set top    [expr {$y1 - $edge - 0.16}]
    rect $contact [expr {$x0 + $stop}] $bottom [expr {$x1 - $stop}] [expr {$bottom + 0.16}]
    rect $contact [expr {$x0 + $stop}] $top    [expr {$x1 - $stop}] [expr {$top + 0.16}]
    rect $contact $left  [expr {$y0 + $stop}] [expr {$left + 0.16}]  [expr {$y1 - $stop}]
    rect $contact $right [expr {$y0 + $stop}] [expr {$right + 0.16}] [expr {$y1 - $stop}]
    foreach x [list $left $right] {
        foreach y [list $bottom $top] {
            rect $contact $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
}

# ----------------------------------------------------------------------------
# Channel routing
# ----------------------------------------------------------------------------
# Every routed net owns one m2 track in a channel between two rows. Each of
# its pins reaches the track by a vertical m3 jumper with a via2 at both ends.
# Jumpers keep a pitch apart wherever their spans meet; two of one net may
# also share a place, where their vias coincide.

proc pin_area {pin} {
    global devices
    lassign $pin owner terminal
    return [dict get $devices $owner pins $terminal]
}

proc jumper_free {net x low high} {
    global jumpers pitch space
    foreach one $jumpers {
        lassign $one other other_x other_low other_high
        if {$other eq $net && abs($x - $other_x) < 0.001} { continue }
        if {abs($x - $other_x) >= $pitch - 0.001} { continue }
        if {$low >= $other_high + $space - 0.001 || $other_low >= $high + $space - 0.001} { continue }
        return 0
    }
    return 1
}

# A pin's own jumpers keep a pitch apart
proc apart {x taken} {
    global pitch
    foreach other $taken {
        if {abs($x - $other) < $pitch - 0.001} { return 0 }
    }
    return 1
}

# First free jumper place on a pin, or "" where none is left
proc place_jumper {net area track_y {taken {}}} {
    global jumpers via_reach
    lassign $area x0 y0 x1 y1
    set pin_y [snap [middle_y $area]]
    set low  [expr {min($pin_y, $track_y) - $via_reach}]
    set high [expr {max($pin_y, $track_y) + $via_reach}]
    set first [expr {ceil(($x0 + 0.15) / 0.005 - 0.001) * 0.005}]
    set last  [expr {floor(($x1 - 0.15) / 0.005 + 0.001) * 0.005}]
    for {set x $first} {$x <= $last + 0.001} {set x [expr {$x + 0.05}]} {
        set x [snap $x]
        if {[apart $x $taken] && [jumper_free $net $x $low $high]} {
            lappend jumpers [list $net $x $low $high]
            return [list $x $pin_y]
        }
    }
    return ""
}

proc draw_jumper {x pin_y track_y} {
    global wire via_reach
    cut via2 $x $pin_y
    cut via2 $x $track_y
    rect m3 [expr {$x - $wire / 2.0}] [expr {min($pin_y, $track_y) - $via_reach}] \
            [expr {$x + $wire / 2.0}] [expr {max($pin_y, $track_y) + $via_reach}]
}


# Track of each net, upper tracks to nets whose pins lie mostly above;
# bases holds the lower edge of each channel
proc assign_tracks {bases} {
    global channels nets pitch space wire
    set tracks {}
    foreach {number members} $channels {
        set base [dict get $bases $number]
        set top  [expr {$base + [channel_height $number] - $space - $wire / 2.0}]
        set order {}
        foreach net $members {
            set sum 0.0
            foreach pin [dict get $nets $net] {
                set sum [expr {$sum + [middle_y [pin_area $pin]]}]
            }
            lappend order [list $net [expr {$sum / [llength [dict get $nets $net]]}]]
        }
        set index 0
        foreach entry [lsort -real -decreasing -index 1 $order] {
            dict set tracks [lindex $entry 0] [snap [expr {$top - $index * $pitch}]]
            incr index
        }
    }
    return $tracks
}

proc channel_height {number} {
    global channels pitch space
    set tracks [llength [dict get $channels $number]]
    return [expr {2 * $space + $tracks * $pitch - $space}]
}

# Jumpers from every pin to its track; returns the places of each net
proc route_jumpers {tracks} {
    global nets

    # Narrowest pins first
    set queue {}
    dict for {net pins} $nets {
        foreach pin $pins {
            lappend queue [list [width_of [pin_area $pin]] $net $pin]
        }
    }
    set places {}
    set first_places {}
    foreach entry [lsort -real -index 0 $queue] {
        lassign $entry width net pin
        set track_y [dict get $tracks $net]
        set found [place_jumper $net [pin_area $pin] $track_y]
        if {$found eq ""} { fail "no free jumper for $net at [join $pin]" }
        lassign $found x pin_y
        draw_jumper $x $pin_y $track_y
        dict lappend places $net $x
        dict set first_places $pin $x
    }

    # Supply pins then take every further place they have, once all pins hold one
    foreach entry [lsort -real -index 0 $queue] {
        lassign $entry width net pin
        if {$net ni {vss vdd}} { continue }
        set track_y [dict get $tracks $net]
        set taken [list [dict get $first_places $pin]]
        while {[set found [place_jumper $net [pin_area $pin] $track_y $taken]] ne ""} {
            lappend taken [lindex $found 0]
            lassign $found x pin_y
            draw_jumper $x $pin_y $track_y
            dict lappend places $net $x
        }
    }
    return $places
}

# Tracks over their jumpers; starts moves the left end of a track. Returns
# the area of each track.
proc draw_tracks {tracks places {starts {}}} {
    global wire via_reach
    set areas {}
    dict for {net track_y} $tracks {
        set xs [dict get $places $net]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $via_reach - 0.005}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $via_reach + 0.005}]
        if {[dict exists $starts $net]} {
            set x0 [dict get $starts $net]
        }
        set area [list $x0 [expr {$track_y - $wire / 2.0}] $x1 [expr {$track_y + $wire / 2.0}]]
        rect m2 {*}$area
        dict set areas $net $area
    }
    return $areas
}

# ----------------------------------------------------------------------------
# Rows, wells and supplies
# ----------------------------------------------------------------------------
proc row_size {items} {
    global devices
    set width 0
    set height 0
    foreach {name gap} $items {
        set area [dict get $devices $name footprint]
        set width  [expr {$width + [width_of $area] + $gap}]
        set height [expr {max($height, [height_of $area])}]
    }
    return [list $width $height]
}

# Devices of a row left to right from x y; returns the x after the last gap
proc draw_row {items x y} {
    global devices
    foreach {name gap} $items {
        draw_mos $name $x $y
        set x [expr {$x + [width_of [dict get $devices $name footprint]] + $gap}]
    }
    return $x
}

# N-well with its tap ring and a vdd strap on the lower side of the ring,
# entered in the devices as name with the pin vdd
proc draw_well {name area} {
    global devices well_over ring_width
    lassign $area wx0 wy0 wx1 wy1
    rect nwell {*}$area
    set tap [list [expr {$wx0 + $well_over}] [expr {$wy0 + $well_over}] \
                  [expr {$wx1 - $well_over}] [expr {$wy1 - $well_over}]]
    ring nsd nsc {*}$tap
    set tap_strap [ring_strap $tap]
    dict set devices $name pins vdd $tap_strap
    dict set devices $name footprint $area
    return $tap_strap
}

# Metal2 strap with a row of vias on the lower side of a ring
proc ring_strap {outline} {
    global ring_width
    lassign $outline x0 y0 x1 y1
    set y [expr {$y0 + $ring_width / 2.0}]
    set strap [list [expr {$x0 + 0.6}] [expr {$y - 0.15}] [expr {$x1 - 0.6}] [expr {$y + 0.15}]]
    rect m2 {*}$strap
    for {set x [expr {$x0 + 0.8}]} {$x <= $x1 - 0.8} {set x [expr {$x + 0.8}]} {
        cut via1 $x $y
    }
    return $strap
}

# Jumpers alone left Mn1 and Mp1 of the TIA 27 and 38 ohm of source wiring,
# which took 12 % of its quiescent current. A source strap that faces its
# own supply in Metal2 below it drops onto it over its whole width.
proc drop_strap {name terminal target} {
    global devices
    set device [dict get $devices $name]
    if {[dict get $device upper] eq $terminal} {
        fail "$name: the $terminal strap is the upper one and cannot drop"
    }
    lassign [dict get $device pins $terminal] x0 y0 x1 y1
    lassign $target tx0 ty0 tx1 ty1
    if {$ty1 > $y0 || $x0 < $tx0 || $x1 > $tx1} {
        fail "$name: the $terminal strap does not lie over its supply"
    }
    rect m2 $x0 $ty0 $x1 $y1
}

# Guard ring outline around the footprints of every device
proc guard_outline {} {
    global devices ring_clear ring_width
    set inner ""
    dict for {name device} $devices {
        if {![dict exists $device footprint]} { continue }
        lassign [dict get $device footprint] x0 y0 x1 y1
        if {$inner eq ""} {
            set inner [list $x0 $y0 $x1 $y1]
            continue
        }
        lassign $inner ix0 iy0 ix1 iy1
        set inner [list [expr {min($ix0, $x0)}] [expr {min($iy0, $y0)}] \
                        [expr {max($ix1, $x1)}] [expr {max($iy1, $y1)}]]
    }
    lassign $inner ix0 iy0 ix1 iy1
    return [list [expr {$ix0 - $ring_clear - $ring_width}] [expr {$iy0 - $ring_clear - $ring_width}] \
                 [expr {$ix1 + $ring_clear + $ring_width}] [expr {$iy1 + $ring_clear + $ring_width}]]
}

# ----------------------------------------------------------------------------
# Cell, ports and views
# ----------------------------------------------------------------------------
proc start_cell {block sizing_path gds_path lef_path} {
    global size devices jumpers
    if {[tech name] ne "ihp-sg13g2"} {
        fail "Magic runs technology [tech name], not ihp-sg13g2; give it the kit's magicrc"
    }
    if {[catch {set size [sizing::read $sizing_path $block]} problem]} {
        fail $problem
    }
    file mkdir [file dirname $gds_path]
    file delete -force $gds_path $lef_path
    drc off
    set devices [dict create]
    set jumpers {}
}

# Labels in the order given, each {net class use}; areas holds the layer
# and area of each label
proc label_ports {ports areas} {
    set index 1
    foreach {net class use} $ports {
        lassign [dict get $areas $net] layer area
        lassign $area x0 y0 x1 y1
        box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
        label $net c $layer
        port make $index
        port class $class
        port use $use
        incr index
    }
}

# GDS and LEF of the top cell; the LEF gets a header line naming its writer
proc write_views {cell gds_path lef_path} {
    global script root
    select top cell
    gds write $gds_path
    lef write $lef_path

    set handle [open $lef_path r]
    set lef_text [read $handle]
    close $handle
    set writer [string range $script [string length $root/] end]
    set handle [open $lef_path w]
    puts -nonewline $handle "# Written by $writer with Magic's lef write; do not edit.\n$lef_text"
    close $handle
    puts "$cell: [format %.2f [width_of [box values]]] x [format %.2f [height_of [box values]]] um"
}
