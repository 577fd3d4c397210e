# ============================================================================
# tia.tcl  Magic layout of the compressing TIA cell
# ============================================================================

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file normalize [info script]]
source [file join $root netlist sizing.tcl]
source [file join $root layout common.tcl]

set gds_path [file join $root build layout tia.gds]
set lef_path [file join $root build layout tia.lef]

# ----------------------------------------------------------------------------
# Drawing rules of Mcomp and the stack
# ----------------------------------------------------------------------------
set metal2_space 0.21    ;# Metal2 minimum, for narrow Mcomp fingers
set stack_gap    0.60    ;# between resistors of the stack
set bus_height   2.60    ;# Mcomp buses, in each of Metal2 and Metal3
set bus_inset    0.05    ;# bus edge to the via2 array region

# ----------------------------------------------------------------------------
# Power transistor
# ----------------------------------------------------------------------------
# Each column of Mcomp gets a Metal2 finger, joined to it by vias along its
# whole length. Drain fingers rise into a bus above the gate pad and source
# fingers fall into a bus below the device; both buses are Metal2 under
# Metal3. The gate pad runs out to the left in Metal1 to a pin of its own,
# and left of that a riser pin on the source bus climbs to the channels.
proc make_comb {name} {
    global devices space metal2_space pitch bus_height
    set device  [dict get $devices $name]
    set columns [dict get $device columns]
    lassign [dict get $device contacts] cx0 cy0 cx1 cy1
    lassign [dict get $device straps g] px0 py0 px1 py1
    lassign [dict get $device bbox] bx0 by0 bx1 by1
    if {$cy1 - $cy0 < 0.3} {
        fail "$name: contact columns of [snap [expr {$cy1 - $cy0}]] um take no via"
    }

    # Finger width from the column step. Short gates leave fingers apart
    # by the Metal2 minimum alone, which holds below 0.39 um of width.
    set step   [expr {[lindex $columns 1] - [lindex $columns 0]}]
    set finger [expr {min(0.6, $step - $space)}]
    if {$finger < 0.26} {
        set finger [expr {$step - $metal2_space}]
    }
    set finger [expr {floor($finger / 0.01 + 0.001) * 0.01}]
    if {$finger < 0.26} {
        fail "$name: columns [snap $step] um apart leave no room for Metal2 fingers"
    }
    set first [expr {[lindex $columns 0] - $finger / 2.0}]
    set last  [expr {[lindex $columns end] + $finger / 2.0}]

    # Gate pin and riser, left of the first column. The gate pin reaches
    # down from its via to meet the least Metal2 area.
    set gate_x  [expr {$first - $space - 0.15}]
    set riser_x [expr {$gate_x - $pitch}]
    set gate_y  [expr {($py0 + $py1) / 2.0}]

    # Buses
    set low_top     [expr {$cy0 - $space}]
    set high_bottom [expr {$cy1 + $space}]
    set low  [list [expr {$riser_x - 0.15}] [expr {$low_top - $bus_height}] $last $low_top]
    set high [list $first $high_bottom $last [expr {$high_bottom + $bus_height}]]

    # Fingers and via columns, drain on the even columns. Some widths leave
    # Metal1 only 0.05 um past the contacts, so the vias keep 0.05 um inside.
    set fingers {}
    set vias {}
    set j 0
    foreach column $columns {
        if {$j % 2 == 0} {
            set span [list $cy0 $high_bottom]
        } else {
            set span [list $low_top $cy1]
        }
        lappend fingers [list [expr {$column - $finger / 2.0}] [lindex $span 0] \
                              [expr {$column + $finger / 2.0}] [lindex $span 1]]
        lappend vias [list [expr {$column - 0.1}] [expr {$cy0 + 0.05}] \
                           [expr {$column + 0.1}] [expr {$cy1 - 0.05}]]
        incr j
    }

    set pins [dict create \
        d $high \
        s [list [expr {$riser_x - 0.15}] [lindex $low 1] [expr {$riser_x + 0.15}] $low_top] \
        g [list [expr {$gate_x - 0.15}] [expr {$gate_y - 0.35}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.15}]]]
    dict set devices $name [dict merge $device [dict create kind comb \
        fingers $fingers vias $vias buses [dict create s $low d $high] comb_pins $pins \
        gate_pad [list [expr {$gate_x - 0.145}] $py0 $px1 $py1] gate_via [list $gate_x $gate_y] \
        footprint [list [expr {min($bx0, $riser_x - 0.15)}] [lindex $low 1] \
                        [expr {max($bx1, $last)}] [lindex $high 3]]]]
}

