#!/usr/bin/env tclsh
# ============================================================================
# hand_compare.tcl  calculated against simulated comparator figures
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
source [file join $root study comparator runs.tcl]

set vth         0.38
set seeds       30
set stage_names {XMinp_a XMinn_a XMinn_b XMinp_b XMload_p XMload_n}
set tolerances  {input_cap 0.15 offset_sigma 0.30 delay 0.20 dispersion 0.20}

# threshold coefficients of the kit's mismatch library, V m
set pelgrom {sg13_lv_nmos 3.9e-9 sg13_lv_pmos 2.2e-9}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
# ratio of simulated to calculated, and whether it lies within the tolerance
proc judge {simulated calculated tolerance} {
    foreach value [list $simulated $calculated $tolerance] {
        if {![string is double -strict $value]} { error "hand_compare: '$value' is not a number" }
    }
    if {$calculated <= 0 || $simulated <= 0 || $tolerance <= 0} {
        error "hand_compare: figures and tolerance must be positive"
    }
    set ratio [expr {double($simulated) / $calculated}]
    return [list $ratio [expr {abs($ratio - 1.0) <= $tolerance}]]
}

proc sample_sigma {samples} {
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set sum 0.0
    foreach sample $samples { set sum [expr {$sum + ($sample - $mean) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# the comparator's device lines by instance name
proc comparator_devices {netlist} {
    global stage_names
    if {![file readable $netlist]} { error "hand_compare: cannot read $netlist" }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt\s+comparator\s+inp\s+inn\s+out\s+vdd\s+vss\s*$} $text]} {
        error "hand_compare: $netlist holds no comparator subcircuit"
    }
    set devices [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+comparator\M} $line]} { set inside 1; continue }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0; continue }
        if {$inside && [regexp {^X\S+} $line name]} { dict set devices [string tolower $name] $line }
    }
    foreach name $stage_names {
        if {![dict exists $devices [string tolower $name]]} {
            error "hand_compare: $netlist has no $name in the comparator"
        }
    }
    return $devices
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
proc library_lines {process seed} {
    global models
    return [list \
        ".lib [file join $models models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models models cornerRES.lib] res_typ" \
        ".option seed=$seed" \
        ".temp 27"]
}

proc comparator_lines {netlist process seed} {
    global vth
    return [list {*}[library_lines $process $seed] \
        ".include $netlist" \
        "Vdd   vdd 0 1.2" \
        "Vinn  inn 0 dc $vth" \
        "Vinp  inp 0 dc $vth ac 1 pulse(0 0 2n 0.2n 0.2n 20n 200n)" \
        "Cload out 0 20f" \
        "Xdut  inp inn out vdd 0 comparator" \
        ".control" \
        "set num_threads=1" \
        "let vth = $vth" \
        "let lo = vth - 0.3" \
        "let hi = vth + 0.3" \
        "dc vinp \$&lo \$&hi 1m" \
        "meas dc coarse when v(out)=0.6 cross=1" \
        "let lo = coarse - 0.001" \
        "let hi = coarse + 0.001" \
        "dc vinp \$&lo \$&hi 0.05m" \
        "meas dc fine when v(out)=0.6 cross=1" \
        "set trip = \"\$&fine\"" \
        "let vos = (\$trip - vth) * 1e3" \
        "echo \"figure vos_mv \$&vos\""]
}

proc device_lines {label devices quantities} {
    set lines {}
    foreach {device model} $devices {
        foreach quantity $quantities {
            lappend lines "let value = abs(@n.xdut.x$device.n$model\[$quantity\])" \
                "echo \"figure ${label}_${device}_$quantity \$&value\""
        }
    }
    return $lines
}

proc node_lines {label nodes} {
    set lines {}
    foreach node $nodes {
        set name [expr {$node eq "out" ? "out" : "xdut.$node"}]
        lappend lines "echo \"figure ${label}_$node \$&v($name)\""
    }
    return $lines
}

proc step_lines {label height} {
    return [list \
        "let low = \$trip - 0.02" \
        "let high = \$trip + $height" \
        "alter @vinp\[pulse\] = \[ \$&low \$&high 2n 0.2n 0.2n 20n 400n \]" \
        "tran 5p 35n 0 10p" \
        "meas tran in_rise when v(inp)=\$trip rise=1" \
        "meas tran out_rise when v(out)=0.6 rise=1" \
        "let delay = (out_rise - in_rise) * 1e9" \
        "echo \"figure delay_$label \$&delay\""]
}

