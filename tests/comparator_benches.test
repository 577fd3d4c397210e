# ============================================================================
# comparator_benches.test  comparator figures on behavioural stand-ins
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] bench.tcl]

set folder [file join $bench::root build test comparator_benches]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Bench on a stand-in at one threshold
# ----------------------------------------------------------------------------
# Assembled as signoff assembles a schematic run: title, supply and threshold
# parameters, cell file, then the bench body. A vth of "" leaves the threshold
# unset. Returns the exit status, the log and its "name = number" lines.
proc run {deck case vth} {
    global folder
    set body [split [bench::inline benches/comparator/$deck.sp] "\n"]
    set text "[lindex $body 0]\n.param vdd=1.2\n"
    if {$vth ne ""} {
        append text ".param vth=$vth\n"
    }
    append text [bench::inline tests/cases/comparator/$case.spice]
    append text [join [lrange $body 1 end] "\n"]
    set text [regsub -line {^\.control$} $text ".control\nset num_threads=1\nset numdgt=10"]

    set place [file join $folder $deck-$case-[expr {$vth eq "" ? "unset" : $vth}]]
    file mkdir $place
    set handle [open [file join $place run.sp] w]
    puts -nonewline $handle $text
    close $handle
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $place
    set status [catch {
        exec sh -c {cd "$1" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp} sh $place 2>@1
    } output]

    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    dict create status $status output $output figures $figures
}

# Figures of a run that must succeed
proc figures {deck case vth} {
    set result [run $deck $case $vth]
    if {[dict get $result status] != 0
            || [regexp -line {^\s*(Error|ERROR)\M} [dict get $result output]]} {
        return -code error "ngspice failed on $deck with $case"
    }
    dict get $result figures
}

# A failed run: 1 for an error line, 1 for a non-zero exit or an error line
# from ngspice itself, and 1 if no line names any of the given figures.
proc failure {deck case vth names} {
    set result [run $deck $case $vth]
    set output [dict get $result output]
    set silent 1
    foreach name $names {
        if {[regexp -line "^\\s*$name\\s*=" $output]} {
            set silent 0
        }
    }
    list [regexp -line {^\s*Error\M} $output] \
         [expr {[dict get $result status] != 0}] \
         $silent
}

# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------
test offset-1 {a trip point 7 mV above inn} -body {
    set values [figures offset offset_plus_7 0.38]
    list [near [dict get $values vos_mv] 7.0 0.01] \
         [near [dict get $values vos_abs_mv] 7.0 0.01] \
         [near [dict get $values trip_v] 0.387 1e-5]
} -result {1 1 1}

test offset-2 {a trip point 7 mV below inn keeps its sign and prints its magnitude} -body {
    set values [figures offset offset_minus_7 0.55]
    list [near [dict get $values vos_mv] -7.0 0.01] \
         [near [dict get $values vos_abs_mv] 7.0 0.01]
} -result {1 1}

# The half-width fault gives offsets of this size; the coarse sweep reaches it.
test offset-3 {a 70 mV offset is printed as a figure} -body {
    set values [figures offset offset_minus_70 0.38]
    list [near [dict get $values vos_mv] -70.0 0.01] \
         [near [dict get $values vos_abs_mv] 70.0 0.01]
} -result {1 1}

test offset-limit-1 {3.05 mV lies past the 3 mV row} -body {
    set value [dict get [figures offset past_limits 0.55] vos_abs_mv]
    list [near $value 3.05 0.01] [expr {$value > 3}]
} -result {1 1}

test offset-limit-2 {-2.95 mV lies within the 3 mV row} -body {
    set value [dict get [figures offset within_limits 0.38] vos_abs_mv]
    list [near $value 2.95 0.01] [expr {$value < 3}]
} -result {1 1}

test offset-broken-1 {an output that never crosses prints an error and no figure} -body {
    failure offset stuck 0.38 {vos_mv vos_abs_mv trip_v}
} -result {1 1 1}

test offset-broken-2 {an output that falls as inp rises has no trip point} -body {
    failure offset inverted 0.55 {vos_mv vos_abs_mv trip_v}
} -result {1 1 1}

