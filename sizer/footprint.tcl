# ============================================================================
# footprint.tcl  cell area as layout/tia.tcl places the devices
# ============================================================================

package provide cabsize::footprint 1.0

namespace eval footprint {
    # Rules of layout/tia.tcl (um)
    variable wire           0.30
    variable space          0.30
    variable metal2_space   0.21
    variable pitch          0.60
    variable pad_height     0.29
    variable row_gap        0.80
    variable bridge_gap     1.00
    variable ring_width     0.50
    variable ring_clear     0.60
    variable tap_clear      0.50
    variable well_over      0.31
    variable stack_gap      0.60
    variable bus_height     2.60
    variable column_inset   0.08
    variable pad_base       0.40
    variable channel_tracks {3 3}

    # Kit cells as the IHP PCells draw them with the options of
    # layout/tia.tcl. The offsets were read off generated cells and hold
    # for lengths of 0.13 to 1.07 um, fingers of 0.5 to 10 um and 1 to 40
    # fingers.
    variable column_step    0.38   ;# column pitch over the gate length
    variable contact_low    0.025  ;# contacts below the finger's lower edge
    variable contact_high   0.165  ;# contacts short of its upper edge
    variable cell_top       0.275  ;# cell above the upper edge
    variable nmos_bottom    0.275  ;# cell below the lower edge
    variable pmos_bottom    0.405
    variable nmos_side      0.07   ;# diffusion beyond the outer contacts
    variable pmos_side      0.38   ;# n-well beyond the outer contacts
    variable gate_contact   0.045  ;# poly contacts above the upper edge
    variable rppd_contact   0.36   ;# end contacts beyond half the length
    variable rppd_inset     0.07   ;# end contacts inside half the width

    # The pSD implant that the GDS writer grows past the guard ring's
    # diffusion. The sign-off areas of the hand sizing (1321.6 um2) and of
    # the search's first sizing (2104.3 um2) each give 0.030 um.
    variable implant_over   0.03

    # Rows of layout/tia.tcl, each device with the gap to its right
    variable nmos_row [list mn1 $bridge_gap mn2 $row_gap mbn1 $bridge_gap mbn2 $row_gap]
    variable pmos_row [list mp1 $bridge_gap mp2 $row_gap mbp1 $bridge_gap mbp2 0.0]
    variable stack    {rbn rbp rf}
}

# ----------------------------------------------------------------------------
# Sizes as the layout rounds them
# ----------------------------------------------------------------------------
proc footprint::value {sizing key} {
    if {![dict exists $sizing $key]} {
        error "footprint: the sizing has no $key"
    }
    return [dict get $sizing $key]
}

proc footprint::hundredths {value} {
    return [expr {round(double($value) / 0.01) * 0.01}]
}

# ----------------------------------------------------------------------------
# Transistor
# ----------------------------------------------------------------------------
# Width and height of the footprint that make_mos gives a device
proc footprint::mos {sizing name type} {
    variable wire
    variable space
    variable pad_height
    variable column_inset
    variable column_step
    variable contact_low
    variable contact_high
    variable cell_top
    variable nmos_bottom
    variable pmos_bottom
    variable nmos_side
    variable pmos_side
    variable gate_contact
    set nf     [value $sizing ${name}_nf]
    set finger [hundredths [expr {double([value $sizing ${name}_w]) / $nf}]]
    set length [hundredths [value $sizing ${name}_l]]

    # Across the fingers
    set contacts [expr {$nf * ($length + $column_step) + 2 * $column_inset}]
    set side [expr {$type eq "pmos" ? $pmos_side : $nmos_side}]
    set width [expr {$contacts + 2 * max($side, $wire / 2.0 - $column_inset)}]

    # Along the fingers, from the finger's lower edge
    set contact_y0 [expr {-$contact_low}]
    set contact_y1 [expr {$finger - $contact_high}]
    set span [expr {$contact_y1 - $contact_y0}]
    set bottom [expr {-($type eq "pmos" ? $pmos_bottom : $nmos_bottom)}]
    set top [expr {max($finger + $cell_top, $finger + $gate_contact + $pad_height)}]
    set strap [expr {floor(min(1.0, ($span - 0.4) / 2.0) / 0.01) * 0.01}]

    # A short finger keeps its lower strap under the upper one
    if {$strap < 0.2} {
        if {$span < 0.3} {
            error "footprint: $name: fingers of [format %g [expr {$span + 0.14}]] um leave no room for a strap"
        }
        set bottom [expr {min($bottom, $contact_y1 - 0.05 - 0.2 - $space - 0.2 - 0.05)}]
    }
    return [list $width [expr {$top - $bottom}]]
}

