# ============================================================================
# search.tcl  least-area sizing that meets every predicted row
# ============================================================================

namespace eval search {
    # Candidate axes
    variable stack_lengths   {0.13 0.18 0.25}
    variable cascode_lengths {0.13}
    variable stack_fingers   {9 12 15 18}
    variable ratios          {1 1.5 2}
    variable comp_lengths    {0.13 0.18 0.25 0.35 0.5}
    variable comp_fingers    {5 10 20 30 40}
    variable stack_finger    5
    variable comp_finger     10
    variable rf_width        1.0
    variable length_step     0.01

    # Count caps: small-signal evaluations (one corner each) and DC
    # transfers (one corner each, on either grid)
    variable small_cap 3000
    variable dc_cap    1200

    # Corners of the DC rows during the search
    variable dc_corners {ss_rbcs}

    # Rows the search holds, with their figure key in the model's figures
    variable rows {
        gain        gain      min
        bandwidth   bandwidth min
        noise       noise     max
        overload    slope     min
        headroom    headroom  min
        supply      supply    max
        peaking_low peaking   max
        pulse_proxy proxy     max
    }

    # Pulse proxy: Mcomp's Cgs at 5 mA plus the capacitance at out, over
    # the supply current at rest (fF/mA). On the schematic at ss_rbcs and
    # 5 mA, eight sizings gave a lift of 0.89 % at 709 fF/mA and 1.03 to
    # 1.04 % at 705 and 893 fF/mA; 600 leaves room for the layout.
    variable proxy_limit 600

    variable counts
    array set counts {small 0 dc 0}
}

# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------
proc search::count {kind} {
    variable counts
    variable small_cap
    variable dc_cap
    set cap [expr {$kind eq "small" ? $small_cap : $dc_cap}]
    if {$counts($kind) >= $cap} {
        error "search: the cap of $cap $kind evaluations is reached"
    }
    incr counts($kind)
}

proc search::reset {} {
    variable counts
    array set counts {small 0 dc 0}
}

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
proc search::area {sizing} {
    set total 0.0
    foreach key [dict keys $sizing *_w] {
        set name [string range $key 0 end-2]
        set total [expr {$total + [dict get $sizing $key] * [dict get $sizing ${name}_l]}]
    }
    return $total
}

proc search::set_mos {sizing name fingers finger length} {
    dict set sizing ${name}_nf $fingers
    dict set sizing ${name}_w [format %g [expr {$fingers * $finger}]]
    dict set sizing ${name}_l $length
    return $sizing
}

# Stacks in order of their gate area: Mn1 and Mp1 share a length, as do
# Mn2 and Mp2, and each cascode repeats the width of its input device
proc search::stacks {base} {
    variable stack_lengths
    variable cascode_lengths
    variable stack_fingers
    variable ratios
    variable stack_finger
    set stacks {}
    foreach l1 $stack_lengths {
        foreach l2 $cascode_lengths {
            foreach n $stack_fingers {
                foreach ratio $ratios {
                    set p [expr {max(1, int(round($ratio * $n)))}]
                    set sizing $base
                    set sizing [set_mos $sizing mn1 $n $stack_finger $l1]
                    set sizing [set_mos $sizing mp1 $p $stack_finger $l1]
                    set sizing [set_mos $sizing mn2 $n $stack_finger $l2]
                    set sizing [set_mos $sizing mp2 $p $stack_finger $l2]
                    lappend stacks [list [area $sizing] $sizing]
                }
            }
        }
    }
    return [lmap entry [lsort -real -index 0 $stacks] { lindex $entry 1 }]
}

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
# Margin of a row at a corner, in the row's unit, at the predicted value:
# three sigma, plus the model's error where it flatters the row, plus the
# schematic-to-extracted shift where it hurts the row. A flattering shift
# earns no credit, since it was measured on another sizing.
proc search::margin {calibration sigmas row sense corner value} {
    set total 0.0
    if {[dict exists $sigmas $row]} {
        set total [expr {3.0 * [dict get $sigmas $row]}]
    }
    if {[dict exists $calibration $row $corner]} {
        set entry [dict get $calibration $row $corner]
        foreach {name against} {model_error 1 extracted_shift -1} {
            set relative [dict get $entry ${name}_pct]
            set amount [expr {$relative ne "" ? $relative * abs($value) / 100.0 : [dict get $entry $name]}]
            # against: a model error above zero flatters a min row, a shift
            # below zero hurts it
            set hurt [expr {$sense eq "min" ? $against * $amount : -$against * $amount}]
            if {$hurt > 0.0} { set total [expr {$total + $hurt}] }
        }
    }
    return $total
}

