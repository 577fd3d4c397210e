# ============================================================================
# small_benches.test  op, ac, noise and step figures by hand
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] bench.tcl]

set folder [file join $bench::root build test small_benches]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figures {deck case} {
    global folder
    bench::run benches/tia/$deck.sp tests/cases/$case.spice $folder/$deck-$case
}

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------
test op-1 {supply current and levels of a resistor stand-in} -body {
    set values [figures op op_divider]
    list [near [dict get $values idd_ma] 1.3 1e-6] \
         [near [dict get $values vout_v] 0.4 1e-6] \
         [near [dict get $values vin_v] 0.3 1e-6]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Transimpedance, bandwidth and peaking
# ----------------------------------------------------------------------------
# 40 ohm is 32.04 dBohm. zeta 0.5 at 500 MHz peaks by 1/(2 zeta sqrt(1 - zeta^2)),
# 1.249 dB, and falls 3 dB at 1.272 f0, 636.0 MHz.
test ac-1 {second-order stand-in} -body {
    set values [figures ac pulse_low]
    list [near [dict get $values zt_dbohm] 32.04 0.01] \
         [near [dict get $values bw_mhz] 636.0 1.0] \
         [near [dict get $values peak_db] 1.249 0.01]
} -result {1 1 1}

# At 5 mA the diode to vss is off, so 200 ohm with the 1.51 pF of the fixture
# gives 46.02 dBohm and a 527.1 MHz pole, 3.0 dB down at 525.8 MHz. At 1 uA
# the same stand-in gives about 10 ohm and no -3 dB point below 10 GHz.
test ac-2 {the high-current bench runs at 5 mA} -body {
    set values [figures ac_high dc_release_ground]
    list [near [dict get $values zt_dbohm] 46.02 0.01] \
         [near [dict get $values bw_mhz] 525.8 1.0] \
         [near [dict get $values peak_db] 0 0.01]
} -result {1 1 1}

test ac-broken-1 {a response with no -3 dB point fails} -body {
    figures ac dc_release_ground
} -returnCodes error -match glob -result {ngspice failed*}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# 4kT / 100 ohm, flat at the input, to 99.76 MHz: 128.6 nA.
test noise-1 {noise of a 100 ohm stand-in} -body {
    set values [figures noise dr_headroom]
    list [near [dict get $values bw_mhz] 99.76 0.05] \
         [near [dict get $values in_rms_na] 128.6 0.7]
} -result {1 1}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
# A 20 ns pole moves exp(-3.995) - exp(-4.995) of the step between 80 and
# 100 ns after the step's middle, over the 1 - exp(-4.995) reached: 1.172 %.
test step-1 {ringing of a slow first-order stand-in} -body {
    set values [figures step step_slow]
    list [near [dict get $values ring_low_pct] 1.172 0.01] \
         [near [dict get $values ring_high_pct] 1.172 0.01]
} -result {1 1}

# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------
# The fixture is 1 pF + 0.26 pF + 0.15 pF; the stand-in adds 0.2 pF to vss
# and 0.1 pF to out, which the bench holds at its operating point.
test cin-1 {input capacitance of a capacitor stand-in with out held} -body {
    set values [figures cin cin_network]
    list [near [dict get $values cin_pf] 1.71 0.002] \
         [near [dict get $values cin_fixture_pf] 1.41 0.001] \
         [near [dict get $values cin_cell_pf] 0.30 0.002]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------
foreach deck {op ac noise step cin} {
    test $deck-broken-2 "the $deck bench without the cell fails" -body {
        figures $deck dc_no_cell
    } -returnCodes error -match glob -result {ngspice failed*}
}

cleanupTests
