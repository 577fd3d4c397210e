# ============================================================================
# search.test  search of the sizer: window, margins, caps, infeasible rows
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build test search]
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
file delete -force $folder
file mkdir $folder
foreach file {tables solve model equations corners footprint search} {
    source [file join $root sizer $file.tcl]
}
source [file join $root netlist sizing.tcl]
source [file join $root tests bench.tcl]

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set limits [corners::read_limits [file join $root signoff tia.limits.toml]]

# ----------------------------------------------------------------------------
# Mcomp window
# ----------------------------------------------------------------------------
# The DC rows stand in as a table of passing finger counts, so that the
# scan and the bisection are seen alone
proc with_window {passing script} {
    set ::window_passing $passing
    rename search::dc_rows search::dc_rows_model
    proc search::dc_rows {contexts sizing grid limits calibration sigmas {level 0}} {
        if {[dict get $sizing mcomp_nf] in $::window_passing} { return [list {} {}] }
        return [list [list [list overload ss_rbcs 1.0]] {}]
    }
    set code [catch {uplevel 1 $script} result]
    rename search::dc_rows {}
    rename search::dc_rows_model search::dc_rows
    return -code $code $result
}

# A window from 13 to 24 fingers and another from 40 up: the bisection
# between the failing 10 and the passing 20 finds 13
test search-window-1 {a failing narrow width, a window, a failing span, a wider pass} -body {
    with_window {13 14 15 16 17 18 19 20 21 22 23 24 40} {
        search::comp_window {} [search::base] 0.25 {} $limits {} {}
    }
} -result {13 20 40}

# Not monotonic the other way: 5 passes, 10 and 20 fail, 30 passes; the
# bisection below 5 finds nothing narrower
test search-window-2 {a passing narrow width, a failing span, a wider pass} -body {
    with_window {5 30 31 32} { search::comp_window {} [search::base] 0.25 {} $limits {} {} }
} -result {5 30}

test search-window-3 {a window that opens between two coarse steps} -body {
    with_window {10 20 6 7 8 9} { search::comp_window {} [search::base] 0.25 {} $limits {} {} }
} -result {6 10 20}

test search-window-none {a length with no window gives an empty list} -body {
    with_window {} { search::comp_window {} [search::base] 0.25 {} $limits {} {} }
} -result {}

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
set calibration [dict create \
    bandwidth [dict create tt [dict create model_error 10 model_error_pct 2.0 extracted_shift -80 extracted_shift_pct -20.0]] \
    noise     [dict create tt [dict create model_error -4 model_error_pct -3.0 extracted_shift -20 extracted_shift_pct -15.0]] \
    gain      [dict create tt [dict create model_error -0.01 model_error_pct "" extracted_shift 0.5 extracted_shift_pct ""]]]

# bandwidth (min) at 400 MHz: the model flatters by 2 % and the layout
# takes 20 %: 8 + 80 MHz, and 3 sigma of 2 MHz
test search-margin-min {a min row adds a flattering model error and a hurting shift} -body {
    format %.3f [search::margin $calibration {bandwidth 2.0} bandwidth min tt 400.0]
} -result 94.000

# noise (max) at 150 nA: the model reads 3 % low, 4.5 nA; the shift lowers
# noise and earns nothing
test search-margin-max {a max row adds a low model error, not a helping shift} -body {
    format %.3f [search::margin $calibration {} noise max tt 150.0]
} -result 4.500

test search-margin-db {a dB row takes its errors as they stand} -body {
    format %.3f [search::margin $calibration {gain 0.1} gain min tt 60.0]
} -result 0.300

test search-misses {a row just inside its margin holds, one just past misses} -body {
    set inside [dict create tt [dict create bandwidth [expr {150.0 / 0.78 + 0.01}]]]
    set past [dict create tt [dict create bandwidth [expr {150.0 / 0.78 - 0.01}]]]
    list [llength [search::misses $inside $limits $calibration {}]] \
         [lindex [search::misses $past $limits $calibration {}] 0 0]
} -result {0 bandwidth}