# Shortfall of each row at each corner after its margin; an empty list
# when every row holds
proc search::misses {figures limits calibration sigmas} {
    variable rows
    set found {}
    foreach {row key sense} $rows {
        if {$row eq "pulse_proxy"} {
            variable proxy_limit
            set limit $proxy_limit
        } else {
            set limit [dict get [corners::spec $limits $row] $sense]
        }
        dict for {corner values} $figures {
            if {![dict exists $values $key]} { continue }
            set value [dict get $values $key]
            set margin [margin $calibration $sigmas $row $sense $corner $value]
            set short [expr {$sense eq "min" ? $limit + $margin - $value : $value + $margin - $limit}]
            if {$short > 0.0} { lappend found [list $row $corner $short] }
        }
    }
    return $found
}

# Calibration file as row, corner and its entries
proc search::read_calibration {path} {
    if {![file readable $path]} { error "search: cannot read $path" }
    set handle [open $path r]
    set lines [split [read -nonewline $handle] "\n"]
    close $handle
    if {![string match "# Written by sizer/calibrate.tcl*" [lindex $lines 0]]} {
        error "search: $path is not a file of sizer/calibrate.tcl"
    }
    set columns [split [lindex $lines 1] ,]
    set calibration [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "search: $path:$number: [llength $fields] fields where [llength $columns]"
        }
        set entry [dict create]
        foreach column $columns value $fields {
            if {$column ni {row corner unit} && $value ne "" && ![string is double -strict $value]} {
                error "search: $path:$number: cannot read '$value'"
            }
            dict set entry $column $value
        }
        dict set calibration [dict get $entry row] [dict get $entry corner] $entry
    }
    return $calibration
}

# ----------------------------------------------------------------------------
# Evaluations
# ----------------------------------------------------------------------------
# Quiescent point, small-signal figures and supply at one corner
proc search::small {context sizing {noise 1}} {
    count small
    set devices [model::devices $context $sizing]
    set bias [model::bias $context $devices]
    set rest [model::signal $context $devices $bias 0.0]
    set quiescent [model::voltages $bias $rest]
    set x [model::signal $context $devices $bias 1e-6 $rest]
    set parameters [model::small_signal $devices [model::voltages $bias $x]]
    set matrices [model::matrices $parameters $context $model::ac_nodes]
    set ac [model::ac_figures $matrices $model::ac_nodes]
    set figures [dict create \
        gain     [expr {20.0 * log10([dict get $ac zt])}] \
        bandwidth [expr {[dict get $ac bandwidth] / 1e6}] \
        peaking  [dict get $ac peak] \
        supply   [expr {[model::supply $devices $quiescent] * 1e3}]]
    if {$noise} {
        set rms [dict get [model::noise $matrices $model::ac_nodes $parameters [dict get $ac bandwidth]] rms]
        dict set figures noise [expr {$rms * 1e9}]
    }
    return [list $figures [dict create devices $devices bias $bias rest $rest parameters $parameters]]
}

# Supply current at rest at one corner
proc search::supply {context sizing} {
    count small
    set devices [model::devices $context $sizing]
    set bias [model::bias $context $devices]
    set rest [model::signal $context $devices $bias 0.0]
    return [expr {[model::supply $devices [model::voltages $bias $rest]] * 1e3}]
}

