# ============================================================================
# dc_bench.test  slope and headroom of the dc bench by hand
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] bench.tcl]

set folder [file join $bench::root build test dc_bench]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
test dc-grid-1 {the grid holds 221 points from 1 uA to 5 mA} -body {
    set figures [bench::run benches/tia/dc.sp tests/cases/dc_clamp_rail.spice $folder/rail]
    dict get $figures points
} -result 221

# The dc10 grid runs 5 to 10 mA in 50 uA steps, and past 5 mA the diode of
# the stand-in is off, so the slope is -200 ohm and out ends at 1.2 - 2.0 V.
test dc10-grid-1 {the dc10 grid holds 101 points to 10 mA} -body {
    set figures [bench::run benches/tia/dc10.sp tests/cases/dc_release_ground.spice $folder/ten]
    list [dict get $figures points] \
         [near [dict get $figures slope_min_ohm] -200 0.5] \
         [near [dict get $figures vout_end_v] -0.8 0.001]
} -result {101 1 1}

# ----------------------------------------------------------------------------
# Least slope in both orders
# ----------------------------------------------------------------------------
# Clamp at the upper rail: -200 ohm while the diode is off, about -5 ohm at
# 5 mA, so the least slope lies at the low end.
test dc-slope-1 {least slope found at the low end} -body {
    set figures [bench::run benches/tia/dc.sp tests/cases/dc_clamp_rail.spice $folder/rail]
    list [near [dict get $figures slope_min_ohm] -200 0.5] \
         [expr {[dict get $figures slope_at_ma] < 0.5}]
} -result {1 1}

# Diode to vss released by the photocurrent: about -10 ohm at 1 uA, -200 ohm
# once the diode is off, so the least slope lies at the high end.
test dc-slope-2 {least slope found at the high end} -body {
    set figures [bench::run benches/tia/dc.sp tests/cases/dc_release_ground.spice $folder/ground]
    list [near [dict get $figures slope_min_ohm] -200 0.5] \
         [expr {[dict get $figures slope_at_ma] > 3.0}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Headroom at both rails
# ----------------------------------------------------------------------------
# 1 uA through 200 ohm leaves out 0.2 mV below vdd.
test dc-headroom-1 {headroom to vdd} -body {
    set figures [bench::run benches/tia/dc.sp tests/cases/dc_clamp_rail.spice $folder/rail]
    near [dict get $figures headroom_mv] 0.2 0.01
} -result 1

# 5 mA through 200 ohm from 1.2 V leaves out at 0.2 V, only if 5 mA is a
# grid point: at 4.975 mA the figure would be 205 mV.
test dc-headroom-2 {headroom to vss at the 5 mA point} -body {
    set figures [bench::run benches/tia/dc.sp tests/cases/dc_release_ground.spice $folder/ground]
    near [dict get $figures headroom_mv] 200.0 0.5
} -result 1

# ----------------------------------------------------------------------------
# Least slope against the small-signal transfer
# ----------------------------------------------------------------------------
# The search's second sizing at ff_rwcs, where the default tolerances left
# the point at 4.625 mA 0.34 mV off its neighbours and the least slope at
# 9.07 ohm; tf at the least slope's photocurrent must agree within 2 %.
test dc-slope-tf {the least slope against tf v(out) Iph on a sizing of the search} -body {
    set netlist [file join $folder second.spice]
    exec tclsh [file join $bench::root netlist tia.tcl] \
        [file join $bench::root tests cases sizing_second_search.sizing] $netlist
    set dc [bench::corner_run benches/tia/dc.sp $netlist [file join $folder second_dc] ff wcs]
    set at [dict get $dc slope_at_ma]
    set tf [bench::corner_run tests/cases/tf_out.sp $netlist [file join $folder second_tf] ff wcs \
        ".param iph=${at}m\n"]
    set off [expr {100.0 * ([dict get $dc slope_min_ohm] / [dict get $tf tf_ohm] - 1.0)}]
    puts [format "      dc-slope-tf: least slope %.4f ohm at %g mA, tf %.4f ohm, %+.2f %%" \
        [dict get $dc slope_min_ohm] $at [dict get $tf tf_ohm] $off]
    expr {abs($off) <= 2.0}
} -result 1

# ----------------------------------------------------------------------------
# Runs of the grid
# ----------------------------------------------------------------------------
# Lone points (operating points of their own), a geometric run and a linear
# run on out = 1.2 V - 1 kohm x Iph: every central difference is -1000 ohm,
# and the least distance from a rail is the 10 mV below vdd at 10 uA.
test dc-runs {lone points, a geometric and a linear run on a resistor} -body {
    set figures [bench::run tests/cases/dc_mixed_grid.sp tests/cases/dc_resistor.spice $folder/mixed]
    list [dict get $figures points] \
         [near [dict get $figures slope_min_ohm] -1000 0.01] \
         [near [dict get $figures headroom_mv] 10.0 0.001] \
         [near [dict get $figures vout_end_v] 0.5 1e-6]
} -result {10 1 1 1}

# A linear run from 0 A, where the grid check compares the swept current
# with zero: every central difference is -1000 ohm, and the least distance
# from a rail is the 100 mV below vdd at 0.1 mA.
test dc-runs-zero {a linear run that starts at 0 A on a resistor} -body {
    set figures [bench::run tests/cases/dc_zero_grid.sp tests/cases/dc_resistor.spice $folder/zero]
    list [dict get $figures points] \
         [near [dict get $figures slope_min_ohm] -1000 0.01] \
         [near [dict get $figures headroom_mv] 100.0 0.001] \
         [near [dict get $figures vout_end_v] 0.8 1e-6]
} -result {4 1 1 1}

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------
test dc-broken-grid {a deck that sets no grid fails} -body {
    bench::run tests/cases/dc_no_grid.sp tests/cases/dc_resistor.spice $folder/no_grid
} -returnCodes error -match glob -result {ngspice failed*}

test dc-broken-1 {a netlist without the cell fails} -body {
    bench::run benches/tia/dc.sp tests/cases/dc_no_cell.spice $folder/broken
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
