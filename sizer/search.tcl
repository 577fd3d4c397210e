# ============================================================================
# search.tcl  least-area sizing that meets every predicted row
# ============================================================================

namespace eval search {
    # Candidate axes
    variable stack_lengths   {0.13 0.15 0.18 0.25}
    variable cascode_lengths {0.13 0.18 0.25}
    variable finger_widths   {5 10}
    variable stack_widths    {40 60 80 100 120}
    variable p_ratios        {0.5 0.75 1}
    variable cascode_ratios  {1 2 3 4 5}
    variable rbn_lengths     {8 16 24 32}
    variable rf_factors      {1 1.5 2 2.5}
    variable comp_lengths    {0.13 0.15 0.18 0.20 0.25 0.35 0.5}
    variable comp_fingers    {3 5 10 20 30 40}
    variable comp_finger     10
    variable rf_width        1.0
    variable length_step     0.01

    # Mcc levels as width, length and fingers, the first none; about 0,
    # 100, 190 and 290 fF at out
    variable mcc_levels      {{} {8 1 8} {16 1 8} {24 1 12}}

    # Widest Mcomp of the scan, which bounds the proxy from above before
    # the scan
    variable reference_comp  {40 0.13}

    # Count caps over the whole sizer run: small-signal evaluations and
    # supplies (one corner each), DC solves (one corner each, on any grid)
    # and pulse verifications
    variable small_cap  8000
    variable dc_cap     8000
    variable loop_cap   2000
    variable verify_cap 4

    # Corners of the DC rows during the scan, and of the pulse proxy; the
    # crossings among them join where an own row names them
    variable dc_corners    {ss_rbcs ss_rbcs_m40c}
    variable pulse_corners {ss_rbcs ss_rwcs ff_rwcs ss_rbcs_m40c ss_rwcs_m40c ff_rwcs_125c_1v08 ff_rbcs_125c_1v08}

    # Corners of the small-signal rows, the one that binds most often first
    variable small_order {ss_rwcs ss_rbcs tt ff_rwcs ff_rbcs}

    # Conditions of the loop rows, the one that binds most often first
    variable loop_order {ff_rwcs ff_rbcs ff_rwcs_125c_1v08 ff_rbcs_125c_1v08 tt ss_rwcs ss_rbcs ss_rwcs_m40c ss_rbcs_m40c}

    # Loop rows of the stability check, with their figure keys
    variable loop_rows {
        loop_phase_margin pm min
        loop_gain_margin  gm min
    }

    # Crossings with the rows each holds, and the own rows that the model
    # predicts there as row, figure key, sense and limit
    variable crossings     {}
    variable crossing_rows {}
    variable bases         {}
    variable counterparts  {}

    # Rows the search holds, with their figure key in the model's figures
    variable rows {
        gain        gain      min
        bandwidth   bandwidth min
        noise       noise     max
        overload    slope     min
        headroom    headroom  min
        supply      supply    max
        peaking_low peaking   max
        pulse_proxy proxy     min
        pulse_tau   tau       max
    }

    # Least pulse proxy at each pulse corner: the gain from in to out of
    # the inverter and cascodes at the 5 mA point. Its calibration points
    # are listed in the sizing study; a verification miss raises it above
    # the missed candidate's figure. At the crossings it starts 2 % above
    # the proxy of the sized cell of c4c1661, whose cold lift and hot
    # undershoot missed after extraction.
    variable proxy_start {ss_rbcs 2.0 ss_rwcs 2.0 ff_rwcs 3.0 ss_rbcs_m40c 1.373 ss_rwcs_m40c 1.443
                          ff_rwcs_125c_1v08 4.206 ff_rbcs_125c_1v08 4.058}
    variable proxy_least
    array set proxy_least $proxy_start

    # Greatest coupling time at each pulse corner: Mcomp's gate-source
    # capacitance over the summed transconductance of Mn1 and Mp1 at the
    # 5 mA point, in ps. A miss of the dip or the lift lowers it below the
    # missed candidate's figure; at the cold crossings it starts 2 % below
    # that cell's, at the hot ones, where only the undershoot missed, above.
    variable tau_start {ss_rbcs 20.0 ss_rwcs 20.0 ff_rwcs 11.0 ss_rbcs_m40c 24.45 ss_rwcs_m40c 23.99
                        ff_rwcs_125c_1v08 13.0 ff_rbcs_125c_1v08 13.0}
    variable tau_most
    array set tau_most $tau_start

    # Limits moved by a verification miss: Mcc level, corner, row and value;
    # each holds only candidates with no more Mcc than the missed one
    variable moved {}

    variable counts
    array set counts {small 0 dc 0 loop 0 verify 0}
    variable counting 1
    variable stages
    array set stages {stacks 0 supply 0 proxy 0 scanned 0 small 0 loop 0}
    variable memo
    array set memo {}
    # Failing candidates by each row that they missed
    variable binding
    array set binding {}
}

# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------
proc search::count {kind} {
    variable counts
    variable counting
    if {!$counting} { return }
    set cap [set search::${kind}_cap]
    if {$counts($kind) >= $cap} {
        error "search: the cap of $cap $kind evaluations is reached"
    }
    incr counts($kind)
}

proc search::reset {} {
    variable counts
    variable stages
    variable memo
    variable proxy_least
    variable proxy_start
    variable tau_most
    variable tau_start
    variable moved
    variable binding
    array unset binding
    array set binding {}
    array set tau_most $tau_start
    array set counts {small 0 dc 0 loop 0 verify 0}
    set moved {}
    array set stages {stacks 0 supply 0 proxy 0 scanned 0 small 0 loop 0}
    array unset memo
    array set memo {}
    array set proxy_least $proxy_start
}