# Mcomp between its buses, with the gate pin and the riser on its left
proc footprint::comb {sizing} {
    variable wire
    variable space
    variable metal2_space
    variable pitch
    variable bus_height
    variable column_inset
    variable column_step
    variable contact_low
    variable contact_high
    variable nmos_side
    set nf     [value $sizing mcomp_nf]
    set finger [hundredths [expr {double([value $sizing mcomp_w]) / $nf}]]
    set length [hundredths [value $sizing mcomp_l]]

    # Mcomp passes make_mos first, whose strap rule refuses it before
    # make_comb's own rule on the contact columns can
    set span [expr {$finger - $contact_high + $contact_low}]
    if {$span < 0.3} {
        error "footprint: mcomp: fingers of [format %g [expr {$span + 0.14}]] um leave no room for a strap"
    }
    set step  [expr {$length + $column_step}]
    set metal [expr {min(0.6, $step - $space)}]
    if {$metal < 0.26} {
        set metal [expr {$step - $metal2_space}]
    }
    set metal [expr {floor($metal / 0.01 + 0.001) * 0.01}]
    if {$metal < 0.26} {
        error "footprint: mcomp: columns [format %g $step] um apart leave no room for Metal2 fingers"
    }

    # Riser edge to the last finger or the cell edge
    set contacts [expr {$nf * $step + 2 * $column_inset}]
    set left  [expr {$column_inset - $metal / 2.0 - $space - $wire - $pitch}]
    set right [expr {$contacts + max($nmos_side, $metal / 2.0 - $column_inset)}]
    return [list [expr {$right - $left}] [expr {$span + 2 * ($space + $bus_height)}]]
}

# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------
# Length along x with both via pads, and thickness across
proc footprint::res {sizing name} {
    variable pitch
    variable pad_base
    variable stack
    variable rppd_contact
    variable rppd_inset
    set width  [hundredths [value $sizing ${name}_w]]
    set length [hundredths [value $sizing ${name}_l]]
    set pad_reach [expr {$pad_base + $pitch * [llength $stack]}]
    set reach  [expr {$length / 2.0 + $rppd_contact - 0.08}]
    set across [expr {max($width / 2.0 - $rppd_inset, 0.145)}]
    set half   [expr {max($width / 2.0, $across + 0.05)}]
    return [list [expr {2 * ($reach + $pad_reach)}] [expr {2 * $half}]]
}

# ----------------------------------------------------------------------------
# Cell area
# ----------------------------------------------------------------------------
# Width of a row with its gaps, and its tallest device
proc footprint::row {sizing items type} {
    set width  0.0
    set height 0.0
    foreach {name gap} $items {
        lassign [mos $sizing $name $type] device_width device_height
        set width  [expr {$width + $device_width + $gap}]
        set height [expr {max($height, $device_height)}]
    }
    return [list $width $height]
}

# Rows from the bottom: Mcomp, the NMOS devices beside the PMOS tap ring,
# the resistor stack. A routing channel lies between each pair of rows.
proc footprint::area {sizing} {
    variable space
    variable pitch
    variable ring_width
    variable ring_clear
    variable tap_clear
    variable well_over
    variable stack_gap
    variable row_gap
    variable channel_tracks
    variable implant_over
    variable nmos_row
    variable pmos_row
    variable stack

    lassign [comb $sizing] comb_width comb_height
    lassign [row $sizing $nmos_row nmos] nmos_width nmos_height
    lassign [row $sizing $pmos_row pmos] pmos_width pmos_height
    set tap_inset [expr {$well_over + $ring_width + $tap_clear}]
    set well_width  [expr {$pmos_width + 2 * $tap_inset}]
    set well_height [expr {$pmos_height + 2 * $tap_inset}]

    set stack_width  0.0
    set stack_height [expr {-$stack_gap}]
    foreach name $stack {
        lassign [res $sizing $name] length thickness
        set stack_width  [expr {max($stack_width, $length)}]
        set stack_height [expr {$stack_height + $thickness + $stack_gap}]
    }

    # Mcc on the left of the stack, in the same row
    if {[dict exists $sizing mcc_nf]} {
        lassign [mos $sizing mcc nmos] mcc_width mcc_height
        set stack_width  [expr {$stack_width + $mcc_width + $row_gap}]
        set stack_height [expr {max($stack_height, $mcc_height)}]
    }

    set channels 0.0
    foreach tracks $channel_tracks {
        set channels [expr {$channels + $space + $tracks * $pitch}]
    }

    # Inner extent, then the guard ring and its implant
    set width  [expr {max($comb_width, $nmos_width + $well_width, $stack_width)}]
    set height [expr {$comb_height + max($nmos_height, $well_height) + $stack_height + $channels}]
    set edge   [expr {2 * ($ring_clear + $ring_width + $implant_over)}]
    return [expr {($width + $edge) * ($height + $edge)}]
}