test offset-broken-3 {a netlist without the cell fails} -body {
    figures offset no_cell 0.38
} -returnCodes error -match glob -result {ngspice failed*}

test offset-broken-4 {a run without a threshold fails} -body {
    figures offset offset_plus_7 ""
} -returnCodes error -match glob -result {ngspice failed*}

# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------
# Each delay is read to within 2 ps of the stand-in's lines.
test delay-1 {rising delay above falling, delay at 10 mV above 500 mV} -body {
    set values [figures delay rise_slower 0.38]
    list [near [dict get $values tpd_ns] 1.2 0.002] \
         [near [dict get $values tpf_ns] 0.8 0.002] \
         [near [dict get $values tpd_500_ns] 0.9 0.002] \
         [near [dict get $values dispersion_ns] 0.3 0.002]
} -result {1 1 1 1}

test delay-2 {falling delay above rising, delay at 500 mV above 10 mV} -body {
    set values [figures delay fall_slower 0.55]
    list [near [dict get $values tpd_ns] 0.7 0.002] \
         [near [dict get $values tpf_ns] 1.3 0.002] \
         [near [dict get $values tpd_500_ns] 1.0 0.002] \
         [near [dict get $values dispersion_ns] -0.3 0.002]
} -result {1 1 1 1}

# Measured from the trip point, the 70 mV offset leaves the 1 ns delays whole.
test delay-3 {delays count from the trip point, not from inn} -body {
    set values [figures delay offset_minus_70 0.38]
    list [near [dict get $values tpd_ns] 1.0 0.002] \
         [near [dict get $values tpf_ns] 1.0 0.002] \
         [near [dict get $values dispersion_ns] 0.0 0.002]
} -result {1 1 1}

test delay-limit-1 {1.51 ns delays and 1.01 ns dispersion lie past their rows} -body {
    set values [figures delay past_limits 0.55]
    list [expr {[dict get $values tpd_ns] > 1.5}] \
         [expr {[dict get $values tpf_ns] > 1.5}] \
         [expr {[dict get $values dispersion_ns] > 1.0}] \
         [near [dict get $values tpd_ns] 1.51 0.002] \
         [near [dict get $values tpf_ns] 1.51 0.002] \
         [near [dict get $values dispersion_ns] 1.01 0.002]
} -result {1 1 1 1 1 1}

test delay-limit-2 {1.49 ns delays and 0.99 ns dispersion lie within their rows} -body {
    set values [figures delay within_limits 0.38]
    list [expr {[dict get $values tpd_ns] < 1.5}] \
         [expr {[dict get $values tpf_ns] < 1.5}] \
         [expr {[dict get $values dispersion_ns] < 1.0}] \
         [near [dict get $values tpd_ns] 1.49 0.002] \
         [near [dict get $values tpf_ns] 1.49 0.002] \
         [near [dict get $values dispersion_ns] 0.99 0.002]
} -result {1 1 1 1 1 1}

test delay-broken-1 {an output slower than the pulse prints an error and no figure} -body {
    failure delay too_slow 0.38 {tpd_ns tpf_ns tpd_500_ns dispersion_ns}
} -result {1 1 1}

test delay-broken-2 {a miss of the falling edge alone prints an error and no figure} -body {
    failure delay late_fall 0.55 {tpd_ns tpf_ns tpd_500_ns dispersion_ns}
} -result {1 1 1}

test delay-broken-3 {no trip point prints an error and no figure} -body {
    failure delay stuck 0.55 {tpd_ns tpf_ns tpd_500_ns dispersion_ns}
} -result {1 1 1}

test delay-broken-4 {a netlist without the cell fails} -body {
    figures delay no_cell 0.38
} -returnCodes error -match glob -result {ngspice failed*}

# ----------------------------------------------------------------------------
# Recovery
# ----------------------------------------------------------------------------
# After the 500 mV pulse the stand-ins fall through their slow lines.
test recovery-1 {falling delay of the stand-in with the shorter fall} -body {
    near [dict get [figures recovery rise_slower 0.38] tpf_ns] 0.8 0.003
} -result 1

test recovery-2 {falling delay of the stand-in with the longer fall} -body {
    near [dict get [figures recovery fall_slower 0.55] tpf_ns] 1.3 0.003
} -result 1

