# ============================================================================
# footprint.test  cell area model against the drawn layouts
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root netlist sizing.tcl]
source [file join $root sizer footprint.tcl]

proc case {name} {
    global root
    return [sizing::read [file join $root tests cases $name.sizing]]
}

proc near {predicted measured tolerance} {
    expr {abs($predicted - $measured) <= $tolerance * $measured}
}

# ----------------------------------------------------------------------------
# Sign-off areas
# ----------------------------------------------------------------------------
# Areas are the tia.area_um2 figure of `signoff run signoff/tia.toml --only
# lvs` on each sizing's layout. The search's second sizing differs from its
# first only in RF, which is shorter than Rbn, so both draw 2104.3 um2.
set hand   [case sizing_valid]
set second [case sizing_second_search]
set third  [case sizing_footprint_third]

test footprint-hand {the hand sizing within 0.5 % of 1321.6 um2} -body {
    near [footprint::area $hand] 1321.6 0.005
} -result 1

test footprint-second-search {the search's second sizing within 0.5 % of 2104.3 um2} -body {
    near [footprint::area $second] 2104.3 0.005
} -result 1

# 1479.12 um2 predicted, 0.0014 % over the drawn figure
test footprint-third {the third layout within 0.01 % of 1479.1 um2} -body {
    near [footprint::area $third] 1479.1 0.0001
} -result 1

test footprint-past {a figure just inside the tolerance holds, one just past fails} -body {
    set predicted [footprint::area $third]
    list [near $predicted [expr {$predicted * (1 + 0.99e-4)}] 0.0001] \
         [near $predicted [expr {$predicted * (1 + 1.01e-4)}] 0.0001]
} -result {1 0}

# ----------------------------------------------------------------------------
# Mcc beside the resistor stack
# ----------------------------------------------------------------------------
# Areas of `signoff run signoff/tia.toml --only drc,lvs` on the layouts of
# the committed sizing with each Mcc, drawn in a copy of the project
test footprint-mcc {an Mcc of about 200 fF fits beside the stack: 1623.0 um2 as without it} -body {
    list [near [footprint::area [case sizing_mcc_200]] 1623.0 0.0001] \
         [expr {abs([footprint::area [case sizing_mcc_200]] - [footprint::area [dict remove [case sizing_mcc_200] mcc_w mcc_l mcc_nf]]) < 1e-9}]
} -result {1 1}

test footprint-mcc-tall {an Mcc taller than the stack within 0.01 % of 1998.5 um2} -body {
    near [footprint::area [case sizing_mcc_tall]] 1998.5 0.0001
} -result 1

test footprint-mcc-wide {an Mcc that widens the cell within 0.01 % of 2008.3 um2} -body {
    near [footprint::area [case sizing_mcc_wide]] 2008.3 0.0001
} -result 1

# ----------------------------------------------------------------------------
# Sizings the model refuses
# ----------------------------------------------------------------------------
test footprint-missing-key {the hand sizing without mn1_nf fails} -body {
    footprint::area [dict remove $hand mn1_nf]
} -returnCodes error -result {footprint: the sizing has no mn1_nf}

test footprint-short-finger {Mn2 in fingers of 0.4 um is refused as the layout refuses it} -body {
    footprint::area [dict replace $hand mn2_w 2.4]
} -returnCodes error -result {footprint: mn2: fingers of 0.4 um leave no room for a strap}

# ----------------------------------------------------------------------------
# Finger count
# ----------------------------------------------------------------------------
# The second sizing's rows set the cell width, so each finger of Mn1
# widens the cell. Its fingers stay 5 um wide.
test footprint-fingers {the area grows with the finger count of Mn1} -body {
    set areas {}
    foreach fingers {12 18 24 30} {
        lappend areas [footprint::area [dict replace $second mn1_nf $fingers mn1_w [expr {5 * $fingers}]]]
    }
    set growing 1
    foreach lower [lrange $areas 0 end-1] higher [lrange $areas 1 end] {
        if {$higher <= $lower} { set growing 0 }
    }
    set growing
} -result 1

cleanupTests
