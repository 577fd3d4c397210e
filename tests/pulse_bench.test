# ============================================================================
# pulse_bench.test  pulse figures against hand calculations
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] bench.tcl]

set folder [file join $bench::root build test pulse_bench]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figures {case} {
    global folder
    bench::run benches/tia/pulse.sp tests/cases/$case.spice $folder/$case
}

# ----------------------------------------------------------------------------
# Second-order response
# ----------------------------------------------------------------------------
# zeta 0.5 overshoots 16.30 % after an ideal step; the 0.2 ns edge scales that
# by sin(x)/x with x = 0.272, giving 16.10 %. The fall undershoots the same.
test pulse-overshoot-1 {overshoot and undershoot of a second-order stand-in} -body {
    set values [figures pulse_low]
    list [near [dict get $values overshoot_pct] 16.10 0.2] \
         [near [dict get $values undershoot_pct] 16.10 0.2] \
         [near [dict get $values step_mv] 200.0 0.1]
} -result {1 1 1}

test pulse-monotonic-1 {no wrong-way figure for a minimum-phase stand-in} -body {
    set values [figures pulse_low]
    list [near [dict get $values dip_pct] 0 0.01] \
         [near [dict get $values lift_pct] 0 0.01] \
         [near [dict get $values ring_pct] 0 0.01] \
         [near [dict get $values recovery_pct] 0 0.01]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Rail distance at either rail
# ----------------------------------------------------------------------------
# From 0.1 V the undershoot reaches 0.1 - 0.2 * 0.161 = 67.8 mV above vss.
test pulse-rail-1 {distance to vss binds} -body {
    near [dict get [figures pulse_low] rail_mv] 67.8 0.5
} -result 1

# From 0.8 V the overshoot reaches 1.0 + 0.2 * 0.161, 167.8 mV below vdd.
test pulse-rail-2 {distance to vdd binds} -body {
    near [dict get [figures pulse_high] rail_mv] 167.8 0.5
} -result 1

# ----------------------------------------------------------------------------
# Wrong-way moves and slow recovery
# ----------------------------------------------------------------------------
# (0.04323 - 0.00395) / 0.2 at each edge; the 5 ns path leaves
# 0.2 * exp(-19.7 / 5) = 3.9 mV at 125 ns, 1.94 % of the step.
test pulse-wrong-1 {dip and lift of a wrong-way stand-in} -body {
    set values [figures pulse_wrong]
    list [near [dict get $values dip_pct] 19.64 0.2] \
         [near [dict get $values lift_pct] 19.64 0.2] \
         [near [dict get $values recovery_pct] 1.94 0.05]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------
test pulse-broken-1 {a netlist without the cell fails} -body {
    figures dc_no_cell
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