# Metal2 under Metal3, with a via2 array over the whole overlap
proc bus {area} {
    global bus_inset
    lassign $area x0 y0 x1 y1
    rect m2 {*}$area
    rect m3 {*}$area
    rect via2 [expr {$x0 + $bus_inset}] [expr {$y0 + $bus_inset}] \
              [expr {$x1 - $bus_inset}] [expr {$y1 - $bus_inset}]
}

proc draw_comb {name x y} {
    global devices
    set device [dict get $devices $name]
    lassign [place_device $name $x $y] dx dy

    # Fingers and their via columns
    foreach area [dict get $device fingers] {
        rect m2 {*}[shifted $area $dx $dy]
    }
    foreach area [dict get $device vias] {
        rect via1 {*}[shifted $area $dx $dy]
    }

    # Buses
    set buses {}
    dict for {terminal area} [dict get $device buses] {
        set area [shifted $area $dx $dy]
        bus $area
        dict set buses $terminal $area
    }

    # Gate pad out to its pin
    rect m1 {*}[shifted [dict get $device gate_pad] $dx $dy]
    lassign [dict get $device gate_via] gate_x gate_y
    cut via1 [expr {$gate_x + $dx}] [expr {$gate_y + $dy}]

    set pins {}
    dict for {terminal area} [dict get $device comb_pins] {
        set area [shifted $area $dx $dy]
        dict set pins $terminal $area
        if {$terminal ne "d"} {
            rect m2 {*}$area
        }
    }
    dict set devices $name pins $pins
    dict set devices $name buses $buses
    dict set devices $name footprint [shifted [dict get $device footprint] $dx $dy]
}

# ----------------------------------------------------------------------------
# Sizing and output files
# ----------------------------------------------------------------------------
start_cell tia [file join $root sizer tia.sizing] $gds_path $lef_path

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
foreach {name model upper} {
    mcomp  sg13_lv_nmos  d
    mn1    sg13_lv_nmos  d
    mn2    sg13_lv_nmos  s
    mbn1   sg13_lv_nmos  d
    mbn2   sg13_lv_nmos  d
    mp1    sg13_lv_pmos  d
    mp2    sg13_lv_pmos  s
    mbp1   sg13_lv_pmos  d
    mbp2   sg13_lv_pmos  d
} {
    make_mos $name $model $upper
}
make_comb mcomp
set compensated [dict exists $size mcc_nf]
if {$compensated} {
    make_mos mcc sg13_lv_nmos d
}

# The pads at one end of the stack line up, so each offers a jumper place
# for every resistor above it.
set stack     {rbn rbp rf}
set pad_reach [expr {0.4 + $pitch * [llength $stack]}]
foreach name $stack {
    make_res $name
}

load tia
box 0 0 0 0
select top cell

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom: Mcomp between its buses; the NMOS inverter, cascode and bias
# beside the PMOS devices in their tap ring; the resistor stack, flush
# right, with Mcc on its left where the stack leaves the row free. A
# routing channel lies between each pair of rows.
set row_nmos  [list mn1 $bridge_gap mn2 $row_gap mbn1 $bridge_gap mbn2 $row_gap]
set row_pmos  [list mp1 $bridge_gap mp2 $row_gap mbp1 $bridge_gap mbp2 0]

# Row sizes
set stack_width 0
set stack_height [expr {-$stack_gap}]
foreach name $stack {
    set stack_width  [expr {max($stack_width, [dict get $devices $name length])}]
    set stack_height [expr {$stack_height + [dict get $devices $name thickness] + $stack_gap}]
}

lassign [row_size $row_nmos] nmos_width nmos_height
lassign [row_size $row_pmos] pmos_width pmos_height
set well_width  [expr {$pmos_width + 2 * $tap_inset}]
set well_height [expr {$pmos_height + 2 * $tap_inset}]
set mcomp_area  [dict get $devices mcomp footprint]
set row2_height [expr {max($nmos_height, $well_height)}]
set row3_width  $stack_width
if {$compensated} {
    set row3_width [expr {$row3_width + [lindex [row_size [list mcc $row_gap]] 0]}]
}
set full_width  [expr {max([width_of $mcomp_area], $nmos_width + $well_width, $row3_width)}]

# Nets of each channel and their pins
set channels {
    1 {out vdd vss}
    2 {in vbn vctl}
}
set nets {
    in    {{mn1 g} {mp1 g} {rf a} {mcomp s}}
    out   {{mn2 d} {mp2 d} {rf b} {mcomp g}}
    vss   {{mn1 s} {mbn2 s} {rbp b}}
    vdd   {{mp1 s} {mbp1 s} {tap vdd} {rbn b} {mcomp d}}
    vbn   {{mbn1 d} {mn2 g} {rbn a}}
    vctl  {{mbp2 d} {mp2 g} {rbp a}}
}
if {$compensated} {
    dict lappend nets out {mcc g}
    dict lappend nets vss {mcc d} {mcc s}
}