# Least slope and headroom over a grid at one corner
proc search::dc {context sizing grid} {
    count dc
    set devices [model::devices $context $sizing]
    set bias [model::bias $context $devices]
    set rest [model::signal $context $devices $bias 0.0]
    set states [model::transfer $context $devices $bias $rest $grid]
    set dc [model::transfer_figures $grid [lmap state $states {lindex $state 1}] [dict get $context vdd]]
    return [dict create slope [dict get $dc slope_min] headroom [expr {[dict get $dc headroom] * 1e3}] \
        proxy [proxy $context $devices $bias $rest [lindex $states end-1]]]
}

# Pulse proxy in fF/mA from the rest point and the state at 5 mA
proc search::proxy {context devices bias rest end} {
    set quiescent [model::voltages $bias $rest]
    set parameters [model::small_signal $devices $quiescent]
    set comp [model::small_signal [model::pick $devices Mcomp] [model::voltages $bias $end]]
    set capacitance [expr {[dict get $comp Mcomp cgs] + [model::cout $parameters $context]}]
    return [expr {$capacitance * 1e15 / ([model::supply $devices $quiescent] * 1e3)}]
}

# The dc bench's grid thinned for the search: every second decade point
# from 10 uA, every eighth linear step, and the three points at 5 mA
proc search::reduced_grid {grid} {
    set reduced {}
    set count [llength $grid]
    for {set k 0} {$k < $count} {incr k} {
        set iph [lindex $grid $k]
        if {$iph < 1e-5} { continue }
        if {$iph <= 1e-3 && $k % 2 == 0} { lappend reduced $iph }
        if {$iph > 1e-3 && $k % 8 == 0} { lappend reduced $iph }
    }
    lappend reduced {*}[lrange $grid end-2 end]
    return [lsort -real -unique $reduced]
}

# ----------------------------------------------------------------------------
# Feedback resistor
# ----------------------------------------------------------------------------
# RF from the gain row at each corner, taking the loaded gain
# Zt = ro (Gm RF - 1) / (1 + Gm ro) of the quiescent Gm and ro, and the
# rppd length that gives it at that corner's resistor corner; the longest
# length holds the row at its worst corner
proc search::rf_length {contexts sizing target} {
    variable rf_width
    variable length_step
    set zt [expr {pow(10.0, $target / 20.0)}]
    set longest 0.0
    dict for {corner context} $contexts {
        set devices [model::devices $context $sizing]
        set bias [model::bias $context $devices]
        set rest [model::signal $context $devices $bias 0.0]
        set parameters [model::small_signal $devices [model::voltages $bias $rest]]
        set n1 [dict get $parameters Mn1]
        set p1 [dict get $parameters Mp1]
        set gm [expr {[dict get $n1 gm] + [dict get $p1 gm]}]
        set ro [expr {1.0 / (1.0 / [model::cascode $n1 [dict get $parameters Mn2]]
                             + 1.0 / [model::cascode $p1 [dict get $parameters Mp2]])}]
        if {$zt >= $ro} { return Inf }
        set rf [expr {($zt * (1.0 + $gm * $ro) / $ro + 1.0) / $gm}]
        set rppd [dict get $context rppd]
        set res [dict get $context res]
        set rsh [tables::rppd $rppd $res $rf_width rsh]
        set rend [tables::rppd $rppd $res $rf_width rend]
        set length [expr {($rf - 2.0 * $rend) * $rf_width / $rsh}]
        set longest [expr {max($longest, $length)}]
    }
    return [expr {ceil($longest / $length_step - 1e-9) * $length_step}]
}

