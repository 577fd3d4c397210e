# ============================================================================
# comparator_hand.test  calculated against simulated comparator figures
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root study comparator hand_compare.tcl]
set folder  [file join $root build test comparator_hand]
set netlist [file join $folder comparator.spice]
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
file delete -force $folder
file mkdir $folder
source $script

proc compare {name path} {
    global script folder
    set status [catch {exec tclsh $script --netlist $path --out [file join $folder $name] 2>@1} output]
    return [list $status [string map {"\nchild process exited abnormally" ""} $output]]
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# figures of one comparison: calculated, simulated and the verdict
proc comparison {output name} {
    if {![regexp -line "^$name +calculated +(\\S+) \\S+ +simulated +(\\S+) \\S+ +ratio +\\S+ +tolerance +\\S+ +(\\S+)\$" \
            $output - calculated simulated verdict]} {
        return "no $name line"
    }
    return [list $verdict $calculated $simulated]
}

# ----------------------------------------------------------------------------
# Comparisons at tt and a threshold of 0.38 V
# ----------------------------------------------------------------------------
catch {exec tclsh [file join $root netlist comparator.tcl] [file join $root sizer comparator.sizing] $netlist}
lassign [compare runs $netlist] status output

test comparator-hand-input-cap {the pair's capacitances with the Miller term match Im(Y) at 1 MHz} -body {
    lassign [comparison $output input_cap] verdict calculated simulated
    list $verdict [expr {$simulated > 60 && $simulated < 75}]
} -result {pass 1}

test comparator-hand-offset-sigma {the first stage's sigma over its share matches the whole comparator's} -body {
    lassign [comparison $output offset_sigma] verdict calculated simulated
    list $verdict [regexp {share of the threshold terms 0\.7} $output]
} -result {pass 1}

test comparator-hand-delay {the step response of the stages matches the delay and the dispersion} -body {
    list [lindex [comparison $output delay] 0] [lindex [comparison $output dispersion] 0] $status
} -result {pass pass 0}

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
test comparator-hand-missing {a missing netlist fails with one line} -body {
    lassign [compare missing [file join $folder absent.spice]] status message
    list $status [llength [split $message "\n"]] [string match "hand_compare: cannot read *" $message]
} -result {1 1 1}

test comparator-hand-no-comparator {a netlist without the comparator fails with one line} -body {
    write_text [file join $folder other.spice] ".subckt other a b\nR1 a b 1k\n.ends other\n"
    lassign [compare other [file join $folder other.spice]] status message
    list $status [llength [split $message "\n"]] [string match "*holds no comparator subcircuit" $message]
} -result {1 1 1}

test comparator-hand-ngspice-fails {a device of a model that does not exist fails the run with one line} -body {
    set text [regsub -line {^(XMpd\s.*)sg13_lv_pmos} [read_text $netlist] {\1nokit_pmos}]
    write_text [file join $folder broken.spice] $text
    lassign [compare broken [file join $folder broken.spice]] status message
    list $status [llength [split $message "\n"]] [string match "hand_compare: ngspice run in * failed, see run.log" $message]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Judgement with made-up figures
# ----------------------------------------------------------------------------
test comparator-hand-judge-above {a simulated figure just inside and just past the tolerance above} -body {
    list [lindex [judge 1.29 1.0 0.3] 1] [lindex [judge 1.31 1.0 0.3] 1]
} -result {1 0}

test comparator-hand-judge-below {a simulated figure just inside and just past the tolerance below} -body {
    list [lindex [judge 0.71 1.0 0.3] 1] [lindex [judge 0.69 1.0 0.3] 1]
} -result {1 0}

test comparator-hand-judge-ratio {the ratio is simulated over calculated} -body {
    format %.3f [lindex [judge 2.0 4.0 0.3] 0]
} -result 0.500

test comparator-hand-judge-garbled {a figure that is not a positive number is refused} -body {
    list [catch {judge abc 1.0 0.3} one] $one [catch {judge 1.0 0 0.3} two] $two
} -result {1 {hand_compare: 'abc' is not a number} 1 {hand_compare: figures and tolerance must be positive}}

cleanupTests