# Heights of rows and channels
set row1_y       0.0
set channel1_y   [expr {$row1_y + [height_of $mcomp_area]}]
set row2_y       [expr {$channel1_y + [channel_height 1]}]
set channel2_y   [expr {$row2_y + $row2_height}]
set row3_y       [expr {$channel2_y + [channel_height 2]}]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
draw_comb mcomp 0.0 $row1_y

# NMOS row, then the PMOS devices inside the tap ring
set well_x [draw_row $row_nmos 0.0 $row2_y]
draw_row $row_pmos [expr {$well_x + $tap_inset}] [expr {$row2_y + $tap_inset}]

# Resistor stack, and Mcc at the left end of its row
set y [expr {$row3_y + $stack_height}]
if {$compensated} {
    draw_mos mcc 0.0 $row3_y
}
foreach name $stack {
    set y [expr {$y - [dict get $devices $name thickness]}]
    draw_res $name [expr {$full_width - [dict get $devices $name length]}] $y
    set y [expr {$y - $stack_gap}]
}

# ----------------------------------------------------------------------------
# Local wiring
# ----------------------------------------------------------------------------
foreach name {mbn1 mbn2 mbp1 mbp2} {
    tie_gate $name
}

# nb, pb and p1
bridge mbn1 s mbn2 d
bridge mbp1 d mbp2 s
bridge mp1 d mp2 s

# ----------------------------------------------------------------------------
# Mn1 drain to n1
# ----------------------------------------------------------------------------
bridge mn1 d mn2 s

# ----------------------------------------------------------------------------
# N-well and tap ring
# ----------------------------------------------------------------------------
set tap_strap [draw_well tap [list $well_x $row2_y [expr {$well_x + $well_width}] [expr {$row2_y + $well_height}]]]

# ----------------------------------------------------------------------------
# Cell extent
# ----------------------------------------------------------------------------
set guard [guard_outline]
lassign $guard gx0 gy0 gx1 gy1

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
set tracks [assign_tracks [dict create 1 $channel1_y 2 $channel2_y]]
set places [route_jumpers $tracks]

# Tracks, vss on to the guard ring
set track_areas [draw_tracks $tracks $places [dict create vss [expr {$gx0 + $ring_width}]]]

# ----------------------------------------------------------------------------
# Supply straps straight down
# ----------------------------------------------------------------------------
set top_track [lindex [lsort -real -decreasing [lmap net [dict get $channels 1] {dict get $tracks $net}]] 0]
if {[dict get $tracks vss] != $top_track} {
    fail "the vss track is not the upper track of the first channel"
}
foreach {name terminal} {mn1 s mbn2 s} {
    drop_strap $name $terminal [dict get $track_areas vss]
}
foreach {name terminal} {mp1 s mbp1 s} {
    drop_strap $name $terminal $tap_strap
}

# ----------------------------------------------------------------------------
# Substrate guard ring
# ----------------------------------------------------------------------------
ring psd psc {*}$guard

# Tie to the vss track
set vss_y [dict get $tracks vss]
rect m2 [expr {$gx0 + 0.05}] [expr {$vss_y - $wire / 2.0}] [expr {$gx0 + $ring_width}] [expr {$vss_y + $wire / 2.0}]
cut via1 [expr {$gx0 + $ring_width / 2.0}] $vss_y

# ----------------------------------------------------------------------------
# Mcomp buses to the cell edge
# ----------------------------------------------------------------------------
# The overload current leaves by in on the left edge and enters by vdd on
# the right, over the guard ring.
lassign [dict get $devices mcomp buses s] x0 y0 x1 y1
bus [list $gx0 $y0 $x1 $y1]
set exits [dict create in [list $gx0 $y0 [expr {$gx0 + $ring_width}] $y1]]

lassign [dict get $devices mcomp buses d] x0 y0 x1 y1
bus [list $x0 $y0 $gx1 $y1]
dict set exits vdd [list [expr {$gx1 - $ring_width}] $y0 $gx1 $y1]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Labels in the order of the subcircuit: in and vdd where the Mcomp current
# crosses the edge, vss on its track where Mn1's source drops onto it, and
# out on its track
lassign [dict get $track_areas vss] x0 y0 x1 y1
set source_x1 [lindex [dict get $devices mn1 pins s] 2]
set labels [dict create \
    in  [list m3 [dict get $exits in]] \
    out [list m2 [dict get $track_areas out]] \
    vdd [list m3 [dict get $exits vdd]] \
    vss [list m2 [list $x0 $y0 $source_x1 $y1]]]
label_ports {
    in   input   signal
    out  output  signal
    vdd  inout   power
    vss  inout   ground
} $labels

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
write_views tia $gds_path $lef_path
quit -noprompt