# Operating points at and 20 mV below the trip point, the delays, and the
# admittance at inp
proc input_deck {netlist} {
    set chain {
        mtail sg13_lv_pmos  minp_a sg13_lv_pmos  mload_p sg13_lv_nmos  mmir_p sg13_lv_nmos
        mmir_n sg13_lv_nmos  mpd sg13_lv_pmos  mpm sg13_lv_pmos  mi1n sg13_lv_nmos  mi1p sg13_lv_pmos
        mi2n sg13_lv_nmos  mi2p sg13_lv_pmos  mi3n sg13_lv_nmos  mi3p sg13_lv_pmos
    }
    set pair {minp_a sg13_lv_pmos minp_b sg13_lv_pmos minn_a sg13_lv_pmos minn_b sg13_lv_pmos}
    set deck [list "* comparator operating points, delays and input capacitance at tt" {*}[comparator_lines $netlist tt 1] \
        "let bias = \$trip - 0.02" \
        "set bias = \"\$&bias\"" \
        "alter vinp dc = \$bias" \
        "op" \
        {*}[device_lines below $pair {gm cgs cgsol cgd cgdol cgb}] \
        {*}[node_lines below o2] \
        {*}[device_lines below {mload_p sg13_lv_nmos} gm] \
        "alter vinp dc = \$trip" \
        "op" \
        {*}[device_lines trip $chain {ids gm cgs cgsol cgd cgdol cgb cjd}] \
        {*}[node_lines trip {o2 x1 x2 out}] \
        {*}[step_lines 10 0.01] \
        {*}[step_lines 500 0.5] \
        "alter vinp dc = \$bias" \
        "ac lin 1 1meg 1meg" \
        "let cin = -imag(i(vinp)) / (2 * pi * 1e6)" \
        "echo \"figure cin \$&cin\"" \
        "echo \"figure finished 1\"" ".endc" ".end"]
    return [join $deck "\n"]
}

# Copies of the devices that pull x1 up, x2 down and out up, gate at full
# drive and drain at half the supply
proc drive_deck {devices} {
    set deck [list "* inverter drive currents" {*}[library_lines tt 1] \
        "Vdd  vdd  0 1.2" \
        "Vhalf half 0 0.6"]
    set lines {}
    foreach name {mi1p mi2n mi3p} {
        set words [dict get $devices x$name]
        set model [lindex $words 5]
        if {$model eq "sg13_lv_nmos"} {
            set nodes {half vdd 0 0}
        } else {
            set nodes {half 0 vdd vdd}
        }
        lappend deck [join [list [lindex $words 0] {*}$nodes {*}[lrange $words 5 end]]]
        lappend lines "let value = abs(@n.x$name.n$model\[ids\])" "echo \"figure drive_$name \$&value\""
    }
    lappend deck ".control" "set num_threads=1" "op" {*}$lines "echo \"figure finished 1\"" ".endc" ".end"
    return [join $deck "\n"]
}

proc sigma_deck {netlist seed} {
    set deck [list "* comparator offset, mismatch seed $seed" {*}[comparator_lines $netlist tt_mismatch $seed] \
        "echo \"figure finished 1\"" ".endc" ".end"]
    return [join $deck "\n"]
}

# The first stage alone, its tail an ideal current; the offset is the inp
# at which d1p and d1n balance.
proc stage_deck {devices tail seed} {
    global stage_names vth
    set deck [list "* first stage offset, mismatch seed $seed" {*}[library_lines tt_mismatch $seed] \
        "Vdd   vdd 0 1.2" \
        "Vss   vss 0 0" \
        "Itail vdd tail dc $tail" \
        "Vinn  inn 0 dc $vth" \
        "Vinp  inp 0 dc $vth"]
    foreach name $stage_names { lappend deck [dict get $devices [string tolower $name]] }
    lappend deck ".control" \
        "set num_threads=1" \
        "dc vinp [expr {$vth - 0.05}] [expr {$vth + 0.05}] 0.1m" \
        "meas dc balance when v(d1p)=v(d1n)" \
        "let vos = (balance - $vth) * 1e3" \
        "echo \"figure vos_mv \$&vos\"" \
        "echo \"figure finished 1\"" ".endc" ".end"
    return [join $deck "\n"]
}

# ----------------------------------------------------------------------------
# Runs, one folder and one ngspice thread each
# ----------------------------------------------------------------------------
proc run_decks {out decks jobs} {
    global models
    set names {}
    foreach {name text} $decks {
        runs::write [file join $out $name] $text $models
        lappend names $name
    }
    runs::start [lmap name $names { file join $out $name }] $jobs
    set results [dict create]
    foreach name $names { dict set results $name [figures [file join $out $name]] }
    return $results
}

proc figures {folder} {
    runs::figures $folder "hand_compare: ngspice run in $folder failed, see run.log"
}

proc figure {values key} {
    if {![dict exists $values $key]} { error "hand_compare: a run printed no $key" }
    return [dict get $values $key]
}

# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------
# The pair's gate capacitance plus the Miller term of its gate-drain
# capacitance; with inn held, tail follows inp by gm_p/(gm_p + gm_n).
proc input_cap {values} {
    foreach side {p n} {
        set gm($side) 0.0
        foreach half {a b} { set gm($side) [expr {$gm($side) + [figure $values below_min${side}_${half}_gm]}] }
    }
    set source_share [expr {$gm(p) / ($gm(p) + $gm(n))}]
    set gain [expr {$gm(p) * (1.0 - $source_share) / [figure $values below_mload_p_gm]}]
    set sum 0.0
    foreach half {a b} {
        set prefix below_minp_$half
        set cgs [expr {[figure $values ${prefix}_cgs] + [figure $values ${prefix}_cgsol]}]
        set cgd [expr {[figure $values ${prefix}_cgd] + [figure $values ${prefix}_cgdol]}]
        set cgb [figure $values ${prefix}_cgb]
        set sum [expr {$sum + $cgs * (1.0 - $source_share) + $cgb + $cgd * (1.0 + $gain)}]
    }
    return [list [expr {$sum * 1e15}] [expr {[figure $values cin] * 1e15}]]
}

# Gate, drain and overlap capacitance of the named terminals at the trip point
proc node_cap {values terms} {
    set sum 0.0
    foreach {device parts} $terms {
        foreach part $parts {
            set quantities [dict get {gate {cgs cgsol cgb cgd cgdol} diode {cgs cgsol cgb cjd}
                                      drain {cjd cgd cgdol}} $part]
            foreach quantity $quantities { set sum [expr {$sum + [figure $values trip_${device}_$quantity]}] }
        }
    }
    return $sum
}

# Step response from inp crossing the trip point to out crossing half the
# supply. The pair's current is limited to half the tail on each side; d1p
# and nm are single poles, o2 integrates the gain stage's current from its
# rest level, and each inverter's current grows in proportion to its input's
# distance past half the supply, up to its device's current at full drive.
proc step_delay {values drives height} {
    set gm_side [expr {2.0 * [figure $values trip_minp_a_gm]}]
    set mirror  [expr {[figure $values trip_mmir_p_gm] / [figure $values trip_mload_p_gm]}]
    set gain2   [expr {$mirror * $gm_side}]
    set limit   [expr {[figure $values trip_mtail_ids] / $gm_side}]
    set c_d1p [node_cap $values {mload_p diode mmir_p gate minp_a {drain drain}}]
    set c_nm  [node_cap $values {mpd diode mpm gate mmir_p drain}]
    set c_o2  [node_cap $values {mpm drain mmir_n drain mi1n gate mi1p gate}]
    set c_x1  [node_cap $values {mi1n drain mi1p drain mi2n gate mi2p gate}]
    set c_x2  [node_cap $values {mi2n drain mi2p drain mi3n gate mi3p gate}]
    set c_out [expr {[node_cap $values {mi3n drain mi3p drain}] + 20e-15}]
    set tau_d1p [expr {$c_d1p / [figure $values trip_mload_p_gm]}]
    set tau_nm  [expr {$c_nm / [figure $values trip_mpd_gm]}]

    set low   -0.02
    set edge  0.2e-9
    set start [expr {-$edge * -$low / ($height - $low)}]
    set step  1e-13
    set d1p $low
    set nm  $low
    set o2  [figure $values below_o2]
    set x1  0.0
    set x2  1.2
    set out 0.0
    for {set time $start} {$time < 10e-9} {set time [expr {$time + $step}]} {
        set input [expr {$low + ($height - $low) * min(1.0, ($time - $start) / $edge)}]
        set input [expr {max(-$limit, min($limit, $input))}]
        set d1p [expr {$d1p + ($input - $d1p) * $step / $tau_d1p}]
        set nm  [expr {$nm + ($d1p - $nm) * $step / $tau_nm}]
        set current [expr {$gain2 / 2.0 * ($d1p + $nm)}]
        set o2  [expr {min([figure $values below_o2], max(0.0, $o2 - $current * $step / $c_o2))}]
        set pull [expr {[dict get $drives mi1p] * max(0.0, min(1.0, (0.6 - $o2) / 0.6))}]
        set x1  [expr {min(1.2, $x1 + $pull * $step / $c_x1)}]
        set pull [expr {[dict get $drives mi2n] * max(0.0, min(1.0, ($x1 - 0.6) / 0.6))}]
        set x2  [expr {max(0.0, $x2 - $pull * $step / $c_x2)}]
        set pull [expr {[dict get $drives mi3p] * max(0.0, min(1.0, (0.6 - $x2) / 0.6))}]
        set out [expr {min(1.2, $out + $pull * $step / $c_out)}]
        if {$out >= 0.6} { return [expr {$time * 1e9}] }
    }
    error "hand_compare: the calculated output never crosses half the supply"
}

