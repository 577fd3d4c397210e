# ============================================================================
# stability.test  loop gain, margins and break points of the stability check
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build test stability]
set cases  [file join $root tests cases]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
file delete -force $folder
file mkdir $folder
source [file join $root checks stability.tcl]

proc write {name text} {
    global folder
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Margins of a stand-in loop broken at the node places of targets, each a
# line's first field and the place of the node on it
proc toy {name cell targets} {
    global folder env
    set lines [stability::read_netlist $cell]
    set places {}
    foreach target $targets {
        lassign $target element place
        set line [lsearch -regexp $lines "^$element\\s"]
        if {$line < 0} { error "toy: no $element in $cell" }
        lappend places [list $line $place]
    }
    set probed [write $name/probed.spice [stability::probed $lines $places]]
    set runs {}
    foreach kind {voltage current} {
        lassign [stability::probe [llength $places] $kind] ports probes control
        set text [join [list "stand-in loop, $kind injected" ".include $probed" "Vdd vdd 0 0" \
            "Xdut in out vdd 0 [join $ports] tia_probed" {*}$probes ".control" {*}$control ".endc" ".end"] "\n"]
        set run [file dirname [write $name/$kind/run.sp $text\n]]
        lappend runs $run
    }
    stability::run_all $runs 2 [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    lassign [stability::point_gain {*}$runs [llength $places]] frequencies gains
    return [stability::margins $frequencies $gains]
}

# ----------------------------------------------------------------------------
# Stand-in loops against their closed forms
# ----------------------------------------------------------------------------
# Two poles at 1 and 50 MHz and T(0) = 100: w^2 at the crossover is the
# root of a quadratic, and the phase never reaches -180 degrees
set pi [expr {acos(-1.0)}]
set p1 [expr {2.0 * $pi * 1e6}]
set p2 [expr {2.0 * $pi * 50e6}]
set a  [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
set b  [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
set c  [expr {1.0 - 100.0 * 100.0}]
set wc [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
set two_pm [expr {180.0 - (atan($wc / $p1) + atan($wc / $p2)) * 180.0 / $pi}]
set two_fc [expr {$wc / (2.0 * $pi)}]

test stability-two-pole {a two-pole loop broken at a control input} -body {
    set margins [toy two_gate [file join $cases loop_two_pole.spice] {{G1 3}}]
    puts [format "      two poles: %.2f deg at %.4g Hz, closed form %.2f deg at %.4g Hz" \
        [dict get $margins pm] [dict get $margins fc] $two_pm $two_fc]
    list [near [dict get $margins pm] $two_pm 1.0] [near [dict get $margins fc] $two_fc [expr {0.01 * $two_fc}]] \
        [dict get $margins gm]
} -result {1 1 {}}

test stability-two-pole-output {the same loop broken at its output agrees} -body {
    set gate [toy two_gate_again [file join $cases loop_two_pole.spice] {{G1 3}}]
    set output [toy two_output [file join $cases loop_two_pole.spice] {{Rf 1}}]
    list [near [dict get $output pm] [dict get $gate pm] 0.1] [near [dict get $output pm] $two_pm 1.0]
} -result {1 1}

# Three poles at 10 MHz and T(0) = 2.5: the crossover at
# p sqrt(2.5^(2/3) - 1), the phase at -180 degrees at p sqrt(3), where
# |T| = 2.5 / 8
set p  [expr {2.0 * $pi * 1e7}]
set three_pm [expr {180.0 - 3.0 * atan(sqrt(pow(2.5, 2.0 / 3.0) - 1.0)) * 180.0 / $pi}]
set three_gm [expr {20.0 * log10(8.0 / 2.5)}]
set three_f180 [expr {sqrt(3.0) * 1e7}]

test stability-three-pole {a three-pole loop broken at a control input} -body {
    set margins [toy three_gate [file join $cases loop_three_pole.spice] {{G1 3}}]
    puts [format "      three poles: %.2f deg and %.3f dB at %.4g Hz, closed form %.2f deg and %.3f dB at %.4g Hz" \
        [dict get $margins pm] [dict get $margins gm] [dict get $margins f180] $three_pm $three_gm $three_f180]
    list [near [dict get $margins pm] $three_pm 1.0] [near [dict get $margins gm] $three_gm 0.2] \
        [near [dict get $margins f180] $three_f180 [expr {0.01 * $three_f180}]]
} -result {1 1 1}

# Broken at the output, the load of Rf and Ca falls on the injected side
test stability-three-pole-output {the three-pole loop broken at its output agrees} -body {
    set margins [toy three_output [file join $cases loop_three_pole.spice] {{Rf 1}}]
    list [near [dict get $margins pm] $three_pm 1.0] [near [dict get $margins gm] $three_gm 0.2]
} -result {1 1}

test stability-no-crossover {a loop below 0 dB at every frequency is printed with its greatest loop gain} -body {
    set margins [toy none [file join $cases loop_no_crossover.spice] {{G1 3}}]
    puts "      [stability::note [dict merge {corner tt iph 10m} $margins]]"
    list [dict get $margins pm] [dict get $margins fc] [near [dict get $margins peak] [expr {20.0 * log10(0.5)}] 0.05] \
        [string match "below 0 dB, greatest -6.0 dB at *" [stability::note [dict merge {corner tt iph 10m} $margins]]]
} -result {{} {} 1 1}

# ----------------------------------------------------------------------------
# Whole check on stand-in cells at one corner
# ----------------------------------------------------------------------------
# Runs the command line on a stand-in cell with the typical corner only and
# no pending row; returns the exit status and the printed lines
proc whole {name cell {config limits_tt.toml}} {
    global root cases folder env
    set status [catch {exec tclsh [file join $root checks stability.tcl] --netlist [file join $cases $cell] \
        --limits [file join $cases limits_tt.toml] --config [file join $cases $config] --pending /dev/null \
        --out [file join $folder $name] --jobs 2 2>@1} output options]
    if {$status} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
    }
    return [list $status [split $output "\n"]]
}

# The photocurrent source and the held-gates rise of a stand-in with Rs, L1,
# Co and R1, the fixture's 1.41 pF at in and 100 fF at out, on the held
# bench's grid
proc held_rise {rs l co r1} {
    set pi [expr {acos(-1.0)}]
    set frequencies {}
    set responses {}
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {1e6 * pow(10.0, $k / 40.0)}]
        set w [expr {2.0 * $pi * $f}]
        set yo [list [expr {1.0 / $r1}] [expr {$w * ($co + 100e-15)}]]
        set zo [stability::over {1.0 0.0} $yo]
        set branch [stability::add [list $rs [expr {$w * $l}]] $zo]
        set yin [stability::add [list 0.0 [expr {$w * 1.41e-12}]] [stability::over {1.0 0.0} $branch]]
        lappend frequencies $f
        lappend responses [stability::times [stability::over {1.0 0.0} $yin] [stability::over $zo $branch]]
    }
    lindex [stability::rise $frequencies $responses] 0
}

test stability-check-printed {a point below 0 dB among the printed photocurrents passes and is printed} -body {
    lassign [whole fading loop_fading.spice] status lines
    set row [lsearch -inline $lines "| tt | 10m |*"]
    puts "      $row"
    list $status [string match "| tt | 10m | none | none | * | below 0 dB, greatest *" $row] \
        [llength [lsearch -all $lines "stability:*: met"]] [string match "stability: PASS*" [lindex $lines end]]
} -result {0 1 2 1}

test stability-check-held-met {a judged point below 0 dB with a held-gates rise under 2.3 dB meets the row} -body {
    lassign [whole held_low loop_held_low.spice] status lines
    set held [dict get [lindex [stability::read_table [file join $folder held_low stability.csv]] 0] held]
    set hand [held_rise 50 50e-9 1e-12 100]
    puts [format "      held gates rise %.3f dB, closed form %.3f dB" $held $hand]
    list $status [near $held $hand 0.05] [expr {$held < 2.3}] \
        [string match "stability: loop_phase_margin: *rising 2.0* dB (at most 2.3 dB): met" \
            [lsearch -inline $lines "stability: loop_phase_margin:*"]]
} -result {0 1 1 1}

test stability-check-held-missed {a judged point below 0 dB with a held-gates rise just over 2.3 dB misses the row} -body {
    lassign [whole held_high loop_held_high.spice] status lines
    set held [dict get [lindex [stability::read_table [file join $folder held_high stability.csv]] 0] held]
    set hand [held_rise 50 50e-9 0.2e-12 100]
    puts [format "      held gates rise %.3f dB, closed form %.3f dB" $held $hand]
    list $status [near $held $hand 0.05] [expr {$held > 2.3}] \
        [string match "*: missed, not in signoff/pending" [lsearch -inline $lines "stability: loop_phase_margin:*"]]
} -result {1 1 1 1}

test stability-check-crossing {a crossing that an own row names is judged beside its corner} -body {
    lassign [whole crossing loop_fading.spice crossing_tt.toml] status lines
    set records [stability::read_table [file join $folder crossing stability.csv]]
    set names [lsort -unique [lmap record $records { dict get $record corner }]]
    set handle [open [file join $folder crossing tt_m40c_1u_voltage run.sp] r]
    set deck [read $handle]
    close $handle
    list $status $names [regexp -line {^\.temp -40$} $deck] [llength [lsearch -all $lines "| tt_m40c | *"]]
} -result {0 {tt tt_m40c} 1 5}

# ----------------------------------------------------------------------------
# Margins on a hand-made loop gain
# ----------------------------------------------------------------------------
# T = 10 / (1 + j f / f0)^3 with f0 = 1: at f = sqrt(3) the phase is
# -180 degrees and |T| = 10 / 8, so the gain margin is -1.94 dB
proc cubic {frequencies} {
    lmap f $frequencies {
        set gain {10.0 0.0}
        foreach k {1 2 3} { set gain [stability::over $gain [list 1.0 $f]] }
        set gain
    }
}

test stability-margins-negative {a loop past -180 degrees above 0 dB has a negative gain margin} -body {
    set frequencies [lmap k [lsort -integer [lsearch -all [lrepeat 201 x] x]] {expr {pow(10.0, -2.0 + $k / 50.0)}}]
    set margins [stability::margins $frequencies [cubic $frequencies]]
    list [near [dict get $margins gm] [expr {-20.0 * log10(10.0 / 8.0)}] 0.05] [expr {[dict get $margins pm] < 0.0}]
} -result {1 1}

test stability-margins-above {a loop that stays above 0 dB fails} -body {
    set frequencies {1e3 1e6 1e9}
    stability::margins $frequencies [lrepeat 3 {2.0 0.0}]
} -returnCodes error -result {stability: the loop gain stays above 0 dB from 1000 to 1e+09 Hz, so it has no crossover}

# T = A / (1 + j f / 1e6)^2 from 1e3 to 1e11 Hz: the phase never reaches
# -180 degrees, and |T| at 1e11 Hz is A / 1e10, falling 40 dB over the
# last decade
proc square_pole {gain frequencies} {
    lmap f $frequencies {
        set t [list $gain 0.0]
        foreach k {1 2} { set t [stability::over $t [list 1.0 [expr {$f / 1e6}]]] }
        set t
    }
}
set sweep [lmap k [lsort -integer [lsearch -all [lrepeat 321 x] x]] {expr {1e3 * pow(10.0, $k / 40.0)}}]

test stability-margins-bound {no -180 degree crossing: the loop gain at the last frequency and its fall} -body {
    set margins [stability::margins $sweep [square_pole 1e5 $sweep]]
    list [dict get $margins gm] [near [dict get $margins last] [expr {20.0 * log10(1e5 / (1.0 + 1e10))}] 1e-6] \
        [near [dict get $margins fall] 40.0 0.01] [lindex [stability::figure $margins gm] 1]
} -result {{} 1 1 bound}

# Three zeros at 1e9 Hz make the loop gain rise over the last decade, to
# -20 dB at 1e11 Hz
test stability-margins-rising {a loop gain that does not fall over the last decade gives no bound} -body {
    set gains [lmap f $sweep t [square_pole 1e5 $sweep] {
        set zero [list 1.0 [expr {$f / 1e9}]]
        stability::times $t [stability::times $zero [stability::times $zero $zero]]
    }]
    set margins [stability::margins $sweep [lmap t $gains { stability::times $t {0.01 0.0} }]]
    list [dict get $margins gm] [dict get $margins fall] [lindex [stability::figure $margins gm] 1]
} -result {{} {} unmeasured}

test stability-margins-short {one frequency is no sweep} -body {
    stability::margins {1e6} {{1.0 0.0}}
} -returnCodes error -match glob -result {*1 frequencies for 1 loop gains}

# ----------------------------------------------------------------------------
# Worst of each row
# ----------------------------------------------------------------------------
# A record of one point: margins given, no other crossing figure
proc point {corner iph args} {
    dict merge [dict create corner $corner iph $iph pm 60.0 fc 1e9 gm 20.0 f180 5e9 peak 30.0 fpeak 1e3 \
        last -60.0 fall 40.0 held "" held_hz ""] $args
}

set records_a [list [point tt 1m pm 40.0 gm 12.3] [point ff_rwcs 1m pm 38.7 gm 12.5] \
    [point ff_rwcs 10m pm 20.0 gm 2.0]]

test stability-worst-order {the least figure over the judged currents, in both orders} -body {
    set forward [stability::worst $records_a pm {1u 100u 1m 5m}]
    set backward [stability::worst [lreverse $records_a] pm {1u 100u 1m 5m}]
    list [dict get $forward value] [dict get $forward corner] [dict get $backward value] [dict get $backward corner]
} -result {38.7 ff_rwcs 38.7 ff_rwcs}

test stability-worst-bound {a bound below every measured gain margin is the worst, in both orders} -body {
    set records [list [point tt 1u gm "" f180 "" last -11.0] [point tt 1m gm 12.0]]
    set forward [stability::worst $records gm {1u 1m}]
    set backward [stability::worst [lreverse $records] gm {1u 1m}]
    list [dict get $forward value] [dict get $forward how] [dict get $backward value] [dict get $backward how]
} -result {11.0 bound 11.0 bound}

test stability-worst-unmeasured {a point without a gain margin or a falling loop gain is named} -body {
    set records [list [point tt 1m gm "" f180 "" fall ""] [point ss_rbcs 5m gm 11.0]]
    set worst [stability::worst $records gm {1m 5m}]
    list [dict get $worst value] [dict get $worst unmeasured]
} -result {11.0 {{tt 1m}}}

test stability-worst-held {a point below 0 dB gives its held-gates rise, not a phase margin} -body {
    set records [list [point tt 5m pm "" fc "" held 1.2 held_hz 2e9] [point tt 1m pm 50.0]]
    set worst [stability::worst $records pm {1m 5m}]
    list [dict get $worst value] [dict get $worst held]
} -result {50.0 {{tt 5m 1.2}}}

# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------
test stability-verdict-limits {just past and just inside each limit} -body {
    set inside [list [point tt 1m pm 45.01 gm 10.01]]
    set past [list [point tt 1m pm 44.99 gm 9.99]]
    list [lindex [stability::verdicts $inside {}] 0] [lindex [stability::verdicts $past {}] 0]
} -result {0 1}

test stability-verdict-listed {a listed miss passes, and says so} -body {
    set past [list [point tt 1m pm 44.99 gm 10.5]]
    lassign [stability::verdicts $past {stability:loop_phase_margin}] failed lines
    list $failed [string match "*missed, listed in signoff/pending" [lindex $lines 0]] \
        [string match "*: met" [lindex $lines 1]]
} -result {0 1 1}

test stability-verdict-unmeasured {a gain margin not measured at a judged point misses} -body {
    set records [list [point tt 1m pm 50.0 gm "" f180 "" fall ""] [point tt 5m pm 60.0 gm 20.0]]
    lassign [stability::verdicts $records {}] failed lines
    list $failed [string match "*not measured at tt 1m*" [lindex $lines 1]]
} -result {1 1}

test stability-verdict-bound {a falling loop gain just inside and just past the limit below 0 dB} -body {
    set inside [list [point tt 1u gm "" f180 "" last -10.01]]
    set past [list [point tt 1u gm "" f180 "" last -9.99]]
    lassign [stability::verdicts $inside {}] failed_inside lines
    list $failed_inside [string match "*a bound from the loop gain at the last frequency*: met" [lindex $lines 1]] \
        [lindex [stability::verdicts $past {}] 0]
} -result {0 1 1}

test stability-verdict-held {a held-gates rise just inside and just past 2.3 dB} -body {
    set inside [list [point tt 5m pm "" fc "" held 2.29 held_hz 2e9] [point tt 1m]]
    set past [list [point tt 5m pm "" fc "" held 2.31 held_hz 2e9] [point tt 1m]]
    set unrun [list [point tt 5m pm "" fc ""] [point tt 1m]]
    list [lindex [stability::verdicts $inside {}] 0] [lindex [stability::verdicts $past {}] 0] \
        [lindex [stability::verdicts $unrun {}] 0]
} -result {0 1 1}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
test stability-table-both {a table of every kind of point reads back as written} -body {
    set records [list [point tt 1m] [point tt 5m pm "" fc "" held 1.25 held_hz 2.5e9] \
        [point tt 1u gm "" f180 "" fall ""]]
    set path [file join $folder table.csv]
    stability::write $path $records
    expr {[stability::read_table $path] eq $records}
} -result 1

test stability-table-half {a margin without its frequency fails} -body {
    stability::read_table [write half.csv "$stability::header\ntt,1m,40.0,,12.0,4e9,30,1e3,-60,40,,\n"]
} -returnCodes error -match glob -result {*:2: a margin without its frequency}

test stability-table-short {a line of the former six columns fails} -body {
    stability::read_table [write short.csv "$stability::header\ntt,1m,40.0,1.9e9,12.6,4.1e9\n"]
} -returnCodes error -match glob -result {*:2: 6 fields where 12}

# ----------------------------------------------------------------------------
# Break points and netlists
# ----------------------------------------------------------------------------
test stability-gates-extracted {gates on pieces of in, not a source on in nor a name that starts with in} -body {
    set lines [stability::read_netlist [file join $cases gates_extracted.spice]]
    lmap target [stability::gates $lines in] { lindex [regexp -all -inline {\S+} [lindex $lines [lindex $target 0]]] 0 }
} -result {X0 X1 X2}

test stability-gates-schematic {the schematic breaks at Mn1 and Mp1} -body {
    set netlist [file join $folder schematic.spice]
    exec tclsh [file join $root netlist tia.tcl] [file join $cases sizing_valid.sizing] $netlist
    set lines [stability::read_netlist $netlist]
    lmap target [stability::gates $lines in] { lindex [regexp -all -inline {\S+} [lindex $lines [lindex $target 0]]] 0 }
} -result {XMn1 XMp1}

test stability-gates-mcc {a schematic with Mcc breaks at Mn1 and Mp1 alone} -body {
    set netlist [file join $folder schematic_mcc.spice]
    exec tclsh [file join $root netlist tia.tcl] [file join $cases sizing_mcc_200.sizing] $netlist
    set lines [stability::read_netlist $netlist]
    list [lmap target [stability::gates $lines in] { lindex [regexp -all -inline {\S+} [lindex $lines [lindex $target 0]]] 0 }] \
        [llength [lsearch -all -regexp $lines {^XMcc\s}]]
} -result {{XMn1 XMp1} 1}

test stability-probed {each broken gate on its own port, tied back by a 0 V source} -body {
    set lines [stability::read_netlist [file join $cases gates_extracted.spice]]
    set text [stability::probed $lines [stability::gates $lines in]]
    list [regexp -line {^\.subckt tia_probed in out vdd vss x1 g1 x2 g2 x3 g3$} $text] \
        [regexp -line {^X0 n1__a_1t1 g1 vss__label3xt1 } $text] \
        [regexp -line {^Vtie1 in__label0xt3 x1 0$} $text] [regexp -line {^Vtie3 in x3 0$} $text]
} -result {1 1 1 1}

test stability-netlist-missing {a missing netlist fails} -body {
    stability::read_netlist [file join $folder none.spice]
} -returnCodes error -match glob -result {*cannot read*}

test stability-netlist-garbled {a netlist without the subcircuit tia fails} -body {
    stability::read_netlist [write garbled.spice "* not a cell\nR1 a b 1k\n.ends\n"]
} -returnCodes error -match glob -result {*holds no subcircuit tia}

test stability-netlist-no-gate {a cell with no gate on in fails} -body {
    stability::gates [stability::read_netlist [file join $cases loop_two_pole.spice]] in
} -returnCodes error -result {stability: no MOS gate on net in}

test stability-run-garbled {a probe file with a garbled number fails} -body {
    set run [file join $folder garbled_run]
    file mkdir $run
    write garbled_run/status.txt "0\n"
    write garbled_run/out.txt "probe finished\n"
    write garbled_run/probe.dat " frequency through through\n 1e3 1.0 0.x\n"
    stability::read_run $run {through}
} -returnCodes error -match glob -result {*'0.x' is not a number}

cleanupTests