test recovery-limit-1 {2.51 ns lies past the 2.5 ns row} -body {
    set value [dict get [figures recovery recovery_past 0.55] tpf_ns]
    list [near $value 2.51 0.003] [expr {$value > 2.5}]
} -result {1 1}

test recovery-limit-2 {2.49 ns lies within the 2.5 ns row} -body {
    set value [dict get [figures recovery recovery_within 0.38] tpf_ns]
    list [near $value 2.49 0.003] [expr {$value < 2.5}]
} -result {1 1}

# The output rises 25 ns after the pulse starts and would fall 25 ns after it
# ends, past the 120 ns run.
test recovery-broken-1 {an output that does not fall in the run prints an error and no figure} -body {
    failure recovery too_slow 0.38 {tpf_ns}
} -result {1 1 1}

test recovery-broken-2 {no trip point prints an error and no figure} -body {
    failure recovery stuck 0.38 {tpf_ns}
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
# At vth = 0.38 V the points are 0.3 and 0.36 V for vol, 0.4 and 1.15 V for voh.
test op-1 {levels rising with inp: vol from the point near inn, voh from the one near inn} -body {
    set values [figures op levels_rising 0.38]
    list [near [dict get $values vol_mv] 36.0 1e-6] \
         [near [dict get $values voh_mv] 1075.0 1e-6] \
         [near [dict get $values idd_ma] 0.25 1e-6]
} -result {1 1 1}

test op-2 {levels falling with inp: vol from 0.3 V, voh from 1.15 V} -body {
    set values [figures op levels_falling 0.38]
    list [near [dict get $values vol_mv] 30.0 1e-6] \
         [near [dict get $values voh_mv] 1150.0 1e-6]
} -result {1 1}

test op-limit-1 {0.505 mA, 101 mV and 1099 mV lie past their rows} -body {
    set values [figures op past_limits 0.55]
    list [expr {[dict get $values idd_ma] > 0.5}] \
         [expr {[dict get $values vol_mv] > 100}] \
         [expr {[dict get $values voh_mv] < 1100}] \
         [near [dict get $values idd_ma] 0.505 1e-5] \
         [near [dict get $values vol_mv] 101.0 1e-6] \
         [near [dict get $values voh_mv] 1099.0 1e-6]
} -result {1 1 1 1 1 1}

test op-limit-2 {0.495 mA, 99 mV and 1101 mV lie within their rows} -body {
    set values [figures op within_limits 0.38]
    list [expr {[dict get $values idd_ma] < 0.5}] \
         [expr {[dict get $values vol_mv] < 100}] \
         [expr {[dict get $values voh_mv] > 1100}] \
         [near [dict get $values idd_ma] 0.495 1e-5] \
         [near [dict get $values vol_mv] 99.0 1e-6] \
         [near [dict get $values voh_mv] 1101.0 1e-6]
} -result {1 1 1 1 1 1}

test op-broken-1 {a cell without its vss port fails} -body {
    figures op four_ports 0.38
} -returnCodes error -match glob -result {ngspice failed*}

# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------
test cin-1 {a 50 fF stand-in, and no capacitance of the fixture at inp} -body {
    set values [figures cin rise_slower 0.38]
    list [near [dict get $values cin_ff] 50.0 0.01] \
         [near [dict get $values cin_fixture_ff] 0.0 0.001]
} -result {1 1}

test cin-limit-1 {80.5 fF lies past the 80 fF row} -body {
    set value [dict get [figures cin past_limits 0.55] cin_ff]
    list [near $value 80.5 0.01] [expr {$value > 80}]
} -result {1 1}

test cin-limit-2 {79.5 fF lies within the 80 fF row} -body {
    set value [dict get [figures cin within_limits 0.38] cin_ff]
    list [near $value 79.5 0.01] [expr {$value < 80}]
} -result {1 1}

test cin-broken-1 {no trip point prints an error and no figure} -body {
    failure cin stuck 0.38 {cin_ff cin_fixture_ff}
} -result {1 1 1}

test cin-broken-2 {a cell without its vss port fails} -body {
    figures cin four_ports 0.55
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