proc gate_area {line} {
    if {![regexp {\mw=([0-9.]+)u\M} $line - width] || ![regexp {\ml=([0-9.]+)u\M} $line - length]} {
        error "hand_compare: no size in '$line'"
    }
    return [expr {$width * $length * 1e-12}]
}

# The first stage's share of the threshold terms of the offset sigma: the
# pair and the loads against the pair, the loads and both mirrors, each
# device pair referred to the input through the operating point's gm.
proc stage_share {values devices} {
    global pelgrom
    set nmos [dict get $pelgrom sg13_lv_nmos]
    set pmos [dict get $pelgrom sg13_lv_pmos]
    set gm_side [expr {2.0 * [figure $values trip_minp_a_gm]}]
    set gm_load [figure $values trip_mload_p_gm]
    set gain2   [expr {[figure $values trip_mmir_p_gm] / $gm_load * $gm_side}]
    set input   [expr {[gate_area [dict get $devices xminp_a]] + [gate_area [dict get $devices xminp_b]]}]
    set pair    [expr {sqrt(2.0) * $pmos / sqrt($input)}]
    set load    [expr {sqrt(2.0) * $nmos / sqrt([gate_area [dict get $devices xmload_p]]) * $gm_load / $gm_side}]
    set mirror  [expr {sqrt(2.0) * $nmos / sqrt([gate_area [dict get $devices xmmir_p]]) * $gm_load / $gm_side}]
    set upper   [expr {sqrt(2.0) * $pmos / sqrt([gate_area [dict get $devices xmpd]]) * [figure $values trip_mpd_gm] / $gain2}]
    return [expr {hypot($pair, $load) / sqrt($pair ** 2 + $load ** 2 + $mirror ** 2 + $upper ** 2)}]
}

proc report {name unit calculated simulated} {
    global tolerances
    set tolerance [dict get $tolerances $name]
    lassign [judge $simulated $calculated $tolerance] ratio pass
    puts [format "%-13s calculated %8.3f %-2s simulated %8.3f %-2s ratio %6.3f tolerance %4.2f %s" \
        $name $calculated $unit $simulated $unit $ratio $tolerance [expr {$pass ? "pass" : "FAIL"}]]
    return $pass
}

proc main {argv} {
    global root seeds
    set options [dict create \
        netlist [file join $root build netlist comparator.spice] \
        out     [file join $root build study hand_compare] \
        jobs    2]
    if {[llength $argv] % 2} { error "usage: hand_compare.tcl ?--netlist PATH? ?--out FOLDER? ?--jobs N?" }
    foreach {flag value} $argv {
        set name [string range $flag 2 end]
        if {[string range $flag 0 1] ne "--" || ![dict exists $options $name]} {
            error "usage: hand_compare.tcl ?--netlist PATH? ?--out FOLDER? ?--jobs N?"
        }
        dict set options $name $value
    }
    dict with options {}
    set netlist [file normalize $netlist]
    set out [file normalize $out]
    if {![string is integer -strict $jobs] || $jobs < 1} { error "hand_compare: jobs must be a positive integer" }
    set devices [comparator_devices $netlist]
    file mkdir $out

    set first [run_decks $out [list input [input_deck $netlist] drive [drive_deck $devices]] $jobs]
    set operating [dict get $first input]
    set drives [dict create]
    foreach name {mi1p mi2n mi3p} { dict set drives $name [figure [dict get $first drive] drive_$name] }
    set tail [figure $operating trip_mtail_ids]

    set decks {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend decks stage_$seed [stage_deck $devices $tail $seed] whole_$seed [sigma_deck $netlist $seed]
    }
    set results [run_decks $out $decks $jobs]
    foreach part {stage whole} {
        set samples($part) {}
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            lappend samples($part) [figure [dict get $results ${part}_$seed] vos_mv]
        }
    }

    set passed 1
    lassign [input_cap $operating] calculated simulated
    set passed [expr {[report input_cap fF $calculated $simulated] && $passed}]

    set stage [sample_sigma $samples(stage)]
    set share [stage_share $operating $devices]
    puts [format "first stage alone: sigma %.3f mV over %d seeds, tail %.2f uA, share of the threshold terms %.3f" \
        $stage $seeds [expr {$tail * 1e6}] $share]
    set passed [expr {[report offset_sigma mV [expr {$stage / $share}] [sample_sigma $samples(whole)]] && $passed}]

    set small [step_delay $operating $drives 0.01]
    set large [step_delay $operating $drives 0.5]
    set simulated_small [figure $operating delay_10]
    set simulated_large [figure $operating delay_500]
    set passed [expr {[report delay ns $small $simulated_small] && $passed}]
    set passed [expr {[report dispersion ns [expr {$small - $large}] [expr {$simulated_small - $simulated_large}]] && $passed}]
    return $passed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} passed]} {
        puts stderr [lindex [split $passed "\n"] 0]
        exit 1
    }
    exit [expr {!$passed}]
}
