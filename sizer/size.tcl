#!/usr/bin/env tclsh
# ============================================================================
# size.tcl  command line of the sizer
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {tables solve model equations corners footprint search verify} {
    source [file join $root sizer $file.tcl]
}
source [file join $root netlist sizing.tcl]

set options [dict create \
    --tables   [file join $root build tables] \
    --limits   [file join $root signoff tia.limits.toml] \
    --config   [file join $root signoff tia.toml] \
    --fixture  [file join $root benches tia fixture.inc] \
    --dc-bench [file join $root benches tia dc.sp] \
    --out      [file join $root build size] \
    --calibration [file join $root sizer calibration.csv] \
    --pending  [file join $root signoff pending] \
    --incumbent [file join $root sizer tia.sizing] \
    --small-cap $search::small_cap \
    --dc-cap   $search::dc_cap \
    --hold     all \
    --rf-factors $search::rf_factors \
    --cascode-lengths $search::cascode_lengths \
    --models   [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
                   ihp-sg13g2 libs.tech ngspice models]]

# Rows of the predictions file: row name, figure, unit and the key of
# each of the three forms ("" where the form gives none)
set figures {
    gain        ac.zt_dbohm      dBohm  gain       gain       gain
    bandwidth   ac.bw_mhz        MHz    bandwidth  bandwidth  bandwidth
    peaking     ac.peak_db       dB     ""         ""         peaking
    noise       noise.in_rms_na  nA     noise      ""         noise
    slope       dc.slope_min_ohm ohm    slope      ""         slope
    headroom    dc.headroom_mv   mV     ""         ""         headroom
    supply      op.idd_ma        mA     ""         ""         supply
    cin         cin.cin_pf       pF     cin        cin        cin
    cin_fixture cin.cin_fixture_pf pF   cin_fixture cin_fixture cin_fixture
}

proc fail {message} {
    puts stderr "size: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
set sizing_path ""
set problem ""
for {set k 0} {$k < [llength $argv]} {incr k} {
    set option [lindex $argv $k]
    if {$k + 1 >= [llength $argv]} {
        if {$problem eq ""} { set problem "$option needs a value" }
        break
    }
    set value [lindex $argv [incr k]]
    if {$option eq "--evaluate"} {
        set sizing_path $value
    } elseif {[dict exists $options $option]} {
        dict set options $option $value
    } elseif {$problem eq ""} {
        set problem "unknown option $option"
    }
}

# A run that fails leaves no predictions file, not even an earlier one
set out [dict get $options --out]
set predictions [file join $out predictions.csv]
set sized [file join $out tia.sizing]
file delete -force $predictions
if {$sizing_path eq ""} { file delete -force $sized }
if {$problem ne ""} { fail $problem }

# The caps are counts of evaluations over the whole run
foreach {option variable} {--small-cap small_cap --dc-cap dc_cap} {
    set cap [dict get $options $option]
    if {![string is integer -strict $cap] || $cap < 1} {
        fail "$option takes a whole number of at least 1, not '$cap'"
    }
    set search::$variable $cap
}

# Axes of the search that a study narrows: RF's multiples of its least
# length, and the cascode lengths
foreach {option variable least} {--rf-factors rf_factors 1.0 --cascode-lengths cascode_lengths 0.13} {
    set values [dict get $options $option]
    if {[catch {llength $values} count] || $count == 0} {
        fail "$option takes a list of numbers of at least $least, not '$values'"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value < $least} {
            fail "$option takes a list of numbers of at least $least, not '$values'"
        }
    }
    set search::$variable $values
}

# Rows that the search holds: all (the default) judges every condition and
# the loop rows; corners, for a study, judges the rows of the limits file
# at its five corners only, with no crossing and no loop row, which are
# then only reported
set hold [dict get $options --hold]
if {$hold ni {all corners}} { fail "--hold takes all or corners, not '$hold'" }

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# Grid of the dc bench, from its two counts; its two formulas must read as
# the model's grid assumes
proc dc_grid {path} {
    if {![file readable $path]} { error "dc bench: cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach name {decade_points linear_points} {
        if {![regexp -line "^let $name = (\[0-9\]+)\\s*\$" $text -> count($name)]} {
            error "dc bench: $path sets no $name"
        }
    }
    foreach formula {
        {let current[k] = 1e-6 * 10 ^ ((k - 1) / 20)}
        {let current[k] = 1e-3 + 25e-6 * (k - decade_points + 1)}
    } {
        if {[string first $formula $text] < 0} {
            error "dc bench: $path does not step its grid as '$formula'"
        }
    }
    return [model::dc_grid $count(decade_points) $count(linear_points)]
}