# ----------------------------------------------------------------------------
# Compression device
# ----------------------------------------------------------------------------
# DC rows at the search's corners with their margins; the figures too
proc search::dc_rows {contexts sizing grid limits calibration sigmas} {
    variable dc_corners
    set figures [dict create]
    foreach corner $dc_corners {
        # a transfer that does not solve rejects the candidate
        if {[catch {dc [dict get $contexts $corner] $sizing $grid} result]} {
            if {[string match "search: the cap*" $result]} { error $result }
            return [list [list [list solve $corner Inf]] $figures]
        }
        dict set figures $corner $result
    }
    return [list [misses $figures $limits $calibration $sigmas] $figures]
}

# Least Mcomp finger count at one length that passes the DC rows: a coarse
# scan upward for the first passing count, then a bisection between it and
# the failing count below. The slope is not monotonic in the width, so the
# scan never skips a coarse step. Returns the passing counts of the scan
# in order, the first refined by the bisection, or an empty list when the
# length has no window.
proc search::comp_window {contexts sizing length grid limits calibration sigmas {limit Inf}} {
    variable comp_fingers
    variable comp_finger
    set below 0
    set passing {}
    foreach fingers $comp_fingers {
        if {$fingers * $comp_finger * $length > $limit} { break }
        set trial [set_mos $sizing mcomp $fingers $comp_finger $length]
        if {[llength [lindex [dc_rows $contexts $trial $grid $limits $calibration $sigmas] 0]] == 0} {
            lappend passing $fingers
        } elseif {[llength $passing] == 0} {
            set below $fingers
        }
    }
    if {[llength $passing] == 0} { return {} }
    set high [lindex $passing 0]
    set low $below
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set trial [set_mos $sizing mcomp $middle $comp_finger $length]
        if {[llength [lindex [dc_rows $contexts $trial $grid $limits $calibration $sigmas] 0]] == 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [lsort -integer -unique [list $high {*}$passing]]
}

# Small-signal rows of a candidate at every corner
proc search::small_rows {contexts sizing limits calibration sigmas} {
    set figures [dict create]
    dict for {corner context} $contexts {
        dict set figures $corner [lindex [small $context $sizing] 0]
    }
    return [list [misses $figures $limits $calibration $sigmas] $figures]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
# Every stack in order of area; for each, RF from the gain row, then at
# each Mcomp length the least width that passes the DC rows, then wider
# passing widths until the small-signal rows hold too. A candidate whose
# stack and Mcomp already exceed the best area found is not evaluated.
# Returns the passing candidates (area, sizing) in order of area, and the
# closest failing one with its misses.
proc search::run {contexts base grid limits calibration sigmas {log stdout}} {
    variable comp_lengths
    variable comp_finger
    variable dc_corners
    set dc_grid [reduced_grid $grid]
    set gain_spec [corners::spec $limits gain]
    set passed {}
    set best Inf
    set closest {}
    set closest_short Inf
    foreach stack [stacks $base] {
        if {[area $stack] >= $best} { break }

        # supply at rest does not depend on RF or Mcomp beyond their leakage
        set quiescent [dict create]
        dict for {corner context} $contexts {
            dict set quiescent $corner [dict create supply [supply $context $stack]]
        }
        if {[llength [misses $quiescent $limits $calibration $sigmas]] > 0} { continue }

        # the pulse proxy without Mcomp's Cgs at 5 mA bounds it from below
        set bound [dict create]
        foreach corner $dc_corners {
            set context [dict get $contexts $corner]
            set devices [model::devices $context $stack]
            set bias [model::bias $context $devices]
            set rest [model::voltages $bias [model::signal $context $devices $bias 0.0]]
            set parameters [model::small_signal $devices $rest]
            dict set bound $corner proxy [expr {[model::cout $parameters $context] * 1e15
                                                / ([model::supply $devices $rest] * 1e3)}]
        }
        if {[llength [misses $bound $limits $calibration $sigmas]] > 0} { continue }

        set target [dict get $gain_spec min]
        set target [expr {$target + [margin $calibration $sigmas gain min [lindex [dict keys $contexts] 0] $target] + 0.05}]
        set scale 1.0
        for {set round 0} {$round < 4} {incr round} {
            set length [rf_length $contexts $stack $target]
            if {$length == Inf} { break }
            set length [expr {ceil($length * $scale / 0.01 - 1e-9) * 0.01}]
            set sized [dict replace $stack rf_l [format %g $length] rf_w 1.0]
            set gain_short 0.0
            set noise_ratio 1.0
            foreach l $comp_lengths {
                set room [expr {$best - [area $sized]}]
                set window [comp_window $contexts $sized $l $dc_grid $limits $calibration $sigmas $room]
                if {[llength $window] == 0} {
                    puts $log [format "  %s, Mcomp L %g: no window" [stack_text $stack] $l]
                    continue
                }
                foreach fingers $window {
                    set candidate [set_mos $sized mcomp $fingers $comp_finger $l]
                    if {[area $candidate] >= $best} { break }
                    lassign [small_rows $contexts $candidate $limits $calibration $sigmas] found figures
                    if {[llength $found] == 0} {
                        set best [area $candidate]
                        lappend passed [list $best $candidate]
                        puts $log [format "  pass %.1f um2: stack %s, RF %g um, Mcomp %d x %g um / %g um" \
                            $best [stack_text $candidate] $length $fingers $comp_finger $l]
                        break
                    }
                    set short [expr {[tcl::mathop::+ {*}[lmap miss $found {lindex $miss 2}]]}]
                    if {$short < $closest_short} {
                        set closest_short $short
                        set closest [list [area $candidate] $candidate $found]
                    }
                    foreach miss $found {
                        lassign $miss row corner short
                        if {$row eq "gain"} { set gain_short [expr {max($gain_short, $short)}] }
                        if {$row eq "noise"} {
                            set noise [dict get $figures $corner noise]
                            set noise_ratio [expr {max($noise_ratio, ($noise + $short) / $noise)}]
                        }
                    }
                }
            }
            if {$best < Inf || ($gain_short == 0.0 && $noise_ratio == 1.0)} { break }
            # noise falls about as 1 / RF, since 4kT / RF is integrated to a
            # bandwidth that also falls as 1 / RF
            set target [expr {$target + $gain_short}]
            set scale [expr {$scale * $noise_ratio * 1.05}]
        }
    }
    return [list [lsort -real -index 0 $passed] $closest]
}

proc search::stack_text {sizing} {
    format "Mn1 %g/%g, Mp1 %g/%g, cascodes L %g" \
        [dict get $sizing mn1_w] [dict get $sizing mn1_l] [dict get $sizing mp1_w] \
        [dict get $sizing mp1_l] [dict get $sizing mn2_l]
}

# ----------------------------------------------------------------------------
# Fixed part of every candidate
# ----------------------------------------------------------------------------
# The bias branch keeps the hand sizing's devices; RF is 1 um wide
proc search::base {} {
    return [dict create \
        mn1_w 30 mn1_l 0.13 mn1_nf 6   mp1_w 30 mp1_l 0.13 mp1_nf 6 \
        mn2_w 30 mn2_l 0.13 mn2_nf 6   mp2_w 30 mp2_l 0.13 mp2_nf 6 \
        rf_w 1.0 rf_l 5.2              mcomp_w 400 mcomp_l 0.5 mcomp_nf 40 \
        rbn_w 0.5 rbn_l 16 \
        mbn1_w 2 mbn1_l 0.5 mbn1_nf 1  mbn2_w 8 mbn2_l 0.5 mbn2_nf 2 \
        mbp1_w 8 mbp1_l 0.5 mbp1_nf 2  mbp2_w 4 mbp2_l 0.5 mbp2_nf 1 \
        rbp_w 0.5 rbp_l 16]
}

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------
# Pelgrom coefficients of the kit: threshold (V um) and current factor
# (um) of each MOS type, and the sheet resistance of rppd (um)
proc search::kit_mismatch {models} {
    set coefficients [dict create]
    set path [file join $models sg13g2_moslv_mismatch.lib]
    if {![file readable $path]} { error "search: cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach kind {nmos pmos} {
        foreach {key name} {delvto vth factuo beta} {
            if {![regexp -line "^\\.param\\s+sg13g2_lv_${kind}_${key}_mm\\s*=\\s*(\\S+)" $text -> value]} {
                error "search: $path has no sg13g2_lv_${kind}_${key}_mm"
            }
            dict set coefficients $kind $name $value
        }
    }
    set path [file join $models resistors_mod_mismatch.lib]
    if {![file readable $path]} { error "search: cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set start [string first ".subckt rppd " $text]
    if {$start < 0 || ![regexp {\+smm_rsh=(\S+)} [string range $text $start end] -> percent]} {
        error "search: $path gives no smm_rsh for rppd"
    }
    dict set coefficients rppd [expr {$percent / 100.0}]
    return $coefficients
}

# Figures of one sizing at one corner that the mismatch rows read
proc search::spread_figures {context sizing grid} {
    lassign [small $context $sizing] figures state
    set rest [model::voltages [dict get $state bias] [dict get $state rest]]
    dict set figures vout [dict get $rest out]
    set dc [dc $context $sizing $grid]
    dict set figures slope [dict get $dc slope]
    dict set figures headroom [dict get $dc headroom]
    return $figures
}

# One sigma of each figure from the sensitivities of the model to each
# device's threshold and current factor and to each resistor's value, with
# the kit's area scaling of their spreads
proc search::sigmas {context sizing grid coefficients} {
    set nominal [spread_figures $context $sizing $grid]
    set squares [dict map {key value} $nominal { expr {0.0} }]
    foreach {device kind a b c d} $model::cell {
        set name [string tolower $device]
        set area [expr {[dict get $sizing ${name}_w] * [dict get $sizing ${name}_l]}]
        if {$kind eq "res"} {
            set spreads [list [list 0.0 [expr {1.0 + [dict get $coefficients rppd] / sqrt($area)}]]]
        } else {
            set spreads [list \
                [list [expr {[dict get $coefficients $kind vth] / sqrt($area)}] 1.0] \
                [list 0.0 [expr {1.0 + [dict get $coefficients $kind beta] / sqrt($area)}]]]
        }
        foreach spread $spreads {
            set solve::mismatch($device) $spread
            set code [catch {spread_figures $context $sizing $grid} moved]
            unset solve::mismatch($device)
            if {$code} { error $moved }
            dict for {key value} $nominal {
                dict set squares $key [expr {[dict get $squares $key] + pow([dict get $moved $key] - $value, 2)}]
            }
        }
    }
    return [dict map {key value} $squares { expr {sqrt($value)} }]
}

# ----------------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------------
proc search::sizing_text {sizing generator} {
    set groups {
        "Inverter and cascodes"   {mn1 mp1 mn2 mp2}
        "Feedback and compression" {rf mcomp}
        "Bias branch"             {rbn mbn1 mbn2 mbp1 mbp2 rbp}
    }
    set rule "# [string repeat - 76]"
    set lines [list "# Written by $generator; do not edit." \
        "# [string repeat = 76]" "# tia.sizing  device sizes of the compressing TIA" \
        "# [string repeat = 76]" "# Widths and lengths in um; w is the total width over nf fingers."]
    foreach {title names} $groups {
        lappend lines "" $rule "# $title" $rule
        foreach name $names {
            foreach suffix {w l nf} {
                if {[dict exists $sizing ${name}_$suffix]} {
                    lappend lines [format "%-10s %s" ${name}_$suffix [format %g [dict get $sizing ${name}_$suffix]]]
                }
            }
        }
    }
    return [join $lines "\n"]\n
}