# 15 MHz short of the 150 MHz least bandwidth is a tenth of the limit
test search-shortfall {a miss counts over the least value of its row} -body {
    format %.6f [search::shortfall [list [list bandwidth tt 15.0]] $limits]
} -result 0.100000

test search-calibration-garbled {a garbled calibration file fails} -body {
    set text [read_file [file join $root sizer calibration.csv]]
    search::read_calibration [write calibration.csv [regsub {62\.\d+} $text 6x.1]]
} -returnCodes error -match glob -result {*cannot read '6x.1'*}

# ----------------------------------------------------------------------------
# Caps and grids
# ----------------------------------------------------------------------------
test search-cap {the evaluation past the cap fails} -body {
    search::reset
    set search::counts(small) [expr {$search::small_cap - 1}]
    search::count small
    set code [catch {search::count small} message]
    search::reset
    list $code $message
} -result {1 {search: the cap of 8000 small evaluations is reached}}

test search-grid {the reduced grid keeps the points about 5 mA} -body {
    set grid [model::dc_grid 61 161]
    set reduced [search::reduced_grid $grid]
    list [expr {[llength $reduced] < 80}] [expr {[lrange $grid end-2 end] eq [lrange $reduced end-2 end]}] \
        [expr {[lindex $reduced 0] >= 1e-5}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Model with the device tables
# ----------------------------------------------------------------------------
set tables [file join $root build tables]
set loads [corners::read_fixture [file join $root benches tia fixture.inc]]
set context [dict merge $loads [dict create \
    nmos [tables::open_mos $tables tt sg13_lv_nmos] pmos [tables::open_mos $tables tt sg13_lv_pmos] \
    rppd [tables::load_rppd [file join $tables rppd.csv]] res typ vdd 1.2]]
set contexts [dict create tt $context]
set hand [sizing::read [file join $root tests cases sizing_valid.sizing]]

# The closed form of RF, evaluated by the nodal model, lands on its target
test search-rf {RF from the loaded gain gives the target gain} -body {
    set length [search::rf_length $contexts $hand 58.0]
    set sized [dict replace $hand rf_l $length]
    set gain [dict get [lindex [search::small $context $sized] 0] gain]
    list [expr {abs($gain - 58.0) < 0.2}] [expr {$length < [dict get $hand rf_l]}]
} -result {1 1}

# The gain with RF halved, as the sizer predicts it, against the fault run
# of a whole sign-off outside CI of the attempt study/attempts/rf_150.sizing
# ("Sizing of the tia", section 10): 54.8933 dBohm at ss_rbcs after
# extraction. The model gives 53.62 dBohm there; a tolerance of 2 dB holds
# that and catches an RF halved twice over (about 6 dB) or a missed halving
test search-rf-halved-signoff {the predicted gain with RF halved against the sign-off's fault run} -body {
    set specs [corners::read_specs [file join $root signoff tia.toml]]
    foreach condition [corners::conditions $limits $specs] {
        if {[dict get $condition name] eq "ss_rbcs"} { set ss $condition }
    }
    set ss_context [dict merge $loads [dict create \
        nmos [tables::open_mos $tables ss sg13_lv_nmos [dict get $ss temp]] \
        pmos [tables::open_mos $tables ss sg13_lv_pmos [dict get $ss temp]] \
        rppd [tables::open_rppd $tables [dict get $ss temp]] res [dict get $ss res] vdd [dict get $ss vdd] \
        temp [dict get $ss temp] crossing 0 rows {} corner ss_rbcs]]
    set attempt [sizing::read [file join $root study attempts rf_150.sizing]]
    lassign [search::rf_halved [dict create ss_rbcs $ss_context] $attempt] halved at
    set whole [dict get [lindex [search::small $ss_context $attempt 0] 0] gain]
    list $at [expr {abs($halved - 54.8933) < 2.0}] [expr {$whole - $halved > 4.0}] [format %.2f $halved]
} -result {ss_rbcs 1 1 53.62}

# Mcomp's capacitances set the bandwidth, and the noise is integrated to
# it: the same stack passes noise at 200 nA with the wide Mcomp only
test search-noise-wider {a stack that passes noise only with the wider Mcomp} -body {
    set stack [dict replace $hand rf_l 3.0]
    set narrow [search::set_mos $stack mcomp 10 10 0.5]
    set wide [search::set_mos $stack mcomp 40 10 0.5]
    set figures [dict create tt [dict create noise [dict get [lindex [search::small $context $narrow] 0] noise]]]
    set wide_figures [dict create tt [dict create noise [dict get [lindex [search::small $context $wide] 0] noise]]]
    list [llength [search::misses $figures $limits {} {}]] [llength [search::misses $wide_figures $limits {} {}]]
} -result {1 0}

# A cap reached inside the search ends it with the closest candidate and
# the cap's message, not with an error
test search-cap-closest {a reached cap returns the closest candidate} -body {
    search::reset
    set saved [list $search::dc_cap $search::pulse_corners $search::dc_corners]
    set search::dc_cap 5
    set search::pulse_corners {tt}
    set search::dc_corners {tt}
    array set search::proxy_least {tt 0.0}
    array set search::tau_most {tt 1000.0}
    set code [catch {search::run $contexts [search::base] [model::dc_grid 61 161] $limits {} {} {} [open /dev/null w]} result]
    lassign $saved search::dc_cap search::pulse_corners search::dc_corners
    search::reset
    lassign $result passed closest capped
    # 66: the 33 keys and values of a sizing
    list $code $capped [llength [lindex $closest 1]] [expr {$search::counts(dc) == 0}]
} -result {0 {search: the cap of 5 dc evaluations is reached} 66 1}

# The kit's coefficients, and the spread of the output at rest against the
# 1.29 mV sigma of the 30 mismatch seeds of the sign-off of the hand sizing
test search-sigma {the predicted spread of vout at rest} -body {
    set coefficients [search::kit_mismatch [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]]
    set spread [search::sigmas $context $hand [model::dc_grid 61 161] $coefficients]
    list [dict get $coefficients nmos vth] [dict get $coefficients rppd] \
        [expr {abs([dict get $spread vout] - 1.29e-3) < 0.15 * 1.29e-3}]
} -result {0.0039 0.015 1}

test search-kit-missing {a missing kit file fails} -body {
    search::kit_mismatch [file join $folder nokit]
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------------
# Conditions, loop rows and Mcc
# ----------------------------------------------------------------------------
# Stand-in contexts: two corners and a cold crossing of ss_rbcs that holds
# overload_cold and pulse_lift_cold
proc with_crossing {script} {
    global root
    set contexts [dict create tt {res typ} ss_rbcs {res bcs} \
        ss_rbcs_m40c {res bcs crossing 1 rows {overload_cold pulse_lift_cold} corner ss_rbcs}]
    set names {crossings crossing_rows bases counterparts dc_corners pulse_corners loop_order}
    set saved [lmap name $names { set search::$name }]
    search::reset
    search::configure $contexts [corners::read_specs [file join $root signoff tia.toml]]
    set code [catch {uplevel 1 $script} result]
    foreach name $names value $saved { set search::$name $value }
    search::reset
    return -code $code $result
}

test search-configure {a crossing holds its own rows, each with the row of its figure as counterpart} -body {
    with_crossing {
        list $search::crossing_rows [search::base_row overload_cold] [search::base_row pulse_lift_cold] \
            [search::base_row gain] $search::pulse_corners $search::dc_corners
    }
} -result {{overload_cold slope min 10} overload pulse_lift gain {ss_rbcs ss_rbcs_m40c} {ss_rbcs ss_rbcs_m40c}}

test search-crossing-rows {a crossing judges its own row and not the gain; a corner the other way} -body {
    with_crossing {
        set figures [dict create ss_rbcs {gain 50 slope 9} ss_rbcs_m40c {gain 50 slope 9}]
        lsort [lmap miss [search::misses $figures $limits {} {}] { join [lrange $miss 0 1] @ }]
    }
} -result {gain@ss_rbcs overload@ss_rbcs overload_cold@ss_rbcs_m40c}

test search-crossing-margin {a crossing with no record takes its counterpart's at its own corner} -body {
    with_crossing {
        set calibration [dict create overload [dict create ss_rbcs [dict create model_error 0.5 model_error_pct "" \
            extracted_shift -0.6 extracted_shift_pct ""]]]
        list [search::margin $calibration {overload 0.1} overload_cold min ss_rbcs_m40c 10.0] \
            [search::margin $calibration {} overload_cold min ss_rwcs 10.0]
    }
} -match glob -result {1.4* 0.0}

# Two points of one corner: each just inside or just past 45 degrees, a
# held point just past its 2.3 dB, and a point with no figure
proc loop_record {iph pm gm {held {}}} {
    dict create corner ff_rwcs iph $iph pm $pm fc [expr {$pm eq "" ? "" : 1e9}] gm $gm \
        f180 [expr {$gm eq "" ? "" : 1e10}] held $held held_hz [expr {$held eq "" ? "" : 1e9}] \
        peak -1 fpeak 1e3 last -40 fall 20
}

test search-loop-short {loop rows just inside and just past their limits, in both orders} -body {
    set inside [loop_record 1m 45.01 10.01]
    set past [loop_record 5m 44.99 9.99]
    list [expr {[search::loop_short [list $inside $past] loop_phase_margin pm ff_rwcs {} 0] > 0}] \
        [expr {[search::loop_short [list $past $inside] loop_phase_margin pm ff_rwcs {} 0] > 0}] \
        [expr {[search::loop_short [list $inside] loop_phase_margin pm ff_rwcs {} 0] > 0}] \
        [expr {[search::loop_short [list $inside $past] loop_gain_margin gm ff_rwcs {} 0] > 0}] \
        [expr {[search::loop_short [list $inside] loop_gain_margin gm ff_rwcs {} 0] > 0}]
} -result {1 1 0 1 0}

test search-loop-held {a point below 0 dB passes the phase row on a held rise under 2.3 dB only} -body {
    set low [loop_record 5m "" 20 2.29]
    set high [loop_record 5m "" 20 2.31]
    set none [dict merge [loop_record 5m "" ""] {last 5 fall ""}]
    list [expr {[search::loop_short [list $low] loop_phase_margin pm ff_rwcs {} 0] > 0}] \
        [expr {[search::loop_short [list $high] loop_phase_margin pm ff_rwcs {} 0] > 0}] \
        [search::loop_short [list $none] loop_gain_margin gm ff_rwcs {} 0]
} -result {0 1 Inf}

test search-closer {a later stage is closer, and at one stage the smaller shortfall, in both orders} -body {
    set early [list 1000 {} {{gain tt 0.01}} 1]
    set late [list 2000 {} {{gain tt 5.0}} 4]
    set small [list 2000 {} {{gain tt 1.0}} 4]
    list [search::closer $late $early $limits] [search::closer $early $late $limits] \
        [search::closer $small $late $limits] [search::closer $late $small $limits] [search::closer $early {} $limits]
} -result {1 0 1 0 1}

test search-mcc-levels {Mcc of each level on a sizing and read back; a size off the levels fails} -body {
    set sizing [search::base]
    set levels [lmap level {0 1 2 3} { search::mcc_level [search::with_mcc $sizing $level] }]
    list $levels [dict exists [search::with_mcc [search::with_mcc $sizing 2] 0] mcc_w] \
        [catch {search::mcc_level [dict merge $sizing {mcc_w 9 mcc_l 1 mcc_nf 3}]} message] $message
} -result {{0 1 2 3} 0 1 {search: Mcc 9/1/3 is none of the search's levels}}

# ----------------------------------------------------------------------------
# Pulse proxy
# ----------------------------------------------------------------------------
# The hand sizing at ss_rbcs and 5 mA: the proxy against |v(out)/v(in)| of
# an AC run at 1 kHz, and the coupling time against Mcomp's Cgs over the
# gm of Mn1 and Mp1 from the same operating point
test search-proxy-ngspice {proxy and coupling time within 5 % of an AC and op run} -body {
    set slow [dict merge $context [dict create nmos [tables::open_mos $tables ss sg13_lv_nmos] \
        pmos [tables::open_mos $tables ss sg13_lv_pmos] res bcs]]
    lassign [search::five_ma $slow $hand] devices bias x
    set netlist [file join $folder proxy tia.spice]
    file mkdir [file dirname $netlist]
    exec tclsh [file join $root netlist tia.tcl] [file join $root tests cases sizing_valid.sizing] $netlist
    set run [bench::corner_run tests/cases/proxy_gain.sp $netlist [file join $folder proxy run] ss bcs]
    set proxy [search::proxy $slow $devices $bias $x]
    set tau [search::tau $slow $devices $bias $x]
    puts [format "      proxy %.4f against %.4f, coupling time %.2f against %.2f ps" \
        $proxy [dict get $run proxy] $tau [dict get $run tau_ps]]
    list [expr {abs($proxy / [dict get $run proxy] - 1.0) < 0.05}] [expr {abs($tau / [dict get $run tau_ps] - 1.0) < 0.05}]
} -result {1 1}

# A pulse miss raises the least proxy above the candidate's figure, and a
# lift miss also lowers the greatest coupling time below its figure
test search-after-miss {limits move past the missed candidate, each by its rows} -body {
    search::reset
    set full [dict create ss_rbcs {proxy 2.5 tau 18.0} ss_rwcs {proxy 1.5 tau 25.0}]
    search::after_miss $full {{pulse_lift ss_rbcs 5m 1.1 0 0.1} {pulse_undershoot ss_rwcs 5m 16 0 1}}
    set result [list [search::limit pulse_proxy ss_rbcs 0] [search::limit pulse_tau ss_rbcs 0] \
        [search::limit pulse_proxy ss_rwcs 0] [search::limit pulse_tau ss_rwcs 0]]
    search::reset
    set result
} -result {2.55 17.64 2.0 20.0}

# A limit moved by a miss at one Mcc level holds candidates with no more
# Mcc, and leaves those with more free, in both orders of two misses
test search-after-miss-level {a moved limit holds only up to the missed candidate's Mcc level} -body {
    set result {}
    foreach order {{1 2} {2 1}} {
        search::reset
        foreach level $order {
            set proxy [expr {$level == 1 ? 2.5 : 2.2}]
            search::after_miss [dict create ss_rbcs [dict create proxy $proxy tau 10.0]] \
                {{pulse_undershoot ss_rbcs 5m 16 0 1}} $level
        }
        lappend result [lmap level {0 1 2 3} { search::limit pulse_proxy ss_rbcs $level }]
    }
    search::reset
    set result
} -result {{2.55 2.55 2.244 2.0} {2.55 2.55 2.244 2.0}}

# A loop miss raises the row's least predicted margin half a degree above
# the candidate's least one at that corner
test search-after-miss-loop {a loop miss raises the least margin above the missed one} -body {
    search::reset
    set records {{corner ff_rwcs iph 1m pm 47.0 fc 1e9 gm 12 f180 1e10 held {} held_hz {} last -40 fall 20}
                 {corner ff_rwcs iph 5m pm 52.0 fc 1e9 gm 11 f180 1e10 held {} held_hz {} last -40 fall 20}}
    search::after_miss [dict create ff_rwcs [dict create loop $records]] {{loop_phase_margin ff_rwcs 1m 47 0 1}} 0
    set result [list [search::limit loop_phase_margin ff_rwcs 0] [search::limit loop_phase_margin ff_rwcs 1] \
        [search::limit loop_phase_margin tt 0] [search::limit loop_gain_margin ff_rwcs 0]]
    search::reset
    set result
} -result {47.5 45 45 10}

# A limit that the missed candidate meets exactly still moves past it
test search-after-miss-equal {a lift miss at the greatest coupling time lowers it} -body {
    search::reset
    set search::tau_most(ss_rbcs) 20.0
    set search::proxy_least(ss_rbcs) 2.5
    search::after_miss [dict create ss_rbcs {proxy 2.5 tau 20.0}] {{pulse_lift ss_rbcs 5m 1.1 0 0.1}}
    set result [list [search::limit pulse_tau ss_rbcs 0] [search::limit pulse_proxy ss_rbcs 0]]
    search::reset
    set result
} -result {19.6 2.55}

# The proxy floor stands on a table: the proxy is a tenth of the finger
# count and the coupling time the count itself
proc with_floor {least most script} {
    rename search::proxy_solve search::proxy_solve_model
    proc search::proxy_solve {context sizing} {
        set n [dict get $sizing mcomp_nf]
        return [dict create proxy [expr {$n / 10.0}] tau [expr {double($n)}]]
    }
    search::reset
    set search::proxy_least(ss_rbcs) $least
    set search::tau_most(ss_rbcs) $most
    set code [catch {uplevel 1 $script} result]
    rename search::proxy_solve {}
    rename search::proxy_solve_model search::proxy_solve
    search::reset
    return -code $code $result
}

test search-floor {the least count that meets the proxy, with the coupling time there} -body {
    set contexts_slow [dict create ss_rbcs {}]
    list [with_floor 2.0 20.0 { search::proxy_floor $contexts_slow [search::base] 0.13 $limits {} {} }] \
         [with_floor 2.05 20.0 { search::proxy_floor $contexts_slow [search::base] 0.13 $limits {} {} }] \
         [with_floor 2.0 19.5 { search::proxy_floor $contexts_slow [search::base] 0.13 $limits {} {} }] \
         [with_floor 4.5 99 { search::proxy_floor $contexts_slow [search::base] 0.13 $limits {} {} }]
} -result {{20 1} {21 0} {20 0} {}}

# ----------------------------------------------------------------------------
# Worst of several sizings in the calibration file
# ----------------------------------------------------------------------------
proc calibration_pair {first second} {
    set lines [list "# Written by sizer/calibrate.tcl for search.test" \
        "sizing,row,corner,unit,amplitude,refined,schematic,extracted,model_error,model_error_pct,extracted_shift,extracted_shift_pct"]
    foreach record [list $first $second] {
        lassign $record name model shift
        lappend lines "$name,bandwidth,tt,MHz,,400,400,300,$model,$model,$shift,$shift"
        lappend lines "$name,noise,tt,nA,,100,100,90,[expr {-$model}],[expr {-$model}],$shift,$shift"
        lappend lines "$name,pulse_lift,ss_rbcs,%,5m,,0.8,0.9,,,[expr {$shift / -100.0}],"
    }
    search::read_calibration [write pair.csv [join $lines \n]\n]
}

test search-calibration-worst {the hurting error and shift over two sizings, in both orders} -body {
    set pairs {}
    foreach order {{{A 1.0 -20.0} {B 3.0 -10.0}} {{B 3.0 -10.0} {A 1.0 -20.0}}} {
        set calibration [calibration_pair {*}$order]
        lappend pairs [list [dict get $calibration bandwidth tt model_error_pct] \
            [dict get $calibration bandwidth tt extracted_shift_pct] \
            [dict get $calibration noise tt model_error_pct] \
            [dict get $calibration pulse_lift ss_rbcs extracted_shift]]
    }
    set pairs
} -result {{3.0 -20.0 -3.0 0.2} {3.0 -20.0 -3.0 0.2}}

# ----------------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------------
# The comment lines of the written file, banner and rules included, are
# those of the committed sizing apart from the generator line
proc comment_lines {text} {
    lsearch -all -inline -glob [lrange [split $text \n] 1 end] "#*"
}

test search-sizing-text {the written sizing keeps the committed header and rules} -body {
    set path [file join $root sizer tia.sizing]
    set committed [comment_lines [read_file $path]]
    set written [comment_lines [search::sizing_text [sizing::read $path] "a test"]]
    expr {$written eq $committed ? "same" : "written:\n[join $written \n]\ncommitted:\n[join $committed \n]"}
} -result same

test search-sizing-text-mcc {Mcc's keys are written in a group of their own only where it has fingers} -body {
    set sizing [sizing::read [file join $root tests cases sizing_mcc_200.sizing]]
    set with [search::sizing_text $sizing "a test"]
    set without [search::sizing_text [dict remove $sizing mcc_w mcc_l mcc_nf] "a test"]
    set path [write mcc.sizing $with]
    list [regexp -line {^# Compensation at out$} $with] [regexp -line {^mcc_nf +8$} $with] \
        [regexp {mcc|Compensation} $without] [expr {[sizing::read $path] eq $sizing}]
} -result {1 1 0 1}

# ----------------------------------------------------------------------------
# A specification that no candidate meets
# ----------------------------------------------------------------------------
# 5 GHz of bandwidth: the closest candidate is written with its misses
# (bandwidth, and noise and peaking, which grow with it), and the run fails while
# they are not on the pending list. Both runs stop at caps of 300
# evaluations, a tenth of make size's, because a whole search to the full
# caps takes over a CPU-minute and make size has already run one.
set impossible [write limits.toml [string map {"min    = 150" "min    = 5000"} \
    [read_file [file join $root signoff tia.limits.toml]]]]

# The closest candidate misses the bandwidth at the five corners, so the
# signed-off sizing is written again; it misses the bandwidth too
test search-infeasible {the signed-off sizing after a closest that misses at the five corners, with a failing exit} -body {
    set out [file join $folder infeasible]
    set code [catch {exec tclsh [file join $root sizer size.tcl] --limits $impossible \
        --pending [write pending ""] --out $out --small-cap 300 --dc-cap 300} message]
    set text [read_file [file join $out predictions.csv]]
    set written [sizing::read [file join $out tia.sizing]]
    set signed [sizing::read [file join $root sizer tia.sizing]]
    list $code [expr {[lsort -stride 2 $written] eq [lsort -stride 2 $signed]}] [regexp {that sizing is written} $text] \
        [regexp {# missed: bandwidth at \S+ by} $text] [string match "*bandwidth*not in*" $message]
} -result {1 1 1 1 1}

test search-cap-option {a cap that is not a whole number fails before the search} -body {
    set code [catch {exec tclsh [file join $root sizer size.tcl] --dc-cap 3e2 --out [file join $folder cap]} message]
    list $code $message
} -result {1 {size: --dc-cap takes a whole number of at least 1, not '3e2'}}

# With no signed-off sizing to fall back on, the closest candidate of the
# search is written. Every row is judged on it, so it also misses the
# overload and the coupling time; all its misses are listed here. The run
# holds the five corners only, as a study does, so no crossing and no loop
# row is judged, and the predictions list no crossing
test search-infeasible-listed {a listed miss lets the closest pass; a study run judges the five corners} -body {
    set out [file join $folder listed]
    set code [catch {exec tclsh [file join $root sizer size.tcl] --limits $impossible --hold corners --incumbent none \
        --pending [write pending "tia:spec:bandwidth  5 GHz is out of reach\ntia:spec:noise  at 5 GHz\nstretch:peaking_low  at 5 GHz\ntia:spec:overload  at 5 GHz\nsizer:pulse_proxy  at 5 GHz\nsizer:pulse_tau  at 5 GHz\ntia:spec:overload_cold  at 5 GHz\nstability:loop_phase_margin  at 5 GHz\nstability:loop_gain_margin  at 5 GHz\n"] --out $out \
        --small-cap 300 --dc-cap 300} message]
    set text [read_file [file join $out predictions.csv]]
    list $code [file exists [file join $out tia.sizing]] [regexp {# rows held: corners;} $text] \
        [regexp {_m40c|_125c} $text] [regexp {# missed: loop_} $text]
} -result {0 1 1 0 0}

# Misses that decide against a closest candidate: a row at a corner, from
# the model or the pulse bench; not one at a crossing, nor a proxy or a
# loop row at a corner
test search-corner-misses {rows at the five corners decide, crossings, proxies and loop rows do not} -body {
    set contexts [dict create tt {res typ crossing 0} ss_rbcs {res bcs} ss_rbcs_m40c {res bcs crossing 1 corner ss_rbcs}]
    search::corner_misses $contexts {
        {peaking_low tt 0.01} {overload_cold ss_rbcs_m40c 1.0} {pulse_proxy ss_rbcs 0.2} {pulse_tau tt 1.0}
        {loop_phase_margin ss_rbcs 2.0} {pulse_undershoot ss_rbcs 5m 16.3 0.2 1.5} {pulse_lift ss_rbcs_m40c 5m 1.0 0.1 0.1}
        {gain ff_rwcs 0.1}
    }
} -result {{peaking_low tt 0.01} {pulse_undershoot ss_rbcs 5m 16.3 0.2 1.5}}

# Options of a study: each list number at its least passes the parse, one
# just under it, a garbled list and an unknown hold fail before the search
test search-study-options {axes just under their least values, garbled or unknown, fail} -body {
    set results {}
    foreach {option value} {--rf-factors 0.99 --cascode-lengths 0.129 --rf-factors {1 x} --rf-factors {}
                             --cascode-lengths 0.13,0.18 --hold some} {
        catch {exec tclsh [file join $root sizer size.tcl] $option $value --out [file join $folder study]} message
        lappend results $message
    }
    join $results \n
} -result {size: --rf-factors takes a list of numbers of at least 1.0, not '0.99'
size: --cascode-lengths takes a list of numbers of at least 0.13, not '0.129'
size: --rf-factors takes a list of numbers of at least 1.0, not '1 x'
size: --rf-factors takes a list of numbers of at least 1.0, not ''
size: --cascode-lengths takes a list of numbers of at least 0.13, not '0.13,0.18'
size: --hold takes all or corners, not 'some'}

# ----------------------------------------------------------------------------
# Cascode length axis
# ----------------------------------------------------------------------------
# Two stacks that differ only in the cascode length, 0.13 and 0.25 um. The
# supply, RF and the pulse proxy stand in as passing, and the Mcomp scan
# as a pass whose area is the stack's least area plus a growth of each
# cascode length, so that the search's choice over the axis is seen alone
proc with_cascodes {lengths growths script} {
    set names {stack_lengths cascode_lengths finger_widths stack_widths p_ratios cascode_ratios rbn_lengths rf_factors}
    set saved [lmap name $names { set search::$name }]
    lassign {{0.25} {10} {100} {0.75} {1} {8} {1}} search::stack_lengths search::finger_widths \
        search::stack_widths search::p_ratios search::cascode_ratios search::rbn_lengths search::rf_factors
    set search::cascode_lengths $lengths
    set ::cascode_growths $growths
    foreach name {supply rf_length proxy_rows scan_comp} { rename search::$name search::${name}_model }
    proc search::supply {context sizing} { return 1.0 }
    proc search::rf_length {contexts sizing target} { return 5.0 }
    proc search::proxy_rows {contexts sizing limits calibration sigmas} { return [list {} {}] }
    proc search::scan_comp {stateName contexts sized grid limits calibration sigmas excluded log} {
        upvar 1 $stateName state
        set candidate [search::set_mos $sized mcomp 3 10 0.13]
        set area [expr {[search::area $candidate] + [dict get $::cascode_growths [dict get $sized mn2_l]]}]
        if {$area < [dict get $state best]} {
            dict set state best $area
            dict lappend state passed [list $area $candidate]
        }
    }
    search::reset
    set code [catch {uplevel 1 $script} result]
    foreach name {supply rf_length proxy_rows scan_comp} {
        rename search::$name {}
        rename search::${name}_model search::$name
    }
    foreach name $names value $saved { set search::$name $value }
    search::reset
    return -code $code $result
}

# The longer cascode costs more gate area at its least, so it is judged
# second; where its scan gives the smaller cell it is chosen, and where it
# gives the larger one it is not, with the axis in either order
test search-cascode-axis {the longer cascode is chosen where it is smaller and not where larger, both orders} -body {
    set chosen {}
    foreach lengths {{0.13 0.25} {0.25 0.13}} {
        foreach growths {{0.13 400.0 0.25 100.0} {0.13 100.0 0.25 400.0}} {
            with_cascodes $lengths $growths {
                lassign [search::run $contexts [search::base] [model::dc_grid 61 161] $limits {} {} {} [open /dev/null w]] passed
                lappend chosen [dict get [lindex $passed 0 1] mn2_l]/[dict get [lindex $passed 0 1] mp2_l]
            }
        }
    }
    set chosen
} -result {0.25/0.25 0.13/0.13 0.25/0.25 0.13/0.13}

# The default axis holds the three cascode lengths of the study
test search-cascode-default {the search's cascode axis} -body {
    set search::cascode_lengths
} -result {0.13 0.18 0.25}

cleanupTests