if {[catch {
    set limits  [corners::read_limits [dict get $options --limits]]
    set loads   [corners::read_fixture [dict get $options --fixture]]
    set grid    [dc_grid [dict get $options --dc-bench]]
    if {$sizing_path ne ""} {
        set sizing [sizing::read $sizing_path]
    } else {
        set calibration [search::read_calibration [dict get $options --calibration]]
        set coefficients [search::kit_mismatch [dict get $options --models]]
    }
    set kinds   [dict create]
    foreach spec [dict get $limits specs] {
        dict set kinds [dict get $spec name] [corners::kind $spec]
    }
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Evaluation at every corner
# ----------------------------------------------------------------------------
proc corner_figures {context sizing grid loads} {
    set result [model::evaluate $context $sizing $grid]
    set document [equations::evaluate [dict get $result parameters] [dict get $result end Mcomp] $loads]
    set ac [dict get $result ac]
    set two [dict get $result two_pole]
    set fixture [corners::input_load $loads]
    set refined [dict create \
        gain      [expr {20.0 * log10([dict get $ac zt])}] \
        bandwidth [expr {[dict get $ac bandwidth] / 1e6}] \
        peaking   [dict get $ac peak] \
        noise     [expr {[dict get $result noise rms] * 1e9}] \
        slope     [dict get $result dc slope_min] \
        headroom  [expr {[dict get $result dc headroom] * 1e3}] \
        supply    [expr {[dict get $result supply] * 1e3}] \
        cin       [expr {[dict get $result cin] * 1e12}] \
        cin_fixture [expr {$fixture * 1e12}]]
    set two_pole [dict create \
        gain      [expr {20.0 * log10([dict get $two zt])}] \
        bandwidth [expr {[dict get $two bandwidth] / 1e6}] \
        cin       [expr {([dict get $two cin] + [dict get $two cf]) * 1e12}] \
        cin_fixture [expr {$fixture * 1e12}]]
    set equations [dict create \
        gain      [expr {20.0 * log10([dict get $document zt])}] \
        bandwidth [expr {[dict get $document bandwidth] / 1e6}] \
        noise     [expr {[dict get $document noise] * 1e9}] \
        slope     [dict get $document zt_min] \
        cin       [expr {[dict get $document cin] * 1e12}] \
        cin_fixture [expr {$fixture * 1e12}]]
    return [dict create result $result document $document forms \
        [dict create document $equations two_pole $two_pole refined $refined]]
}

set start [clock milliseconds]
if {[catch {
    set specs [corners::read_specs [dict get $options --config]]
    set conditions [corners::conditions $limits $specs]
    if {$hold eq "corners"} {
        set conditions [lmap condition $conditions { expr {[dict get $condition crossing] ? [continue] : $condition} }]
    }
    set tables [dict create]
    set rppds [dict create]
    foreach condition $conditions {
        set process [dict get $condition process]
        set temp [dict get $condition temp]
        foreach device {nmos pmos} {
            if {![dict exists $tables $process,$temp $device]} {
                dict set tables $process,$temp $device \
                    [tables::open_mos [dict get $options --tables] $process sg13_lv_$device $temp]
            }
        }
        if {![dict exists $rppds $temp]} {
            dict set rppds $temp [tables::open_rppd [dict get $options --tables] $temp]
        }
    }
} message]} {
    fail $message
}
set loaded [clock milliseconds]

# One context a condition: its tables, supply and temperature; a crossing
# also names the rows it holds
set contexts [dict create]
foreach condition $conditions {
    set process [dict get $condition process]
    set temp [dict get $condition temp]
    dict set contexts [dict get $condition name] [dict merge $loads [dict create \
        nmos [dict get $tables $process,$temp nmos] pmos [dict get $tables $process,$temp pmos] \
        rppd [dict get $rppds $temp] res [dict get $condition res] vdd [dict get $condition vdd] \
        temp $temp crossing [dict get $condition crossing] rows [dict get $condition rows] \
        corner [dict get $condition corner]]]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
# Rounds of the search: the winner is judged on the full grid at every
# corner, its sigmas join the margins while they move the winner (three
# rounds at most), and the pulse bench runs on its schematic. A candidate
# that misses on the full grid or in the pulse bench is passed over, and a
# pulse miss moves the proxy's limit at that corner past its figure.
proc sigma_rows {spread} {
    dict create gain [dict get $spread gain] bandwidth [dict get $spread bandwidth] \
        noise [dict get $spread noise] overload [dict get $spread slope] \
        headroom [dict get $spread headroom] supply [dict get $spread supply]
}

# Pulse bench at the pulse corners and crossings and the stability check at
# every condition, on the schematic of a candidate; returns every miss as
# row, condition, amplitude or photocurrent, figure, margin and shortfall
proc verification {candidate number} {
    global out root pulse_rows pulse_conditions conditions calibration checks verify_time hold
    set folder [file join $out verify $number]
    file mkdir $folder
    set candidate_path [file join $folder tia.sizing]
    set handle [open $candidate_path w]
    puts -nonewline $handle [search::sizing_text $candidate "sizer/size.tcl, verification $number"]
    close $handle
    set verify_start [clock milliseconds]
    set pulse_figures [verify::run $root $candidate_path [file join $folder runs] $pulse_conditions]
    set records [verify::judge $pulse_figures $pulse_rows $calibration $pulse_conditions]
    set loop_records {}
    if {$hold eq "all"} {
        set loop_records [verify::loop $root $candidate_path [file join $folder loop] $conditions $calibration]
    }
    set verify_time [expr {$verify_time + ([clock milliseconds] - $verify_start) / 1000.0}]
    set missed [concat [verify::misses $records] [verify::misses $loop_records]]
    lappend checks [format "verification %d: %s: %s" $number [search::candidate_text $candidate] \
        [expr {[llength $missed] == 0 ? ($hold eq "all" ? "every pulse and loop row met" : "every pulse row at the five corners met") : [join [lmap miss $missed {
            format "%s %.4g at %s, %s" [lindex $miss 0] [lindex $miss 3] [lindex $miss 1] [lindex $miss 2]}] {, }]}]]
    return $missed
}

set header {}
set missed {}
set checks {}
set records {}
set verify_time 0.0
if {$sizing_path eq ""} {
    if {[catch {
        set pulse_rows [verify::rows [dict get $options --config]]
        set pulse_conditions [verify::conditions $limits $specs]
        search::reset
        if {$hold eq "corners"} {
            set pulse_conditions [lmap condition $pulse_conditions { expr {[dict get $condition crossing] ? [continue] : $condition} }]
            set search::loop_rows {}
        }
        search::configure $contexts $specs
        set sigmas [dict create]
        set excluded {}
        set rounds 0
        set sigma_rounds 0
        set previous {}
        set winner {}
        set capped ""
        while {1} {
            incr rounds
            lassign [search::run $contexts [search::base] $grid $limits $calibration $sigmas $excluded] passed closest capped
            set winner {}
            foreach entry $passed {
                set candidate [lindex $entry 1]
                # after a cap, the full grid only says what the written candidate misses
                if {$capped eq ""} {
                    set full [search::full $contexts $candidate $grid]
                } else {
                    set full [search::uncounted { search::full $contexts $candidate $grid }]
                }
                set found [search::misses $full $limits $calibration $sigmas [search::mcc_level $candidate]]
                if {[llength $found] == 0} {
                    set winner $candidate
                    break
                }
                lappend excluded [search::key $candidate]
                lappend checks [format "full grid: %s missed %s" [search::candidate_text $candidate] \
                    [join [lmap miss $found {format "%s at %s by %.4g" {*}$miss}] {, }]]
                if {[search::closer [list [search::area $candidate] $candidate $found 5] $closest $limits]} {
                    set closest [list [search::area $candidate] $candidate $found 5]
                }
            }
            if {$capped ne "" && $winner ne ""} {
                set closest [list [search::area $winner] $winner {{pulse_verification all 0}} 6]
                set winner {}
            }
            if {$capped ne "" || [llength $passed] == 0} { break }
            if {$winner eq ""} { continue }

            # sigmas of each new winner join the margins, for three rounds at most
            if {$winner ne $previous} {
                set spread [search::uncounted { search::sigmas [dict get $contexts tt] $winner $grid $coefficients }]
                set previous $winner
                if {$sigma_rounds < 3} {
                    incr sigma_rounds
                    set sigmas [sigma_rows $spread]
                    if {[llength [search::misses $full $limits $calibration $sigmas [search::mcc_level $winner]]] > 0} { continue }
                }
            }

            # pulse and loop benches on the schematic; after a miss the same
            # candidate with the next larger Mcc goes first, before any limit
            # moves, where the model holds it
            set candidate $winner
            set winner {}
            while {1} {
                if {$search::counts(verify) >= $search::verify_cap} {
                    set capped "search: the cap of $search::verify_cap verifications is reached"
                    break
                }
                search::count verify
                set verify_missed [verification $candidate $search::counts(verify)]
                if {[llength $verify_missed] == 0} {
                    set winner $candidate
                    break
                }
                lappend excluded [search::key $candidate]
                set closest [list [search::area $candidate] $candidate [lmap miss $verify_missed {
                    list [lindex $miss 0] [lindex $miss 1] [lindex $miss 5]}] 6]
                set level [search::mcc_level $candidate]
                set larger {}
                if {$level + 1 < [llength $search::mcc_levels]} {
                    set larger [search::with_mcc $candidate [expr {$level + 1}]]
                    set larger_full [search::full $contexts $larger $grid]
                    set found [search::misses $larger_full $limits $calibration $sigmas [expr {$level + 1}]]
                    if {[llength $found] > 0 || [search::key $larger] in $excluded} {
                        lappend checks "  the next larger Mcc misses in the model: [join [lmap miss $found {format "%s at %s by %.4g" {*}$miss}] {, }]"
                        set larger {}
                    }
                }
                if {$larger eq ""} {
                    foreach line [search::after_miss $full $verify_missed $level] { lappend checks "  $line" }
                    break
                }
                lappend checks "  the same candidate with the next larger Mcc goes to the next verification"
                set candidate $larger
                set full $larger_full
            }
            if {$winner ne "" || $capped ne ""} { break }
        }
        if {$winner eq ""} {
            if {$closest eq ""} { error "no candidate was evaluated; every stack fails the supply or the pulse proxy" }
            lassign $closest - winner missed stage

            # a closest candidate that met every row but the loop rows in the
            # model gets the pulse and loop benches too, so that its figures
            # stand in the header; a miss there is one of its misses
            set verified {}
            if {$stage == 4 && $search::counts(verify) < $search::verify_cap} {
                search::count verify
                set verified [verification $winner $search::counts(verify)]
                foreach miss $verified {
                    lappend missed [list [lindex $miss 0] [lindex $miss 1] [lindex $miss 5]]
                }
            }

            # A closest candidate that misses a row at the five corners, in
            # the model or in its pulse bench, is worse than the signed-off
            # sizing, which met every row there in its sign-off, so that
            # sizing is written again, with its own misses in the model; the
            # pulse proxies, which only rank candidates, and the loop rows,
            # which the signed-off sizing misses too, decide nothing here
            set full [search::uncounted { search::full $contexts $winner $grid }]
            set judged [search::misses $full $limits $calibration $sigmas [search::mcc_level $winner]]
            set corner_misses [search::corner_misses $contexts [concat $verified $judged]]
            set incumbent [dict get $options --incumbent]
            if {[llength $corner_misses] > 0 && $incumbent ne "none"} {
                lappend checks "the closest candidate missed [join [lsort -unique [lmap miss $corner_misses {lindex $miss 0}]] {, }]\
                    at the five corners in the model or in its verification, which the signed-off sizing $incumbent met in its sign-off;\
                    that sizing is written"
                set winner [sizing::read $incumbent]
                set missed {}
                # every row of the written candidate, not only those of the stage that stopped it
                set full [search::uncounted { search::full $contexts $winner $grid }]
                set judged [search::misses $full $limits $calibration $sigmas [search::mcc_level $winner]]
                set judged [lmap miss $judged { expr {[lindex $miss 0] in {pulse_proxy pulse_tau} ? [continue] : $miss} }]
            }
            set judged_rows [lmap miss $judged { lindex $miss 0 }]
            set missed [concat $judged [lmap miss $missed { expr {[lindex $miss 0] in $judged_rows ? [continue] : $miss} }]]
            set spread [search::uncounted { search::sigmas [dict get $contexts tt] $winner $grid $coefficients }]
        }
        set sizing $winner
        lassign [search::uncounted { search::rf_halved $contexts $sizing }] halved halved_at
        set gain_limit [dict get [corners::spec $limits gain] min]

        lappend header "# search: $rounds rounds, $sigma_rounds with new sigmas; small-signal evaluations\
            $search::counts(small) (cap $search::small_cap), DC solves $search::counts(dc) (cap $search::dc_cap),\
            loop points $search::counts(loop) (cap $search::loop_cap),\
            verifications $search::counts(verify) (cap $search::verify_cap), over the whole run"
        lappend header "# combinations judged: [join [lmap stage {stacks supply proxy scanned small loop} {
            format "%s %d" $stage $search::stages($stage)}] {, }]"
        if {$capped ne ""} { lappend header "# $capped; the closest candidate is written" }
        lappend header "# rows held: $hold; RF multiples [join $search::rf_factors {, }]; cascode lengths [join $search::cascode_lengths {, }] um"
        lappend header "# failing candidates by missed row: [search::binding_text]"
        lappend header "# sigmas at tt: [join [lmap {row value} $sigmas {format "%s %.4g" $row $value}] {, }];\
            output_spread [format %.4g [dict get $spread vout]] V"
        lappend header "# least proxy without Mcc: [join [lmap corner $search::pulse_corners {format "%s %.4g" $corner [search::limit pulse_proxy $corner 0]}] {, }];\
            greatest coupling time: [join [lmap corner $search::pulse_corners {format "%s %.4g ps" $corner [search::limit pulse_tau $corner 0]}] {, }]"
        foreach entry $search::moved {
            lassign $entry level corner row value
            lappend header [format "# moved limit: %s at %s %.4g, for Mcc levels up to %d" $row $corner $value $level]
        }
        lappend header [format "# RF halved: least predicted gain %.2f dBohm at %s against the %g dBohm row%s" $halved $halved_at \
            $gain_limit [expr {$halved >= $gain_limit ? ", which it still meets" : ""}]]
        foreach line $checks { lappend header "# $line" }
        foreach miss $missed {
            lassign $miss row corner short
            lappend header [format "# missed: %s at %s by %.4g" $row $corner $short]
        }
    } message]} {
        fail $message
    }
}

set searched [clock milliseconds]
set names {}
set evaluations [dict create]
if {[catch {
    dict for {name context} $contexts {
        dict set evaluations $name [corner_figures $context $sizing $grid $loads]
        lappend names $name
    }
} message]} {
    fail $message
}
set load_time [expr {($loaded - $start) / 1000.0}]
set elapsed [expr {([clock milliseconds] - $searched) / 1000.0}]
set search_time [expr {($searched - $loaded) / 1000.0}]

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
proc number {value} {
    if {$value eq ""} { return "" }
    return [format %.6g $value]
}

proc form_value {evaluation form key} {
    if {$key eq ""} { return "" }
    set values [dict get $evaluation forms $form]
    if {![dict exists $values $key]} { return "" }
    return [dict get $values $key]
}

# Equations and refined figures of each corner
foreach name $names {
    set evaluation [dict get $evaluations $name]
    set d [dict get $evaluation document]
    set two [dict get $evaluation result two_pole]
    set bias [dict get $evaluation result bias]
    set op [dict get $evaluation result operating]
    puts "corner $name"
    puts [format "  bias            vbn %.4f V, vctl %.4f V; at 1 uA in %.4f V, out %.4f V, n1 %.4f V, p1 %.4f V" \
        [dict get $bias vbn] [dict get $bias vctl] [dict get $op in] [dict get $op out] [dict get $op n1] [dict get $op p1]]
    puts [format "  (6)  Avc        %.2f (ro %.0f ohm)" [dict get $d avc] [dict get $d ro]]
    puts [format "  (1)  Zt         %.1f ohm, %.2f dBohm" [dict get $d zt] [expr {20.0 * log10([dict get $d zt])}]]
    puts [format "  (5)  Rin        %.2f ohm" [dict get $d rin]]
    puts [format "  (7)  Cin        %.4f pF" [expr {[dict get $d cin] * 1e12}]]
    puts [format "  (2)  bandwidth  %.1f MHz" [expr {[dict get $d bandwidth] / 1e6}]]
    puts [format "       r_Comp     %.1f ohm at 5 mA (lambda %.3f 1/V, Vgs - Vt %.3f V)" \
        [dict get $d r_comp] [dict get $d lambda] [dict get $d overdrive]]
    puts [format "  (4)  Zt,min     %.2f ohm" [dict get $d zt_min]]
    puts [format "  (8)  noise      %.1f nA to the bandwidth of (2)" [expr {[dict get $d noise] * 1e9}]]
    puts [format "  two-pole        Gm %.3f mS, ro %.0f ohm, Cin %.4f pF, Cout %.4f pF, Cf %.4f pF: %.2f dBohm, %.1f MHz" \
        [expr {[dict get $two gm] * 1e3}] [dict get $two ro] [expr {[dict get $two cin] * 1e12}] \
        [expr {[dict get $two cout] * 1e12}] [expr {[dict get $two cf] * 1e12}] \
        [expr {20.0 * log10([dict get $two zt])}] [expr {[dict get $two bandwidth] / 1e6}]]
    set refined [dict get $evaluation forms refined]
    puts [format "  refined         %.2f dBohm, %.1f MHz, %.2f dB peaking, %.1f nA, Cin %.4f pF" \
        [dict get $refined gain] [dict get $refined bandwidth] [dict get $refined peaking] \
        [dict get $refined noise] [dict get $refined cin]]
    puts [format "  refined DC      least slope %.2f ohm at %.3f mA, headroom %.1f mV, out %.4f V at 5 mA, supply %.4f mA" \
        [dict get $refined slope] [expr {[dict get $evaluation result dc slope_at] * 1e3}] \
        [dict get $refined headroom] [dict get $evaluation result dc out_end] [dict get $refined supply]]
}

# Lines of the predictions file
set generator [expr {$sizing_path eq "" ? "sizer/size.tcl from its search" : "sizer/size.tcl --evaluate $sizing_path"}]
set lines [list "# Written by $generator; do not edit." \
    "# refined is the nodal model that decides; two_pole its two-node form; document the paper's equations" \
    {*}$header \
    "row,figure,unit,corner,document,two_pole,refined,limit,verdict"]
puts "rows"
set corner_names [lmap corner [dict get $limits corners] { dict get $corner name }]
set crossing_lines {}
foreach spec [dict get $limits specs] {
    set row [dict get $spec name]
    set figure [dict get $spec figure]
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    set limit [corners::limit_text $spec]
    set kind [dict get $kinds $row]
    if {$kind ne "predicted"} {
        lappend lines "$row,$figure,$unit,all,,,,$limit,not predicted: $kind"
        puts [format "  %-16s not predicted: %s" $row $kind]
        continue
    }
    set index [expr {[lsearch -exact $figures $figure] - 1}]
    lassign [lrange $figures [expr {$index + 3}] [expr {$index + 5}]] key_document key_two key_refined
    set results [dict create]
    foreach name $names {
        set evaluation [dict get $evaluations $name]
        set value [form_value $evaluation refined $key_refined]
        set figures_of [list $row $figure $unit $name \
            [number [form_value $evaluation document $key_document]] \
            [number [form_value $evaluation two_pole $key_two]] [number $value]]
        if {$name ni $corner_names} {
            lappend crossing_lines [join [concat $figures_of [list none "no row"]] ,]
            continue
        }
        dict set results $name $value
        set verdict [expr {[corners::meets $spec $value] ? "met" : "missed"}]
        lappend lines [join [concat $figures_of [list $limit $verdict]] ,]
    }
    lassign [corners::worst $spec $results] at value
    set verdict [expr {[corners::meets $spec $value] ? "met" : "missed"}]
    lappend lines [join [list $row $figure $unit "worst $at" "" "" [number $value] $limit $verdict] ,]
    puts [format "  %-16s %s at %s: %s %s (%s)" $row $verdict $at [number $value] $unit $limit]
}

# Own rows at the crossings, judged at the conditions that they name
foreach spec $specs {
    set row [dict get $spec name]
    set held [lmap condition $conditions {
        expr {[dict get $condition crossing] && $row in [dict get $condition rows] ? [dict get $condition name] : [continue]}}]
    if {[llength $held] == 0} { continue }
    set figure [dict get $spec figure]
    set unit [dict get $spec unit]
    set limit [corners::limit_text $spec]
    set index [lsearch -exact $figures $figure]
    if {$index < 0} {
        lappend lines "$row,$figure,$unit,[join $held { }],,,,$limit,not predicted: judged by the pulse bench on the schematic and by the sign-off"
        puts [format "  %-16s not predicted: judged by the pulse bench and the sign-off at %s" $row [join $held {, }]]
        continue
    }
    lassign [lrange $figures [expr {$index + 2}] [expr {$index + 4}]] key_document key_two key_refined
    set results [dict create]
    foreach name $held {
        set evaluation [dict get $evaluations $name]
        set value [form_value $evaluation refined $key_refined]
        dict set results $name $value
        lappend lines [join [list $row $figure $unit $name [number [form_value $evaluation document $key_document]] \
            [number [form_value $evaluation two_pole $key_two]] [number $value] $limit \
            [expr {[corners::meets $spec $value] ? "met" : "missed"}]] ,]
    }
    lassign [corners::worst $spec $results] at value
    set verdict [expr {[corners::meets $spec $value] ? "met" : "missed"}]
    lappend lines [join [list $row $figure $unit "worst $at" "" "" [number $value] $limit $verdict] ,]
    puts [format "  %-16s %s at %s: %s %s (%s)" $row $verdict $at [number $value] $unit $limit]
}
lappend lines {*}$crossing_lines
# Loop margins of the stability check's own rows at each photocurrent, the
# least of each corner, and the worst corner, judged as the check judges
# them. A bound on the gain margin and a held-gates rise stand under figure
# names of their own; a point with neither figure is a comment line.
foreach {row key figure least unit} {
    loop_phase_margin pm stability.pm_deg 45 deg
    loop_gain_margin  gm stability.gm_db  10 dB
} {
    set results [dict create]
    set worsts [dict create]
    foreach name $names {
        set records {}
        dict for {iph margins} [dict get $evaluations $name result loop] {
            set record [dict merge [dict create corner $name iph $iph] $margins]
            lappend records $record
            lassign [stability::figure $record $key] value how
            set where "$name iph=$iph"
            switch $how {
                measured {
                    lappend lines [join [list $row $figure $unit $where "" "" [number $value] "min $least" \
                        [expr {$value >= $least ? "met" : "missed"}]] ,]
                }
                bound {
                    lappend lines [join [list $row stability.gm_bound_db dB $where "" "" [number $value] "min $least" \
                        [expr {$value >= $least ? "met" : "missed"}]] ,]
                }
                held {
                    set rise [dict get $record held]
                    lappend lines [join [list $row stability.held_db dB $where "" "" [number $rise] \
                        "max $stability::held_limit" [expr {$rise <= $stability::held_limit ? "met" : "missed"}]] ,]
                }
                default {
                    lappend lines "# $row at $where: [stability::note $record], so it is not measured"
                }
            }
        }
        set worst [stability::worst $records $key $stability::currents]
        dict set worsts $name $worst
        if {[dict get $worst value] eq ""} { continue }
        dict set results $name [dict get $worst value]
        set written [expr {[dict get $worst how] eq "bound" ? "stability.gm_bound_db" : $figure}]
        lappend lines [join [list $row $written $unit $name "" "" [number [dict get $worst value]] "min $least" \
            [expr {[stability::meets $worst $least] ? "met" : "missed"}]] ,]
    }
    set at ""
    dict for {name value} $results {
        if {$at eq "" || $value < [dict get $results $at]} { set at $name }
    }
    set verdict met
    dict for {name worst} $worsts {
        if {![stability::meets $worst $least]} { set verdict missed }
    }
    if {$at eq ""} {
        puts [format "  %-16s %s, no figure at any corner (judged by checks/stability.tcl)" $row $verdict]
        continue
    }
    set value [dict get $results $at]
    lappend lines [join [list $row $figure $unit "worst $at" "" "" [number $value] "min $least" $verdict] ,]
    puts [format "  %-16s %s at %s: %s %s (min %g, judged by checks/stability.tcl)" $row $verdict $at [number $value] $unit $least]
}
# Mn2's region at rest and at 5 mA at every condition
foreach name $names {
    foreach {point title} {rest "at rest" end "at 5 mA"} {
        lassign [dict get $evaluations $name result mn2 $point] vds vdsat
        lappend lines [join [list mn2_$point model.mn2_vds_mv mV $name "" "" [number [expr {$vds * 1e3}]] \
            [format "vdsat %.1f mV" [expr {$vdsat * 1e3}]] [expr {$vds >= $vdsat ? "saturation" : "triode"}]] ,]
    }
}
foreach {row figure unit key_document key_two key_refined} $figures {
    if {$row ni {cin cin_fixture}} { continue }
    foreach name $names {
        set evaluation [dict get $evaluations $name]
        lappend lines [join [list $row $figure $unit $name \
            [number [form_value $evaluation document $key_document]] \
            [number [form_value $evaluation two_pole $key_two]] \
            [number [form_value $evaluation refined $key_refined]] none "no row"] ,]
    }
}

file mkdir $out
set handle [open $predictions.tmp w]
puts $handle [join $lines "\n"]
close $handle
file rename -force $predictions.tmp $predictions
puts [format "size: %d conditions in %.1f s after %.1f s of loading tables, %s" \
    [llength $names] $elapsed $load_time $predictions]

# ----------------------------------------------------------------------------
# Sizing of the search
# ----------------------------------------------------------------------------
if {$sizing_path eq ""} {
    set handle [open $sized.tmp w]
    puts -nonewline $handle [search::sizing_text $sizing "sizer/size.tcl from its search"]
    close $handle
    file rename -force $sized.tmp $sized
    puts "size: [lindex $header 0]"
    puts "size: [lindex $header 1]"
    puts [format "size: search in %.1f s, of which %.1f s in the pulse bench" $search_time $verify_time]
    foreach line [lrange $header 2 end] { puts "size: $line" }
    puts [format "size: %.1f um2 predicted cell area, %s" [search::area $sizing] $sized]

    # a missed row must stand in the pending list, as tia:spec:ROW,
    # stretch:ROW or sizer:ROW
    set listed {}
    if {[file readable [dict get $options --pending]]} {
        set handle [open [dict get $options --pending] r]
        foreach line [split [read $handle] "\n"] { lappend listed [lindex [split [string trim $line]] 0] }
        close $handle
    }
    set unlisted {}
    foreach miss $missed {
        lassign $miss row corner short
        puts [format "size: missed %s at %s by %.4g" $row $corner $short]
        if {"tia:spec:$row" ni $listed && "stretch:$row" ni $listed && "sizer:$row" ni $listed
                && "stability:$row" ni $listed} {
            lappend unlisted $row
        }
    }
    if {[llength $unlisted] > 0} {
        puts stderr "size: no candidate meets every row, and [join [lsort -unique $unlisted] {, }] not in [dict get $options --pending]"
        exit 1
    }
}