# A figure computed once for each sizing, corner and kind; only the first
# computation counts
proc search::memo {kind corner sizing script} {
    variable memo
    set key [list $kind $corner [expr {$kind in {proxy reduced full states} ? [dc_key $sizing] : [key $sizing]}]]
    if {![info exists memo($key)]} {
        set memo($key) [uplevel 1 $script]
    }
    return $memo($key)
}

# A sizing in one order of its keys, to compare and to look up
proc search::key {sizing} {
    lsort -stride 2 -index 0 $sizing
}

# The key of a sizing without Mcc, which has no DC current and so leaves
# every DC solve as it is
proc search::dc_key {sizing} {
    key [dict remove $sizing mcc_w mcc_l mcc_nf]
}

# One memoised solve into the variable named. A solve that fails returns
# 0 and rejects the candidate; a reached cap ends the search.
proc search::solved {kind corner sizing script resultName} {
    upvar 1 $resultName result
    if {[catch {uplevel 1 [list search::memo $kind $corner $sizing $script]} result]} {
        if {[string match "search: the cap*" $result]} { error $result }
        return 0
    }
    return 1
}

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
proc search::area {sizing} {
    return [footprint::area $sizing]
}

proc search::gate_area {sizing} {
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

# Stacks: Mn1 and Mp1 share a length, as do Mn2 and Mp2; Mp1 is a ratio of
# Mn1, and each cascode a ratio of its input device; Rbn sets the vbn level
proc search::stacks {base} {
    variable stack_lengths
    variable cascode_lengths
    variable finger_widths
    variable stack_widths
    variable p_ratios
    variable cascode_ratios
    variable rbn_lengths
    set stacks {}
    foreach l1 $stack_lengths {
        foreach l2 $cascode_lengths {
            foreach finger $finger_widths {
                foreach width $stack_widths {
                    set n [expr {max(1, int(round($width / double($finger))))}]
                    foreach ratio $p_ratios {
                        set p [expr {max(1, int(round($ratio * $n)))}]
                        foreach cascode $cascode_ratios {
                            foreach rbn $rbn_lengths {
                                set sizing $base
                                set sizing [set_mos $sizing mn1 $n $finger $l1]
                                set sizing [set_mos $sizing mp1 $p $finger $l1]
                                set sizing [set_mos $sizing mn2 [expr {max(1, int(round($cascode * $n)))}] $finger $l2]
                                set sizing [set_mos $sizing mp2 [expr {max(1, int(round($cascode * $p)))}] $finger $l2]
                                dict set sizing rbn_l $rbn
                                lappend stacks $sizing
                            }
                        }
                    }
                }
            }
        }
    }
    return $stacks
}

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
# Margin of a row at a corner, in the row's unit, at the predicted value:
# three sigma, plus the model's error where it flatters the row, plus the
# schematic-to-extracted shift where it hurts the row. A flattering shift
# earns no credit, since it was measured on another sizing.
proc search::margin {calibration sigmas row sense corner value} {
    variable bases
    set total 0.0
    set base_row [base_row $row]
    if {[dict exists $sigmas $base_row]} {
        set total [expr {3.0 * [dict get $sigmas $base_row]}]
    }
    # a crossing with no record of its own takes the record of its row's
    # counterpart at its own corner, until a sign-off there calibrates it
    set entry ""
    if {[dict exists $calibration $row $corner]} {
        set entry [dict get $calibration $row $corner]
    } elseif {[dict exists $bases $corner] && [dict exists $calibration $base_row [dict get $bases $corner]]} {
        set entry [dict get $calibration $base_row [dict get $bases $corner]]
    }
    if {$entry ne ""} {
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
# when every row holds. A corner judges the rows of the limits file, a
# crossing only the own rows that name it and the pulse proxies where it
# holds a pulse row, and both the loop rows. The level is the candidate's
# Mcc level, which picks the moved limits that hold it.
proc search::misses {figures limits calibration sigmas {level 0}} {
    variable rows
    variable crossings
    variable crossing_rows
    variable loop_rows
    set found {}
    dict for {corner values} $figures {
        set judged {}
        if {[dict exists $crossings $corner]} {
            foreach {row key sense limit} $crossing_rows {
                if {$row in [dict get $crossings $corner]} { lappend judged $row $key $sense $limit }
            }
            foreach {row key sense} $rows {
                if {$row in {pulse_proxy pulse_tau}} { lappend judged $row $key $sense "" }
            }
        } else {
            foreach {row key sense} $rows {
                set limit [expr {$row in {pulse_proxy pulse_tau} ? "" : [dict get [corners::spec $limits $row] $sense]}]
                lappend judged $row $key $sense $limit
            }
        }
        foreach {row key sense limit} $judged {
            if {![dict exists $values $key]} { continue }
            if {$row in {pulse_proxy pulse_tau}} {
                set limit [limit $row $corner $level]
                if {$limit eq ""} { continue }
            }
            set value [dict get $values $key]
            set margin [margin $calibration $sigmas $row $sense $corner $value]
            set short [expr {$sense eq "min" ? $limit + $margin - $value : $value + $margin - $limit}]
            if {$short > 0.0} { lappend found [list $row $corner $short] }
        }
        if {[dict exists $values loop]} {
            foreach {row key sense} $loop_rows {
                set short [loop_short [dict get $values loop] $row $key $corner $calibration $level]
                if {$short > 0.0} { lappend found [list $row $corner $short] }
            }
        }
    }
    return $found
}

# Limit of a proxy or loop row at a corner for a candidate of an Mcc level:
# the starting limit, raised (or for the coupling time lowered) by every
# miss at that level or above; "" where the row has none there
proc search::limit {row corner level} {
    variable proxy_least
    variable tau_most
    variable moved
    variable loop_rows
    switch $row {
        pulse_proxy { set limit [expr {[info exists proxy_least($corner)] ? $proxy_least($corner) : ""}] }
        pulse_tau   { set limit [expr {[info exists tau_most($corner)] ? $tau_most($corner) : ""}] }
        default {
            set limit ""
            foreach {name figure least unit} $stability::rows { if {$name eq $row} { set limit $least } }
        }
    }
    if {$limit eq ""} { return "" }
    foreach entry $moved {
        lassign $entry at where name value
        if {$name ne $row || $where ne $corner || $at < $level} { continue }
        set limit [expr {$row eq "pulse_tau" ? min($limit, $value) : max($limit, $value)}]
    }
    return $limit
}

# Shortfall of a loop row over the points of one corner, each judged as
# the stability check judges it: a margin with its calibrated shift, a
# held-gates rise against its limit, and a point with neither a miss
proc search::loop_short {records row key corner calibration level} {
    set least [limit $row $corner $level]
    set short -Inf
    foreach record $records {
        lassign [stability::figure $record $key] value how
        switch $how {
            measured - bound {
                set margin [margin $calibration {} $row min $corner $value]
                set short [expr {max($short, $least + $margin - $value)}]
            }
            held {
                set short [expr {max($short, [dict get $record held] - $stability::held_limit)}]
            }
            default { return Inf }
        }
    }
    return $short
}

# The row of the limits file that an own crossing row repeats at its
# condition, by the figure it holds; the row itself for any other
proc search::base_row {row} {
    variable counterparts
    if {[dict exists $counterparts $row]} { return [dict get $counterparts $row] }
    return $row
}

# Sum of the shortfalls, each over its own limit, to rank failing candidates
proc search::shortfall {found limits} {
    variable proxy_least
    variable tau_most
    set total 0.0
    foreach miss $found {
        lassign $miss row corner short
        if {$row in {pulse_proxy pulse_tau loop_phase_margin loop_gain_margin}} {
            set limit [limit $row $corner 0]
        } elseif {$row eq "solve" || $short == Inf} {
            return Inf
        } elseif {[own $row] ne ""} {
            set limit [lindex [own $row] 3]
        } else {
            set spec [corners::spec $limits $row]
            set limit [dict get $spec [expr {[dict exists $spec min] ? "min" : "max"}]]
        }
        set total [expr {$total + $short / max(abs($limit), 1e-12)}]
    }
    return $total
}

# Calibration file as row, corner and its entries. A file holds one record
# for each sizing signed off, row and corner; each error and shift taken
# is the one that hurts the row most over every sizing.
proc search::read_calibration {path} {
    if {![file readable $path]} { error "search: cannot read $path" }
    set handle [open $path r]
    set lines [split [read -nonewline $handle] "\n"]
    close $handle
    if {![string match "# Written by sizer/calibrate.tcl*" [lindex $lines 0]]} {
        error "search: $path is not a file of sizer/calibrate.tcl"
    }
    set columns [split [lindex $lines 1] ,]
    foreach column {row corner unit model_error model_error_pct extracted_shift extracted_shift_pct} {
        if {$column ni $columns} { error "search: $path has no column $column" }
    }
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
            if {$column ni {sizing row corner unit amplitude} && $value ne "" && ![string is double -strict $value]} {
                error "search: $path:$number: cannot read '$value'"
            }
            dict set entry $column $value
        }
        set row [dict get $entry row]
        set corner [dict get $entry corner]
        if {![dict exists $calibration $row $corner]} {
            dict set calibration $row $corner $entry
            continue
        }
        set worst [dict get $calibration $row $corner]
        set sense [sense $row]
        foreach {name against} {model_error 1 extracted_shift -1} {
            foreach suffix {"" _pct} {
                set old [dict get $worst $name$suffix]
                set new [dict get $entry $name$suffix]
                if {$new eq ""} { continue }
                if {$old eq ""} { dict set worst $name$suffix $new; continue }
                set hurt_old [expr {$sense eq "min" ? $against * $old : -$against * $old}]
                set hurt_new [expr {$sense eq "min" ? $against * $new : -$against * $new}]
                if {$hurt_new > $hurt_old} { dict set worst $name$suffix $new }
            }
        }
        dict set calibration $row $corner $worst
    }
    return $calibration
}

# Sense of a row of the calibration file
proc search::sense {row} {
    if {$row in {noise supply peaking_low pulse_dip pulse_lift pulse_undershoot pulse_overshoot pulse_ring pulse_recovery
                 pulse_lift_cold pulse_undershoot_hot}} {
        return max
    }
    return min
}

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
# The crossings among the contexts with the rows each holds, and the own
# rows of the specs that the model predicts there; the DC, pulse and loop
# corners keep only the conditions that the contexts hold (the DC corners
# are kept to them where they are read), and a crossing
# joins the pulse corners only where it holds a pulse row
proc search::configure {contexts specs} {
    variable crossings
    variable crossing_rows
    variable pulse_corners
    variable loop_order
    variable proxy_least
    variable tau_most
    variable bases
    variable counterparts
    set crossings [dict create]
    set bases [dict create]
    dict for {name context} $contexts {
        if {[dict exists $context crossing] && [dict get $context crossing]} {
            dict set crossings $name [dict get $context rows]
            dict set bases $name [dict get $context corner]
        }
    }

    # counterparts by figure among the rows without a crossing
    set counterparts [dict create]
    set plain [dict create]
    set held_rows [concat {*}[dict values $crossings]]
    foreach spec $specs {
        if {[dict get $spec name] ni $held_rows && ![dict exists $plain [dict get $spec figure]]} {
            dict set plain [dict get $spec figure] [dict get $spec name]
        }
    }
    foreach spec $specs {
        if {[dict get $spec name] in $held_rows && [dict exists $plain [dict get $spec figure]]} {
            dict set counterparts [dict get $spec name] [dict get $plain [dict get $spec figure]]
        }
    }
    set held [concat {*}[dict values $crossings]]
    set keys {dc.slope_min_ohm slope dc.headroom_mv headroom}
    set crossing_rows {}
    set pulse_rows {}
    foreach spec $specs {
        set row [dict get $spec name]
        if {$row ni $held} { continue }
        if {[string match pulse.* [dict get $spec figure]]} { lappend pulse_rows $row; continue }
        if {![dict exists $keys [dict get $spec figure]]} {
            error "search: own row $row at a crossing holds [dict get $spec figure], which the model does not predict there"
        }
        set sense [expr {[dict exists $spec min] ? "min" : "max"}]
        lappend crossing_rows $row [dict get $keys [dict get $spec figure]] $sense [dict get $spec $sense]
    }
    set pulse_held [lmap name [dict keys $crossings] {
        expr {[llength [lmap row [dict get $crossings $name] { expr {$row in $pulse_rows ? $row : [continue]} }]] ? $name : [continue]}
    }]
    set pulse_corners [lmap name $pulse_corners {
        expr {[dict exists $contexts $name] && (![dict exists $crossings $name] || $name in $pulse_held) ? $name : [continue]}
    }]
    foreach name $pulse_held {
        if {$name ni $pulse_corners} { error "search: crossing $name holds a pulse row but is not a pulse corner" }
    }
    foreach name $pulse_corners {
        if {![info exists proxy_least($name)] || ![info exists tau_most($name)]} {
            error "search: pulse corner $name has no starting proxy"
        }
    }
    set loop_order [lmap name $loop_order { expr {[dict exists $contexts $name] ? $name : [continue]} }]
    dict for {name context} $contexts {
        if {$name ni $loop_order} { lappend loop_order $name }
    }
}

# An own row at a crossing as row, figure key, sense and limit, or ""
proc search::own {row} {
    variable crossing_rows
    foreach {name key sense limit} $crossing_rows {
        if {$name eq $row} { return [list $name $key $sense $limit] }
    }
    return ""
}

# The corners of the limits file among the contexts, without the crossings
proc search::corners_of {contexts} {
    variable crossings
    lmap name [dict keys $contexts] { expr {[dict exists $crossings $name] ? [continue] : $name} }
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
        set rms [dict get [model::noise $matrices $model::ac_nodes $parameters [dict get $ac bandwidth] \
            [model::temperature $context]] rms]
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

# Least slope, headroom and pulse proxy over a grid at one corner
proc search::dc {context sizing grid} {
    count dc
    set devices [model::devices $context $sizing]
    set bias [model::bias $context $devices]
    set rest [model::signal $context $devices $bias 0.0]
    set states [model::transfer $context $devices $bias $rest $grid]
    set dc [model::transfer_figures $grid [lmap state $states {lindex $state 1}] [dict get $context vdd]]
    set at [lsearch -real -sorted -bisect $grid 5.0e-3]
    set x [lindex $states $at]
    return [dict create slope [dict get $dc slope_min] headroom [expr {[dict get $dc headroom] * 1e3}] \
        proxy [proxy $context $devices $bias $x] tau [tau $context $devices $bias $x]]
}

# Devices, bias and signal state at 5 mA, from a solve warm-started
# through seven points; also the rest state
proc search::five_ma {context sizing} {
    set devices [model::devices $context $sizing]
    set bias [model::bias $context $devices]
    set rest [model::signal $context $devices $bias 0.0]
    set x [lindex [model::transfer $context $devices $bias $rest {1e-6 1e-5 1e-4 1e-3 2e-3 3e-3 4e-3 5e-3}] end]
    return [list $devices $bias $x $rest]
}

# Pulse proxy and coupling time alone, from one solve to 5 mA
proc search::proxy_solve {context sizing} {
    count dc
    lassign [five_ma $context $sizing] devices bias x
    return [dict create proxy [proxy $context $devices $bias $x] tau [tau $context $devices $bias $x]]
}

# Pulse proxy: gain from in to out of the inverter and cascodes with RF
# across them, at the operating point of the state x; Mcomp, whose width
# sets how much of the current RF still carries there, and the bias nodes
# are left out of the small-signal network
proc search::proxy {context devices bias x} {
    set voltages [model::voltages $bias $x]
    set parameters [model::small_signal [model::pick $devices {Mn1 Mn2 Mp1 Mp2 RF}] $voltages]
    set nodes {out n1 p1 in}
    lassign [model::matrices $parameters $context $nodes] conductance
    set a {}
    set b {}
    for {set i 0} {$i < 3} {incr i} {
        lappend a [lrange [lindex $conductance $i] 0 2]
        lappend b [expr {-[lindex $conductance $i 3]}]
    }
    return [expr {-[lindex [solve::linear $a $b] 0]}]
}

# Coupling time in ps: Mcomp's gate-source capacitance over the summed
# transconductance of Mn1 and Mp1, at the operating point of the state x
proc search::tau {context devices bias x} {
    set parameters [model::small_signal [model::pick $devices {Mn1 Mp1 Mcomp}] [model::voltages $bias $x]]
    set gm [expr {[dict get $parameters Mn1 gm] + [dict get $parameters Mp1 gm]}]
    if {$gm <= 0.0} { return Inf }
    return [expr {[dict get $parameters Mcomp cgs] / $gm * 1e12}]
}

# States at the loop rows' photocurrents, from a solve warm-started
# through eight points
proc search::states {context sizing} {
    count dc
    set devices [model::devices $context $sizing]
    set bias [model::bias $context $devices]
    set rest [model::signal $context $devices $bias 0.0]
    set grid {1e-6 1e-5 1e-4 1e-3 2e-3 3e-3 4e-3 5e-3}
    set states [model::transfer $context $devices $bias $rest $grid]
    set points [dict create]
    foreach iph $stability::currents {
        set current [corners::spice_number $iph]
        set k [lsearch -exact [lmap point $grid { expr {abs($point / $current - 1.0) < 1e-9} }] 1]
        if {$k < 0} { error "search: $iph is not a point of the loop grid" }
        dict set points $iph [model::voltages $bias [lindex $states $k]]
    }
    return $points
}

# Loop margins of one photocurrent at one corner, on the strided sweep
proc search::loop_point {context corner sizing iph} {
    set points [memo states $corner $sizing { states $context $sizing }]
    count loop
    set devices [model::devices $context $sizing]
    set margins [model::loop_margins [model::small_signal $devices [dict get $points $iph]] $context {} 4]
    return [dict merge [dict create corner $corner iph $iph] $margins]
}

# Loop rows of a candidate, corner by corner in the loop order and point by
# point from 1 mA, where the phase margin binds; stops at the first miss
proc search::loop_rows {contexts sizing limits calibration level} {
    variable loop_order
    variable loop_rows
    set figures [dict create]
    # a study that holds no loop row judges none
    if {[llength $loop_rows] == 0} { return [list {} $figures] }
    foreach corner $loop_order {
        set context [dict get $contexts $corner]
        set records {}
        foreach iph [lsort -command loop_first $stability::currents] {
            if {![solved loop:$iph $corner $sizing { loop_point $context $corner $sizing $iph } record]} {
                return [list [list [list solve $corner Inf]] $figures]
            }
            lappend records $record
            set found [misses [dict create $corner [dict create loop $records]] $limits $calibration {} $level]
            if {[llength $found] > 0} { return [list $found $figures] }
        }
        dict set figures $corner [dict create loop $records]
    }
    return [list {} $figures]
}

proc search::loop_first {a b} {
    set order {1m 5m 100u 1u}
    expr {[lsearch -exact $order $a] - [lsearch -exact $order $b]}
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
    set at [lsearch -real -sorted -bisect $grid 5.0e-3]
    lappend reduced {*}[lrange $grid [expr {$at - 1}] [expr {$at + 1}]]
    return [lsort -real -unique $reduced]
}

# ----------------------------------------------------------------------------
# Feedback resistor
# ----------------------------------------------------------------------------
# RF from the gain row at each corner of the resistors' least sheet
# resistance (bcs among the five corners), taking the loaded gain Zt = ro (Gm RF - 1) / (1 + Gm ro)
# of the quiescent Gm and ro, and the rppd length that gives it there; the
# longest length holds the row at its worst corner, and the small-signal
# rows judge the gain at every corner after it
proc search::rf_length {contexts sizing target} {
    variable rf_width
    variable length_step
    set zt [expr {pow(10.0, $target / 20.0)}]
    set longest 0.0
    set corners [corners_of $contexts]
    set sheets [lmap corner $corners {
        set context [dict get $contexts $corner]
        tables::rppd [dict get $context rppd] [dict get $context res] $rf_width rsh
    }]
    set least [tcl::mathfunc::min {*}$sheets]
    foreach corner $corners sheet $sheets {
        set context [dict get $contexts $corner]
        if {$sheet > $least} { continue }
        count small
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

# Predicted gain at every corner with RF at half its length, as the RF
# fault draws it; the least over the corners with its corner
proc search::rf_halved {contexts sizing} {
    set halved [dict replace $sizing rf_l [expr {[dict get $sizing rf_l] / 2.0}]]
    set least Inf
    set at ""
    foreach corner [corners_of $contexts] {
        set gain [dict get [lindex [small [dict get $contexts $corner] $halved 0] 0] gain]
        if {$gain < $least} { set least $gain; set at $corner }
    }
    return [list $least $at]
}

# ----------------------------------------------------------------------------
# Compression device
# ----------------------------------------------------------------------------
# DC rows and the proxy at the search's corners with their margins; the
# figures too
proc search::dc_rows {contexts sizing grid limits calibration sigmas {level 0}} {
    variable dc_corners
    set figures [dict create]

    # the proxies at 5 mA first, which spare the transfer of a failing width
    set present [lmap name $dc_corners { expr {[dict exists $contexts $name] ? $name : [continue]} }]
    foreach corner $present {
        if {![solved proxy $corner $sizing { proxy_solve [dict get $contexts $corner] $sizing } result]} {
            return [list [list [list solve $corner Inf]] $figures]
        }
        dict set figures $corner $result
    }
    set found [misses $figures $limits $calibration $sigmas $level]
    if {[llength $found] > 0} { return [list $found $figures] }

    foreach corner $present {
        if {![solved reduced $corner $sizing { dc [dict get $contexts $corner] $sizing $grid } result]} {
            return [list [list [list solve $corner Inf]] $figures]
        }
        dict set figures $corner $result
    }
    return [list [misses $figures $limits $calibration $sigmas $level] $figures]
}

# Least Mcomp finger count at one length that passes the DC rows: a coarse
# scan upward for the first passing count, then a bisection between it and
# the failing count below. The slope is not monotonic in the width, so the
# scan never skips a coarse step. Returns the passing counts of the scan
# in order, the first refined by the bisection, or an empty list when the
# length has no window.
proc search::comp_window {contexts sizing length grid limits calibration sigmas {room Inf} {start 1} {level 0}} {
    variable comp_fingers
    variable comp_finger
    set below [expr {$start - 1}]
    set passing {}
    set coarse [lsort -integer -unique [concat $start [lmap n $comp_fingers { expr {$n > $start ? $n : [continue]} }]]]
    foreach fingers $coarse {
        set trial [set_mos $sizing mcomp $fingers $comp_finger $length]
        if {$room < Inf && [area $trial] >= $room} { break }
        if {[llength [lindex [dc_rows $contexts $trial $grid $limits $calibration $sigmas $level] 0]] == 0} {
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
        if {[llength [lindex [dc_rows $contexts $trial $grid $limits $calibration $sigmas $level] 0]] == 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [lsort -integer -unique [list $high {*}$passing]]
}

# Least Mcomp finger count at one length whose pulse proxy holds at the
# DC corners, by bisection, since the proxy grows with Mcomp's width;
# with whether the coupling time holds there. Returns {} when the widest
# count fails.
proc search::proxy_floor {contexts sizing length limits calibration sigmas {level 0}} {
    variable comp_fingers
    variable comp_finger
    set low 0
    set high [lindex $comp_fingers end]
    lassign [proxy_judge $contexts [set_mos $sizing mcomp $high $comp_finger $length] \
        $limits $calibration $sigmas $level] passes coupled
    if {!$passes} { return {} }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        lassign [proxy_judge $contexts [set_mos $sizing mcomp $middle $comp_finger $length] \
            $limits $calibration $sigmas $level] passes middle_coupled
        if {$passes} {
            set high $middle
            set coupled $middle_coupled
        } else {
            set low $middle
        }
    }
    return [list $high $coupled]
}

# Whether a candidate meets the pulse proxy at the DC corners, and whether
# it meets the coupling time there
proc search::proxy_judge {contexts sizing limits calibration sigmas {level 0}} {
    variable dc_corners
    set present [lmap name $dc_corners { expr {[dict exists $contexts $name] ? $name : [continue]} }]
    set proxies [dict create]
    set times [dict create]
    foreach corner $present {
        if {![solved proxy $corner $sizing { proxy_solve [dict get $contexts $corner] $sizing } result]} {
            return {0 0}
        }
        dict set proxies $corner [dict create proxy [dict get $result proxy]]
        dict set times $corner [dict create tau [dict get $result tau]]
    }
    list [expr {[llength [misses $proxies $limits $calibration $sigmas $level]] == 0}] \
        [expr {[llength [misses $times $limits $calibration $sigmas $level]] == 0}]
}

# Small-signal rows of a candidate at every corner
proc search::small_rows {contexts sizing limits calibration sigmas} {
    variable small_order
    set figures [dict create]
    set corners [corners_of $contexts]
    foreach corner [concat [lmap name $small_order { expr {$name in $corners ? $name : [continue]} }] \
            [lmap name $corners { expr {$name in $small_order ? [continue] : $name} }]] {
        set context [dict get $contexts $corner]
        dict set figures $corner [memo small $corner $sizing { lindex [small $context $sizing] 0 }]
        set found [misses [dict create $corner [dict get $figures $corner]] $limits $calibration $sigmas]
        if {[llength $found] > 0} { return [list $found $figures] }
    }
    return [list {} $figures]
}

# Pulse proxy with the widest Mcomp at the pulse corners, the binding
# corner first; stops at the first miss. The coupling time is left to the
# scan, since the widest Mcomp gives its greatest figure.
proc search::proxy_rows {contexts sizing limits calibration sigmas} {
    variable pulse_corners
    variable mcc_levels
    set top [expr {[llength $mcc_levels] - 1}]
    set figures [dict create]
    foreach corner $pulse_corners {
        if {![solved proxy $corner $sizing { proxy_solve [dict get $contexts $corner] $sizing } value]} {
            return [list [list [list solve $corner Inf]] $figures]
        }
        dict set figures $corner [dict create proxy [dict get $value proxy]]
        set found [misses $figures $limits $calibration $sigmas $top]
        if {[llength $found] > 0} { return [list $found $figures] }
    }
    return [list {} $figures]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
# Every combination of stack, finger width, ratios, vbn level and RF length
# in order of its least area (Mcomp at its least). Each is judged first on
# the supply and the pulse proxy with the reference Mcomp; passing ones get
# the Mcomp scan at each length, and the small-signal rows on every passing
# width in order until they hold. A combination whose least area reaches
# the best area found ends the search. The excluded sizings (a miss on the
# full grid or in the pulse bench) are passed over. Returns the passing
# candidates (area, sizing) in order of area, the closest failing one with
# its misses, and the cap that ended the search or "".
proc search::run {contexts base grid limits calibration sigmas {excluded {}} {log stdout}} {
    variable comp_lengths
    variable comp_finger
    variable comp_fingers
    variable rf_factors
    variable reference_comp
    variable stages
    set dc_grid [reduced_grid $grid]
    set gain_spec [corners::spec $limits gain]
    set target [dict get $gain_spec min]
    set corner [lindex [dict keys $contexts] 0]
    set target [expr {$target + [margin $calibration $sigmas gain min $corner $target] + 0.05}]
    set least_comp [lindex $comp_fingers 0]

    # no candidate larger than the area row can pass
    set room [dict get [corners::spec $limits area] max]
    set state [dict create passed {} best $room closest {} capped "" last {}]
    set code [catch {
        # combinations in order of their least area
        set combinations {}
        foreach stack [stacks $base] {
            set least [set_mos [dict replace $stack rf_l 1.0] mcomp $least_comp $comp_finger [lindex $comp_lengths 0]]
            lappend combinations [list [area $least] $stack]
        }
        set combinations [lsort -real -index 0 $combinations]

        foreach entry $combinations {
            lassign $entry least stack
            if {$least >= [dict get $state best] || $least > $room} { break }
            incr stages(stacks)

            # supply at rest, which RF and Mcomp do not move
            set quiescent [dict create]
            dict for {name context} $contexts {
                if {$name ne "ff_rbcs"} { continue }
                dict set quiescent $name [dict create supply [memo supply $name $stack { supply $context $stack }]]
            }
            if {[llength [set found [misses $quiescent $limits $calibration $sigmas]]] > 0} {
                state_closest state $stack $found $limits 0
                continue
            }
            incr stages(supply)

            set least_length [memo rf all $stack { rf_length $contexts $stack $target }]
            if {$least_length == Inf} { continue }
            # The proxy grows with RF's length, because a longer RF carries
            # less of the current at 5 mA; so the longest RF goes first, and
            # where it fails the proxy, no shorter one is judged
            set passing {}
            foreach factor [lsort -real -decreasing $rf_factors] {
                set length [expr {ceil($least_length * $factor / 0.01 - 1e-9) * 0.01}]
                set sized [dict replace $stack rf_l [format %g $length] rf_w 1.0]
                set reference [set_mos $sized mcomp [lindex $reference_comp 0] $comp_finger [lindex $reference_comp 1]]
                dict set state last $reference
                lassign [proxy_rows $contexts $reference $limits $calibration $sigmas] found
                if {[llength $found] > 0} {
                    state_closest state $reference $found $limits 1
                    break
                }
                set passing [linsert $passing 0 $sized]
            }
            foreach sized $passing {
                incr stages(proxy)
                scan_comp state $contexts $sized $dc_grid $limits $calibration $sigmas $excluded $log
            }
        }
    } message]
    if {$code} {
        if {![string match "search: the cap*" $message]} { return -code error $message }
        dict set state capped $message
        puts $log "  $message; the search ends there"
        if {[dict get $state closest] eq "" && [dict get $state last] ne ""} {
            set last [dict get $state last]
            dict set state closest [list [area $last] $last [list [list unjudged all Inf]] 0]
        }
    }
    return [list [lsort -real -index 0 [dict get $state passed]] [dict get $state closest] [dict get $state capped]]
}

# Mcomp scan of one combination at each Mcc level, from none up: at each
# length the window, then the small-signal and loop rows on each passing
# width until they hold
proc search::scan_comp {stateName contexts sized grid limits calibration sigmas excluded log} {
    upvar 1 $stateName state
    variable comp_lengths
    variable comp_finger
    variable mcc_levels
    variable stages
    incr stages(scanned)
    for {set level 0} {$level < [llength $mcc_levels]} {incr level} {
        set base [with_mcc $sized $level]
        foreach l $comp_lengths {
            # the coupling time grows with the length at equal proxy, so a
            # length whose proxy floor fails it ends the scan
            set floor [proxy_floor $contexts $base $l $limits $calibration $sigmas $level]
            if {$floor eq ""} { continue }
            lassign $floor start coupled
            if {!$coupled} { break }
            set window [comp_window $contexts $base $l $grid $limits $calibration $sigmas [dict get $state best] $start $level]
            if {[llength $window] == 0} { continue }
            foreach fingers $window {
                set candidate [set_mos $base mcomp $fingers $comp_finger $l]
                set area [area $candidate]
                if {$area >= [dict get $state best]} { break }
                if {[key $candidate] in $excluded} { continue }
                incr stages(small)
                lassign [small_rows $contexts $candidate $limits $calibration $sigmas] found
                set stage 3
                if {[llength $found] == 0} {
                    incr stages(loop)
                    lassign [loop_rows $contexts $candidate $limits $calibration $level] found
                    set stage 4
                }
                if {[llength $found] == 0} {
                    dict set state best $area
                    dict lappend state passed [list $area $candidate]
                    puts $log [format "  pass %.1f um2: %s" $area [candidate_text $candidate]]
                    break
                }
                state_closest state $candidate $found $limits $stage
            }
        }
    }
}

# Mcc of a level on a sizing, none at level 0
proc search::with_mcc {sizing level} {
    variable mcc_levels
    set sizing [dict remove $sizing mcc_w mcc_l mcc_nf]
    if {$level == 0} { return $sizing }
    lassign [lindex $mcc_levels $level] w l nf
    dict set sizing mcc_w $w
    dict set sizing mcc_l $l
    dict set sizing mcc_nf $nf
    return $sizing
}

# Mcc level of a sizing; a size off the levels fails
proc search::mcc_level {sizing} {
    variable mcc_levels
    if {![dict exists $sizing mcc_nf]} { return 0 }
    set size [list [format %g [dict get $sizing mcc_w]] [format %g [dict get $sizing mcc_l]] [dict get $sizing mcc_nf]]
    for {set level 1} {$level < [llength $mcc_levels]} {incr level} {
        if {[lmap x [lindex $mcc_levels $level] {format %g $x}] eq $size} { return $level }
    }
    error "search: Mcc [join $size /] is none of the search's levels"
}

# Every row at every condition on the full grid: at each corner the
# small-signal figures, the DC rows and the proxies at 5 mA, at each
# crossing the DC rows and proxies, and the loop rows at both
proc search::full {contexts sizing grid} {
    set full [dict create]
    set corners [corners_of $contexts]
    dict for {corner context} $contexts {
        set figures [memo full $corner $sizing { dc $context $sizing $grid }]
        if {$corner in $corners} {
            set figures [dict merge [memo small $corner $sizing { lindex [small $context $sizing] 0 }] $figures]
        }
        set records {}
        foreach iph $stability::currents {
            lappend records [memo loop:$iph $corner $sizing { loop_point $context $corner $sizing $iph }]
        }
        dict set figures loop $records
        dict set full $corner $figures
    }
    return $full
}

# A script whose evaluations count against no cap: the sigmas and the
# gain with RF halved, which judge the winner and rank nothing
proc search::uncounted {script} {
    variable counting
    set counting 0
    set code [catch {uplevel 1 $script} result]
    set counting 1
    return -code $code $result
}

# After a pulse miss at a corner, the proxy's least value there rises
# above the missed candidate's proxy, and after a dip or lift miss the
# coupling time's greatest value falls below its figure; after a loop miss
# the row's least predicted margin rises above the missed candidate's.
# Each moved limit holds only candidates with no more Mcc than the missed
# one. Returns the lines that say so.
proc search::after_miss {full missed {level 0}} {
    variable moved
    set lines {}
    foreach corner [lsort -unique [lmap miss $missed {lindex $miss 1}]] {
        set rows [lmap miss $missed { expr {[lindex $miss 1] eq $corner ? [lindex $miss 0] : [continue]} }]
        if {[lsearch -regexp $rows {^pulse_}] >= 0 && [dict exists $full $corner proxy]} {
            set proxy [dict get $full $corner proxy]
            set least [limit pulse_proxy $corner $level]
            if {$least eq "" || $least <= $proxy} {
                lappend moved [list $level $corner pulse_proxy [expr {$proxy * 1.02}]]
                lappend lines [format "proxy at %s at least %.4g, above the missed %.4g, up to Mcc level %d" \
                    $corner [expr {$proxy * 1.02}] $proxy $level]
            }
        }
        if {[lsearch -regexp $rows {^pulse_(dip|lift)}] >= 0 && [dict exists $full $corner tau]} {
            set tau [dict get $full $corner tau]
            set most [limit pulse_tau $corner $level]
            if {$most eq "" || $most >= $tau} {
                lappend moved [list $level $corner pulse_tau [expr {$tau * 0.98}]]
                lappend lines [format "coupling time at %s at most %.4g ps, below the missed %.4g ps, up to Mcc level %d" \
                    $corner [expr {$tau * 0.98}] $tau $level]
            }
        }
        foreach {row key} {loop_phase_margin pm loop_gain_margin gm} {
            if {$row ni $rows || ![dict exists $full $corner loop]} { continue }
            set least Inf
            foreach record [dict get $full $corner loop] {
                lassign [stability::figure $record $key] value how
                if {$how in {measured bound}} { set least [expr {min($least, $value)}] }
            }
            if {$least == Inf} { continue }
            lappend moved [list $level $corner $row [expr {$least + 0.5}]]
            lappend lines [format "%s at %s at least %.4g, above the missed %.4g, up to Mcc level %d" \
                $row $corner [expr {$least + 0.5}] $least $level]
        }
    }
    return $lines
}

# Whether a failing candidate (area, sizing, misses and stage) is closer
# than another: one that failed at a later stage of the search (supply 0,
# proxy 1, small-signal rows 3, loop rows 4, full grid 5, verification 6)
# was judged on more rows, so it is closer; at one stage the lesser sum of
# shortfalls is
proc search::closer {entry other limits} {
    if {$other eq ""} { return 1 }
    set stage [lindex $entry 3]
    set other_stage [lindex $other 3]
    if {$stage ne "" && $other_stage ne "" && $stage != $other_stage} { return [expr {$stage > $other_stage}] }
    return [expr {[shortfall [lindex $entry 2] $limits] < [shortfall [lindex $other 2] $limits]}]
}

# Misses (row, condition and more) of a row at the five corners that
# decide against a candidate: not at a crossing, and not of a pulse proxy,
# which only ranks candidates, nor of a loop row
proc search::corner_misses {contexts misses} {
    lmap miss $misses {
        set condition [lindex $miss 1]
        expr {[dict exists $contexts $condition]
              && !([dict exists $contexts $condition crossing] && [dict get $contexts $condition crossing])
              && [lindex $miss 0] ni {pulse_proxy pulse_tau loop_phase_margin loop_gain_margin} ? $miss : [continue]}
    }
}

# Closest failing candidate so far; each row of its misses is counted,
# so that the rows that bind stand in the sizing's header
proc search::state_closest {stateName sizing found limits {stage 0}} {
    upvar 1 $stateName state
    variable binding
    foreach row [lsort -unique [lmap miss $found {lindex $miss 0}]] {
        if {![info exists binding($row)]} { set binding($row) 0 }
        incr binding($row)
    }
    set entry [list [area $sizing] $sizing $found $stage]
    if {[closer $entry [dict get $state closest] $limits]} {
        dict set state closest $entry
    }
}

# Rows that stopped failing candidates, the most often first, as text
proc search::binding_text {} {
    variable binding
    set pairs [lsort -integer -decreasing -index 1 [lmap row [lsort [array names binding]] { list $row $binding($row) }]]
    if {[llength $pairs] == 0} { return "none" }
    join [lmap pair $pairs { format "%s %d" {*}$pair }] {, }
}

proc search::stack_text {sizing} {
    format "Mn1 %g/%g, Mp1 %g/%g, Mn2 %g/%g, Mp2 %g/%g in %g um fingers, Rbn %g um" \
        [dict get $sizing mn1_w] [dict get $sizing mn1_l] [dict get $sizing mp1_w] [dict get $sizing mp1_l] \
        [dict get $sizing mn2_w] [dict get $sizing mn2_l] [dict get $sizing mp2_w] [dict get $sizing mp2_l] \
        [expr {[dict get $sizing mn1_w] / [dict get $sizing mn1_nf]}] [dict get $sizing rbn_l]
}

proc search::candidate_text {sizing} {
    set text [format "%s, RF %g um, Mcomp %g/%g in %d" [stack_text $sizing] [dict get $sizing rf_l] \
        [dict get $sizing mcomp_w] [dict get $sizing mcomp_l] [dict get $sizing mcomp_nf]]
    if {[dict exists $sizing mcc_nf]} {
        append text [format ", Mcc %g/%g in %d" [dict get $sizing mcc_w] [dict get $sizing mcc_l] [dict get $sizing mcc_nf]]
    } else {
        append text ", no Mcc"
    }
    return $text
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
    if {[dict exists $sizing mcc_nf] && [dict get $sizing mcc_nf] >= 1} {
        lappend groups "Compensation at out" {mcc}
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
