# ============================================================================
# dr_bench.test  dynamic range against hand calculations
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] bench.tcl]

set folder [file join $bench::root build test dr_bench]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figures {case} {
    global folder
    bench::run benches/tia/dr.sp tests/cases/$case.spice $folder/$case
}

# ----------------------------------------------------------------------------
# Noise current
# ----------------------------------------------------------------------------
# 4kT / 100 ohm at 300.15 K is 1.658e-22 A2/Hz, flat at the input; to the
# -3 dB point of a 100 MHz pole (99.76 MHz) it integrates to 128.6 nA.
test dr-noise-1 {noise of a 100 ohm stand-in} -body {
    set values [figures dr_headroom]
    list [near [dict get $values bw_mhz] 99.76 0.05] \
         [near [dict get $values in_rms_na] 128.6 0.7]
} -result {1 1}

# ----------------------------------------------------------------------------
# Largest current, bound by either row
# ----------------------------------------------------------------------------
# Headroom binds: 9.45 mA over 128.6 nA is 97.32 dB.
test dr-headroom-1 {range ends where headroom is lost} -body {
    set values [figures dr_headroom]
    list [dict get $values largest_ma] [near [dict get $values dr_db] 97.32 0.1]
} -result {9.45 1}

# Slope binds: 3.0 mA over 128.6 nA is 87.36 dB.
test dr-slope-1 {range ends where the slope falls below 10 ohm} -body {
    set values [figures dr_slope]
    list [dict get $values largest_ma] [near [dict get $values dr_db] 87.36 0.1]
} -result {3 1}

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------
# Out falls with light, so no point holds and no range can be given.
test dr-broken-1 {a cell that holds at no point fails} -body {
    figures dc_clamp_rail
} -returnCodes error -match glob -result {ngspice failed*}

test dr-broken-2 {a netlist without the cell fails} -body {
    figures dc_no_cell
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
