#!/usr/bin/env tclsh
# ============================================================================
# hand_check.tcl  schematic figures of the hand-sized comparator
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
source [file join $root study comparator runs.tcl]

proc usage {} {
    puts stderr "usage: hand_check.tcl ?--netlist PATH? ?--out FOLDER? ?--jobs N?\
        ?--corners LIST? ?--vth LIST? ?--seeds N? ?--only rows|sigma|headroom|oppoint?"
    exit 2
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------
set options [dict create \
    netlist [file join $root build netlist comparator.spice] \
    out     [file join $root build study comparator] \
    jobs    2 \
    corners {tt ss_rwcs ss_rbcs ff_rwcs ff_rbcs sf fs} \
    vth     {0.38 0.55} \
    seeds   30 \
    only    {rows sigma headroom oppoint}]
if {[llength $argv] % 2} { usage }
foreach {flag value} $argv {
    set name [string range $flag 2 end]
    if {[string range $flag 0 1] ne "--" || ![dict exists $options $name]} { usage }
    dict set options $name $value
}
dict with options {}
set netlist [file normalize $netlist]
set out [file normalize $out]
if {![file readable $netlist]} {
    puts stderr "hand_check: cannot read $netlist"
    exit 1
}
if {![string is integer -strict $jobs] || $jobs < 1 || ![string is integer -strict $seeds] || $seeds < 2} {
    usage
}

set corner_table {
    tt      {tt typ}   ss_rwcs {ss wcs}   ss_rbcs {ss bcs}
    ff_rwcs {ff wcs}   ff_rbcs {ff bcs}   sf      {sf typ}   fs {fs typ}
}
foreach corner $corners {
    if {![dict exists $corner_table $corner]} {
        puts stderr "hand_check: unknown corner $corner"
        exit 1
    }
}
foreach level $vth {
    if {![string is double -strict $level]} {
        puts stderr "hand_check: threshold '$level' is not a number"
        exit 1
    }
}
if {[llength $only] == 0} { usage }
foreach part $only {
    if {$part ni {rows sigma headroom oppoint}} { usage }
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
proc preamble {title process res temp seed} {
    global models netlist
    set mos [file join $models models cornerMOSlv.lib]
    set resistors [file join $models models cornerRES.lib]
    return [list "* $title" \
        ".lib $mos mos_$process" \
        ".lib $resistors res_$res" \
        ".option seed=$seed" \
        ".temp $temp" \
        ".include $netlist" \
        "Vdd   vdd 0 1.2" \
        "Vinn  inn 0 dc VTH" \
        "Vinp  inp 0 dc VTH ac 1 pulse(0 0 2n 0.2n 0.2n 20n 200n)" \
        "Cload out 0 20f" \
        "Xdut  inp inn out vdd 0 comparator" \
        ".control" \
        "set num_threads=1" \
        "let vth = VTH"]
}

# Trip point, coarse then fine; the figure is kept as a string variable
# because a vector is lost with its plot at the next analysis.
set trip_lines {
    "let lo = vth - 0.3"
    "let hi = vth + 0.3"
    "dc vinp $&lo $&hi 1m"
    "meas dc coarse when v(out)=0.6 cross=1"
    "let lo = coarse - 0.001"
    "let hi = coarse + 0.001"
    "dc vinp $&lo $&hi 0.05m"
    "meas dc fine when v(out)=0.6 cross=1"
    "set trip = \"$&fine\""
    "let vos = ($trip - vth) * 1e3"
    "echo \"figure vos_mv $&vos\""
}

proc step_lines {label high width stop} {
    return [list \
        "let low = \$trip - 0.02" \
        "let high = \$trip + $high" \
        "alter @vinp\[pulse\] = \[ \$&low \$&high 2n 0.2n 0.2n $width 400n \]" \
        "tran 5p $stop 0 10p" \
        "meas tran in_rise when v(inp)=\$trip rise=1" \
        "meas tran out_rise when v(out)=0.6 rise=1" \
        "meas tran in_fall when v(inp)=\$trip fall=1" \
        "meas tran out_fall when v(out)=0.6 fall=1" \
        "let tpd = (out_rise - in_rise) * 1e9" \
        "let tpf = (out_fall - in_fall) * 1e9" \
        "echo \"figure tpd_$label \$&tpd\"" \
        "echo \"figure tpf_$label \$&tpf\""]
}

proc op_lines {label value} {
    return [list \
        "let point = $value" \
        "alter vinp dc = \$&point" \
        "op" \
        "let idd = -i(vdd) * 1e3" \
        "let vout = v(out) * 1e3" \
        "echo \"figure idd_$label \$&idd\"" \
        "echo \"figure out_$label \$&vout\""]
}

proc rows_deck {corner vth} {
    global corner_table trip_lines
    lassign [dict get $corner_table $corner] process res
    set deck [preamble "comparator rows at $corner, vth $vth" $process $res 27 1]
    foreach {label value} {low03 0.3 below "vth - 0.02" above "vth + 0.02" high115 1.15} {
        lappend deck {*}[op_lines $label $value]
    }
    lappend deck {*}$trip_lines
    lappend deck {*}[step_lines 10 0.01 20n 35n]
    lappend deck {*}[step_lines 500 0.5 20n 35n]
    lappend deck {*}[step_lines rec 0.5 100n 115n]
    lappend deck \
        "let bias = \$trip - 0.02" \
        "alter vinp dc = \$&bias" \
        "ac lin 1 1meg 1meg" \
        "let cin = -imag(i(vinp)) / (2 * pi * 1e6) * 1e15" \
        "echo \"figure cin_ff \$&cin\"" \
        "echo \"figure finished 1\"" ".endc" ".end"
    return [string map [list VTH $vth] [join $deck "\n"]]
}

proc sigma_deck {vth seed} {
    global trip_lines
    set deck [preamble "comparator offset at tt, vth $vth, mismatch seed $seed" tt_mismatch typ 27 $seed]
    lappend deck {*}$trip_lines "echo \"figure finished 1\"" ".endc" ".end"
    return [string map [list VTH $vth] [join $deck "\n"]]
}

# Tail of the pair at the trip point, the highest threshold, ss and -40 C
proc headroom_deck {corner vth} {
    global corner_table trip_lines
    lassign [dict get $corner_table $corner] process res
    set deck [preamble "comparator tail headroom at $corner, -40 C, vth $vth" $process $res -40 1]
    set tail @n.xdut.xmtail.nsg13_lv_pmos
    lappend deck {*}$trip_lines \
        "alter vinp dc = \$trip" \
        "op" \
        "let vsd = (1.2 - v(xdut.tail)) * 1e3" \
        "let vdsat = $tail\[vdss\] * 1e3" \
        "let spare = vsd - vdsat" \
        "let itail = $tail\[ids\] * 1e6" \
        "echo \"figure vsd_mv \$&vsd\"" \
        "echo \"figure vdsat_mv \$&vdsat\"" \
        "echo \"figure spare_mv \$&spare\"" \
        "echo \"figure itail_ua \$&itail\"" \
        "echo \"figure finished 1\"" ".endc" ".end"
    return [string map [list VTH $vth] [join $deck "\n"]]
}

# Operating point of every device at the trip point, for the hand calculation
set oppoint_devices {
    mbias p  mtail p  minp_a p  mload_p n  mmir_p n  mmir_n n  mpd p  mpm p  mi1n n  mi1p p
}
set oppoint_quantities {ids gm gds vdss cgs cgsol cgd cgdol cgb cjd}

proc oppoint_deck {corner vth} {
    global corner_table trip_lines oppoint_devices oppoint_quantities
    lassign [dict get $corner_table $corner] process res
    set deck [preamble "comparator operating point at $corner, vth $vth" $process $res 27 1]
    lappend deck {*}$trip_lines "alter vinp dc = \$trip" "op"
    foreach {device kind} $oppoint_devices {
        set model [expr {$kind eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set path @n.xdut.x$device.n$model
        foreach quantity $oppoint_quantities {
            lappend deck "let value = abs($path\[$quantity\])" "echo \"device $device $quantity \$&value\""
        }
    }
    foreach node {pbias tail d1p d1n nm o2 x1} {
        lappend deck "echo \"node $node \$&v(xdut.$node)\""
    }
    lappend deck "let below = \$trip - 0.02" "alter vinp dc = \$&below" "op"
    foreach node {d1p d1n nm o2} {
        lappend deck "echo \"below $node \$&v(xdut.$node)\""
    }
    lappend deck "echo \"figure finished 1\"" ".endc" ".end"
    return [string map [list VTH $vth] [join $deck "\n"]]
}

# ----------------------------------------------------------------------------
# Runs, one folder and one ngspice thread each
# ----------------------------------------------------------------------------
set runs {}
proc add_run {name text} {
    global out runs models
    runs::write [file join $out $name] $text $models
    lappend runs $name
}

file mkdir $out
if {"rows" in $only} {
    foreach corner $corners {
        foreach level $vth { add_run rows_${corner}_$level [rows_deck $corner $level] }
    }
}
if {"sigma" in $only} {
    foreach level $vth {
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            add_run sigma_${level}_$seed [sigma_deck $level $seed]
        }
    }
}
if {"oppoint" in $only} {
    foreach corner {tt ss_rwcs} { add_run oppoint_$corner [oppoint_deck $corner 0.38] }
}
if {"headroom" in $only} {
    foreach corner {ss_rwcs ss_rbcs} {
        foreach level {0.38 0.55} { add_run headroom_${corner}_$level [headroom_deck $corner $level] }
    }
}

runs::start [lmap name $runs { file join $out $name }] $jobs

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
proc figures {name} {
    global out
    runs::figures [file join $out $name] "hand_check: $name did not finish, see [file join $out $name run.log]"
}

proc result {name keys} {
    set values [figures $name]
    foreach key $keys {
        if {![dict exists $values $key]} { error "hand_check: $name printed no $key" }
    }
    return $values
}

set failed 0
if {"rows" in $only} {
    puts [format "%-8s %-5s %7s %7s %7s %7s %7s %7s %7s %7s %7s %7s" \
        corner vth tpd tpf disp rec vos cin idd vol voh tpd500]
    foreach corner $corners {
        foreach level $vth {
            set name rows_${corner}_$level
            set keys {tpd_10 tpf_10 tpd_500 tpf_rec vos_mv cin_ff idd_below out_below out_low03 out_above out_high115}
            if {[catch {result $name $keys} values]} {
                puts stderr $values
                incr failed
                continue
            }
            dict with values {
                set vol [expr {max($out_below, $out_low03)}]
                set voh [expr {min($out_above, $out_high115)}]
                puts [format "%-8s %-5s %7.3f %7.3f %7.3f %7.3f %7.2f %7.1f %7.4f %7.1f %7.1f %7.3f" \
                    $corner $level $tpd_10 $tpf_10 [expr {$tpd_10 - $tpd_500}] $tpf_rec \
                    $vos_mv $cin_ff $idd_below $vol $voh $tpd_500]
            }
        }
    }
}

if {"sigma" in $only} {
    foreach level $vth {
        set samples {}
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            set name sigma_${level}_$seed
            if {[catch {result $name vos_mv} values]} {
                puts stderr $values
                incr failed
                continue
            }
            lappend samples [dict get $values vos_mv]
        }
        if {[llength $samples] < 2} { continue }
        set mean [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
        set sum 0.0
        foreach sample $samples { set sum [expr {$sum + ($sample - $mean) ** 2}] }
        set sigma [expr {sqrt($sum / ([llength $samples] - 1))}]
        puts [format "offset at tt, vth %s: %d seeds, mean %.3f mV, sigma %.3f mV, from %.2f to %.2f mV" \
            $level [llength $samples] $mean $sigma \
            [tcl::mathfunc::min {*}$samples] [tcl::mathfunc::max {*}$samples]]
    }
}

if {"oppoint" in $only} {
    foreach corner {tt ss_rwcs} {
        set name oppoint_$corner
        if {[catch {result $name {}} values]} {
            puts stderr $values
            incr failed
            continue
        }
        set handle [open [file join $out $name run.log]]
        set text [read $handle]
        close $handle
        puts "operating point at $corner, vth 0.38, inp at the trip point"
        puts [format "  %-8s %8s %8s %6s %7s %6s %7s %7s %6s %6s" device "id uA" "gm uS" "gm/id" "gds uS" \
            "vdsat" "cgs fF" "cgd fF" "cgb fF" "cjd fF"]
        foreach {device kind} $oppoint_devices {
            set row [dict create]
            foreach {- quantity value} [regexp -all -inline -line "^device $device (\\S+) (\\S+)\$" $text] {
                dict set row $quantity $value
            }
            if {[dict size $row] < [llength $oppoint_quantities]} {
                puts stderr "hand_check: $name printed no operating point of $device"
                incr failed
                continue
            }
            dict with row {
                puts [format "  %-8s %8.2f %8.1f %6.2f %7.2f %6.1f %7.2f %7.2f %6.2f %6.2f" $device \
                    [expr {$ids * 1e6}] [expr {$gm * 1e6}] [expr {$gm / $ids}] [expr {$gds * 1e6}] \
                    [expr {$vdss * 1e3}] [expr {($cgs + $cgsol) * 1e15}] [expr {($cgd + $cgdol) * 1e15}] \
                    [expr {$cgb * 1e15}] [expr {$cjd * 1e15}]]
            }
        }
        foreach {- node value} [regexp -all -inline -line {^node (\S+) (\S+)$} $text] {
            puts [format "  node %-6s %.4f V at the trip point" $node $value]
        }
        foreach {- node value} [regexp -all -inline -line {^below (\S+) (\S+)$} $text] {
            puts [format "  node %-6s %.4f V at 20 mV below it" $node $value]
        }
    }
}

# The tail current at 0.38 V, where the tail has headroom, is the reference
# for the loss at 0.55 V.
if {"headroom" in $only} {
    foreach corner {ss_rwcs ss_rbcs} {
        set tail {}
        foreach level {0.38 0.55} {
            set name headroom_${corner}_$level
            if {[catch {result $name {vsd_mv vdsat_mv spare_mv itail_ua}} values]} {
                puts stderr $values
                incr failed
                continue
            }
            dict set tail $level $values
        }
        if {[dict size $tail] < 2} { continue }
        set reference [dict get $tail 0.38 itail_ua]
        dict with tail 0.55 {
            puts [format "tail at %s, -40 C, vth 0.55, inp at the trip point: vsd %.1f mV, vdsat %.1f mV, %.1f mV to spare, %.1f uA, %.1f %% below vth 0.38" \
                $corner $vsd_mv $vdsat_mv $spare_mv $itail_ua [expr {100.0 * (1.0 - $itail_ua / $reference)}]]
        }
    }
}

puts "[llength $runs] ngspice runs in $out"
exit [expr {$failed > 0}]
