# ============================================================================
# comparator.tcl  Magic layout of the continuous-time comparator cell
# ============================================================================

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file normalize [info script]]
source [file join $root netlist sizing.tcl]
source [file join $root layout common.tcl]

set gds_path [file join $root build layout comparator.gds]
set lef_path [file join $root build layout comparator.lef]

start_cell comparator [file join $root sizer comparator.sizing] $gds_path $lef_path
set size [sizing::instances $size minp {minp_a minn_a minn_b minp_b}]

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
foreach {name model key} {
    mbias    sg13_lv_pmos  mbias
    mtail    sg13_lv_pmos  mtail
    mdum_1   sg13_lv_pmos  mdum
    minp_a   sg13_lv_pmos  minp_a
    minn_a   sg13_lv_pmos  minn_a
    minn_b   sg13_lv_pmos  minn_b
    minp_b   sg13_lv_pmos  minp_b
    mdum_2   sg13_lv_pmos  mdum
    mpd      sg13_lv_pmos  mpd
    mpm      sg13_lv_pmos  mpm
    mi1p     sg13_lv_pmos  mi1p
    mi2p     sg13_lv_pmos  mi2p
    mi3p     sg13_lv_pmos  mi3p
    mmir_p   sg13_lv_nmos  mmir
    mload_p  sg13_lv_nmos  mload
    mload_n  sg13_lv_nmos  mload
    mmir_n   sg13_lv_nmos  mmir
    mi1n     sg13_lv_nmos  mi1n
    mi2n     sg13_lv_nmos  mi2n
    mi3n     sg13_lv_nmos  mi3n
} {
    make_mos $name $model d $key
}

# The pad at each end of Rbias offers one jumper place
set pad_reach [expr {0.4 + $pitch}]

# ----------------------------------------------------------------------------
# Packed channel
# ----------------------------------------------------------------------------
# Nets whose pins do not overlap in x share a track row. Pins are known
# before placement by the shift that each device will get, so the rows,
# and with them the channel's height, are fixed before anything is drawn.
proc row_shifts {items x} {
    global devices
    set shifts {}
    foreach {name gap} $items {
        set area [dict get $devices $name footprint]
        dict set shifts $name [expr {$x - [lindex $area 0]}]
        set x [expr {$x + [width_of $area] + $gap}]
    }
    return $shifts
}

# Upper rows to nets with most pins above, each net in the highest row
# that leaves it a space clear of the nets already there
proc pack_tracks {spans above} {
    global space
    set order {}
    dict for {net span} $spans {
        lappend order [list $net [dict get $above $net]]
    }
    set rows {}
    foreach entry [lsort -real -decreasing -index 1 $order] {
        set net [lindex $entry 0]
        lassign [dict get $spans $net] x0 x1
        set index 0
        set placed 0
        foreach row $rows {
            set free 1
            foreach other $row {
                lassign [dict get $spans $other] ox0 ox1
                if {$x0 < $ox1 + $space && $ox0 < $x1 + $space} { set free 0 }
            }
            if {$free} {
                lset rows $index [concat $row [list $net]]
                set placed 1
                break
            }
            incr index
        }
        if {!$placed} { lappend rows [list $net] }
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Spaces tighter than the TIA's, for the area row. Straps of neighbouring
# devices keep the Metal2 space, and a bridge keeps it on both sides. The
# salicide block of Rbias reaches 0.15 um past its cell and must keep
# 0.2 um from active and poly, which sets the guard ring's clearance and
# the gap above Rbias.
set device_gap 0.25
set strap_gap  0.80
set ring_clear 0.40
set tap_clear  0.30
set tap_inset  [expr {$well_over + $ring_width + $tap_clear}]
set rbias_gap  0.45
set part_gap   0.60

# Rows from the bottom: the parts of Rbias; the NMOS loads side
# by side under the middle of the input pair, then the mirrors and the
# inverters' NMOS; one routing channel; every PMOS device in one tap ring,
# the input pair in ABBA order between its dummies. NMOS sources drop
# across Rbias onto the guard ring, PMOS sources onto the tap ring.
set row_nmos [list mload_p $device_gap mload_n $device_gap mmir_p $device_gap mmir_n $strap_gap \
                   mi1n $strap_gap mi2n $strap_gap mi3n 0]
set row_pmos [list mbias $device_gap mtail $device_gap \
                   mdum_1 $device_gap minp_a $device_gap minn_a $strap_gap minn_b $device_gap minp_b $device_gap mdum_2 $device_gap \
                   mpd $device_gap mpm $strap_gap mi1p $strap_gap mi2p $strap_gap mi3p 0]
set pair [list mdum_1 $device_gap minp_a $device_gap minn_a $strap_gap minn_b $device_gap minp_b $device_gap mdum_2 0]
set loads [list mload_p $device_gap mload_n 0]

lassign [row_size $row_nmos] nmos_width nmos_height
lassign [row_size $row_pmos] pmos_width pmos_height
set well_width  [expr {$pmos_width + 2 * $tap_inset}]
set well_height [expr {$pmos_height + 2 * $tap_inset}]

# Rbias in series parts of equal length, as few as keep each part within
# the well's width; the first part holds pbias at its left end
set rbias_l [dict get $size rbias_l]
set parts 0
while 1 {
    incr parts
    dict set size rbias_part_w [dict get $size rbias_w]
    dict set size rbias_part_l [expr {double($rbias_l) / $parts}]
    make_res rbias_1 rbias_part
    if {[dict get $devices rbias_1 length] <= $well_width || $parts == 8} { break }
}
for {set part 2} {$part <= $parts} {incr part} {
    make_res rbias_$part rbias_part
}
set part_length [dict get $devices rbias_1 length]
set part_height [expr {[dict get $devices rbias_1 thickness] + $part_gap}]

load comparator
box 0 0 0 0
select top cell

# Nets of the channel and their pins
set nets {
    tail   {{minp_a s} {minn_a s} {minn_b s} {minp_b s} {mtail d}}
    inp    {{minp_a g} {minp_b g}}
    inn    {{minn_a g} {minn_b g}}
    d1p    {{minp_b d} {mload_p d} {mmir_p g}}
    d1n    {{minn_a d} {mload_n d} {mmir_n g}}
    pbias  {{rbias_1 a} {mbias d} {mtail g}}
    nm     {{mmir_p d} {mpd d} {mpm g}}
    o2     {{mmir_n d} {mpm d}}
    x1     {{mi1n d} {mi1p d}}
    x2     {{mi2n d} {mi2p d}}
    out    {{mi3n d} {mi3p d}}
}

# ----------------------------------------------------------------------------
# Minp_a drain to d1p
# ----------------------------------------------------------------------------
dict lappend nets d1p {minp_a d}

# Places along x: the PMOS row in its well, the middle of the loads under
# the middle of the pair, Rbias in the middle of the well's width
set pmos_shifts [row_shifts $row_pmos $tap_inset]
lassign [row_size $loads] loads_width
lassign [row_size $pair] pair_width
set pair_x0 [expr {[lindex [dict get $devices mdum_1 footprint] 0] + [dict get $pmos_shifts mdum_1]}]
set nmos_x  [expr {$pair_x0 + ($pair_width - $loads_width) / 2.0}]
set nmos_shifts [row_shifts $row_nmos $nmos_x]
set rbias_x [expr {max(0.0, ($well_width - $part_length) / 2.0)}]
set pad_end [expr {$pad_reach + $via_reach + $space}]
if {$nmos_x < $rbias_x + $pad_end || $nmos_x + $nmos_width > $rbias_x + $part_length - $pad_end} {
    fail "the NMOS sources would drop onto the pads of Rbias"
}

# Span of each net's pins, and the share of its pins in the PMOS row
set spans {}
set above {}
dict for {net pins} $nets {
    set x0 {}
    set x1 {}
    set count 0
    foreach pin $pins {
        lassign $pin owner terminal
        if {$owner eq "rbias_1"} {
            set area [list $rbias_x 0 [expr {$rbias_x + $pad_reach + $via_reach}] 0]
        } elseif {[dict exists $pmos_shifts $owner]} {
            set area [shifted [dict get $devices $owner straps $terminal] [dict get $pmos_shifts $owner] 0]
            incr count
        } else {
            set area [shifted [dict get $devices $owner straps $terminal] [dict get $nmos_shifts $owner] 0]
        }
        lappend x0 [lindex $area 0]
        lappend x1 [lindex $area 2]
    }
    dict set spans $net [list [tcl::mathfunc::min {*}$x0] [tcl::mathfunc::max {*}$x1]]
    dict set above $net [expr {double($count) / [llength $pins]}]
}
set track_rows [pack_tracks $spans $above]
set channel_height [expr {2 * $space + [llength $track_rows] * $pitch - $space}]

# Heights of rows and channels
set rbias_y      0.0
set row1_y       [expr {$rbias_y + $parts * $part_height - $part_gap + $rbias_gap}]
set channel1_y   [expr {$row1_y + $nmos_height}]
set row2_y       [expr {$channel1_y + $channel_height}]

set tracks {}
set top [expr {$row2_y - $space - $wire / 2.0}]
foreach row $track_rows {
    foreach net $row {
        dict set tracks $net [snap $top]
    }
    set top [expr {$top - $pitch}]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
draw_row $row_pmos $tap_inset [expr {$row2_y + $tap_inset}]
set well [list 0.0 $row2_y $well_width [expr {$row2_y + $well_height}]]
draw_row $row_nmos $nmos_x $row1_y
for {set part 1} {$part <= $parts} {incr part} {
    draw_res rbias_$part $rbias_x [expr {$rbias_y + ($parts - $part) * $part_height}]
}

# ----------------------------------------------------------------------------
# Local wiring
# ----------------------------------------------------------------------------
foreach name {mbias mload_p mload_n mpd mdum_1 mdum_2} {
    tie_gate $name
}

# o2, x1 and x2 along each row
foreach {left right} {mmir_n mi1n mi1n mi2n mi2n mi3n mpm mi1p mi1p mi2p mi2p mi3p} {
    bridge $left d $right g
}

# d1n across the middle of the pair
bridge minn_a d minn_b d

# Dummies: drain to source beside the first column
foreach name {mdum_1 mdum_2} {
    lassign [dict get $devices $name pins d] x0 y0 x1 y1
    set low [lindex [dict get $devices $name pins s] 1]
    rect m2 $x0 $low [expr {$x0 + $wire}] $y1
}

# ----------------------------------------------------------------------------
# N-well and tap ring
# ----------------------------------------------------------------------------
set tap_strap [draw_well tap $well]

# ----------------------------------------------------------------------------
# Cell extent
# ----------------------------------------------------------------------------
set guard [guard_outline]

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
set places      [route_jumpers $tracks]
set track_areas [draw_tracks $tracks $places]

# ----------------------------------------------------------------------------
# Substrate guard ring
# ----------------------------------------------------------------------------
ring psd psc {*}$guard
set vss_strap [ring_strap $guard]

# ----------------------------------------------------------------------------
# Supply straps straight down
# ----------------------------------------------------------------------------
foreach {name gap} $row_nmos {
    drop_strap $name s $vss_strap
}
foreach {name gap} $row_pmos {
    if {$name ni {minp_a minn_a minn_b minp_b}} {
        drop_strap $name s $tap_strap
    }
}

# Rbias parts in series, joined at alternate ends, the last one to vss
# from its free end
for {set part 1} {$part < $parts} {incr part} {
    set terminal [expr {$part % 2 ? "b" : "a"}]
    lassign [dict get $devices rbias_[expr {$part + 1}] pins $terminal] x0 y0 x1 y1
    set high [lindex [dict get $devices rbias_$part pins $terminal] 3]
    set x [expr {$terminal eq "b" ? $x1 - $wire : $x0}]
    rect m2 $x $y0 [expr {$x + $wire}] $high
}
set terminal [expr {$parts % 2 ? "b" : "a"}]
lassign [dict get $devices rbias_$parts pins $terminal] x0 y0 x1 y1
set x [expr {$terminal eq "b" ? $x1 - $wire : $x0}]
rect m2 $x [lindex $vss_strap 1] [expr {$x + $wire}] $y1

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Labels in the order of the subcircuit: the inputs and out on their
# tracks, the supplies on the straps of their rings
set labels [dict create \
    inp [list m2 [dict get $track_areas inp]] \
    inn [list m2 [dict get $track_areas inn]] \
    out [list m2 [dict get $track_areas out]] \
    vdd [list m2 $tap_strap] \
    vss [list m2 $vss_strap]]
label_ports {
    inp  input   signal
    inn  input   signal
    out  output  signal
    vdd  inout   power
    vss  inout   ground
} $labels

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
write_views comparator $gds_path $lef_path
quit -noprompt
