# ============================================================================
# sizer.test  sizer model, solves, inputs and command line
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build test sizer]
set small  [file join $root tests cases tables_small]
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
file delete -force $folder
file mkdir $folder
foreach file {tables solve model equations corners compare} {
    source [file join $root sizer $file.tcl]
}
source [file join $root netlist sizing.tcl]
source [file join $root tests bench.tcl]

proc one_line {script} {
    set status [catch {uplevel 1 $script} message]
    list $status [llength [split $message "\n"]] $message
}

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A copy of the locked limits file with one edit
proc limits_copy {name from to} {
    global root
    set text [read_file [file join $root signoff tia.limits.toml]]
    if {[string first $from $text] < 0} { error "limits_copy: '$from' not found" }
    return [write $name [string map [list $from $to] $text]]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# ----------------------------------------------------------------------------
# Worst corner of a row
# ----------------------------------------------------------------------------
set min_row [dict create name gain min 56]
set max_row [dict create name noise max 200]

test sizer-worst-min-1 {a min row takes the least value, least first} -body {
    corners::worst $min_row {ss_rbcs 60.7 tt 62.1 ff_rwcs 63.1}
} -result {ss_rbcs 60.7}

test sizer-worst-min-2 {a min row takes the least value, least last} -body {
    corners::worst $min_row {ff_rwcs 63.1 tt 62.1 ss_rbcs 60.7}
} -result {ss_rbcs 60.7}

test sizer-worst-max-1 {a max row takes the greatest value, greatest first} -body {
    corners::worst $max_row {ff_rbcs 137.7 tt 123.0 ss_rwcs 109.9}
} -result {ff_rbcs 137.7}

test sizer-worst-max-2 {a max row takes the greatest value, greatest last} -body {
    corners::worst $max_row {ss_rwcs 109.9 tt 123.0 ff_rbcs 137.7}
} -result {ff_rbcs 137.7}

test sizer-worst-both {a row with both limits takes the least margin to either} -body {
    set row [dict create name level min 0.2 max 1.0]
    list [corners::worst $row {a 0.5 b 0.95 c 0.3}] [corners::worst $row {a 0.5 b 0.22 c 0.9}]
} -result {{b 0.95} {b 0.22}}

test sizer-worst-garbled {a corner without a number fails} -body {
    one_line { corners::worst $min_row {tt 62.1 ss_rbcs nan5} }
} -match glob -result {1 1 *no figure at ss_rbcs*}

test sizer-meets {a value just past each limit misses} -body {
    list [corners::meets $min_row 56.0] [corners::meets $min_row 55.999] \
         [corners::meets $max_row 200.0] [corners::meets $max_row 200.001]
} -result {1 0 1 0}

# ----------------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------------
test sizer-limits-1 {the locked limits give five corners and their resistor corners} -body {
    set limits [corners::read_limits [file join $root signoff tia.limits.toml]]
    lmap corner [dict get $limits corners] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner res]
    }
} -result {{tt tt typ} {ss_rwcs ss wcs} {ss_rbcs ss bcs} {ff_rwcs ff wcs} {ff_rbcs ff bcs}}

test sizer-limits-2 {every locked row is predicted or left to the sign-off} -body {
    set limits [corners::read_limits [file join $root signoff tia.limits.toml]]
    set predicted {}
    foreach spec [dict get $limits specs] {
        if {[corners::kind $spec] eq "predicted"} { lappend predicted [dict get $spec name] }
    }
    set predicted
} -result {gain bandwidth noise overload headroom supply peaking_low}

test sizer-limits-figure {a row with no figure fails} -body {
    set path [limits_copy no_figure.toml {figure = "ac.bw_mhz"} {}]
    one_line { corners::read_limits $path }
} -match glob -result {1 1 *row bandwidth has no figure*}

test sizer-limits-unknown {a figure the sizer does not know fails} -body {
    set path [limits_copy unknown_figure.toml {figure = "ac.bw_mhz"} {figure = "ac.bw_ghz"}]
    set limits [corners::read_limits $path]
    one_line {
        foreach spec [dict get $limits specs] { corners::kind $spec }
    }
} -match glob -result {1 1 *row bandwidth holds figure ac.bw_ghz*}

test sizer-limits-process {a process with no tables fails} -body {
    set path [limits_copy process.toml {process = "ff"
res     = "wcs"} {process = "nokit"
res     = "wcs"}]
    one_line { corners::read_limits $path }
} -match glob -result {1 1 *corner ff_rwcs has process 'nokit'*}

# The limits file may name any temperature, which the tables judge when the
# sizer loads them (sizer-cli-temperature); a temperature that is not a
# number fails here
test sizer-limits-temperature {a corner's temperature is read, and one that is not a number fails} -body {
    set path [limits_copy temperature.toml {res     = "bcs"
vdd     = 1.2
temp    = 27} {res     = "bcs"
vdd     = 1.2
temp    = 125}]
    set garbled [limits_copy temperature_garbled.toml {res     = "bcs"
vdd     = 1.2
temp    = 27} {res     = "bcs"
vdd     = 1.2
temp    = "hot"}]
    list [llength [dict get [corners::read_limits $path] corners]] [one_line { corners::read_limits $garbled }]
} -match glob -result {5 {1 1 *corner ss_rbcs has temp 'hot'*}}

test sizer-limits-garbled {a line that is not a key and value fails} -body {
    set path [limits_copy garbled.toml {unit   = "MHz"} {unit   = MHz}]
    one_line { corners::read_limits $path }
} -match glob -result {1 1 *cannot read the value of unit*}

test sizer-limits-missing {a missing limits file fails} -body {
    one_line { corners::read_limits [file join $folder none.toml] }
} -match glob -result {1 1 *cannot read*}

# ----------------------------------------------------------------------------
# Conditions of the own rows
# ----------------------------------------------------------------------------
proc conditions_of {rows} {
    global root
    set limits [corners::read_limits [file join $root signoff tia.limits.toml]]
    corners::conditions $limits [corners::read_specs [write conditions.toml $rows]]
}

test sizer-conditions-signoff {the own rows of the sign-off add four crossings beside the five corners} -body {
    set limits [corners::read_limits [file join $root signoff tia.limits.toml]]
    lmap condition [corners::conditions $limits [corners::read_specs [file join $root signoff tia.toml]]] {
        list [dict get $condition name] [dict get $condition temp] [dict get $condition vdd] [dict get $condition rows]
    }
} -result {{tt 27 1.2 {}} {ss_rwcs 27 1.2 {}} {ss_rbcs 27 1.2 {}} {ff_rwcs 27 1.2 {}} {ff_rbcs 27 1.2 {}} {ss_rwcs_m40c -40 1.2 {overload_cold pulse_lift_cold}} {ss_rbcs_m40c -40 1.2 {overload_cold pulse_lift_cold}} {ff_rwcs_125c_1v08 125 1.08 pulse_undershoot_hot} {ff_rbcs_125c_1v08 125 1.08 pulse_undershoot_hot}}

test sizer-conditions-lists {a list of temperatures and a supply give every combination at each corner} -body {
    lmap condition [lrange [conditions_of "\[\[spec\]\]\nname = \"cold\"\nfigure = \"dc.slope_min_ohm\"\nmin = 10\nat = {temp = \[-40, 125\], vdd = 1.32}\ncorners = \[\"tt\"\]\n"] 5 end] {
        list [dict get $condition name] [dict get $condition corner] [dict get $condition process] [dict get $condition res]
    }
} -result {{tt_m40c_1v32 tt tt typ} {tt_125c_1v32 tt tt typ}}

test sizer-conditions-holds {a crossing holds only the rows that name it, a corner every row} -body {
    set conditions [conditions_of "\[\[spec\]\]\nname = \"cold\"\nfigure = \"dc.slope_min_ohm\"\nmin = 10\nat = {temp = -40}\ncorners = \[\"tt\"\]\n"]
    list [corners::holds [lindex $conditions 0] gain] [corners::holds [lindex $conditions end] gain] \
        [corners::holds [lindex $conditions end] cold]
} -result {1 0 1}

test sizer-conditions-amplitudes {a row whose `at` names only amplitudes adds no crossing} -body {
    llength [conditions_of "\[\[spec\]\]\nname = \"lift\"\nfigure = \"pulse.lift_pct\"\nmax = 1\nat = {amp = \[\"1m\", \"5m\"\]}\n"]
} -result 5

test sizer-conditions-no-corners {a crossing row without corners of its own fails} -body {
    one_line { conditions_of "\[\[spec\]\]\nname = \"cold\"\nfigure = \"dc.slope_min_ohm\"\nmin = 10\nat = {temp = -40}\n" }
} -match glob -result {1 1 *row cold names a crossing in `at` but no corners of its own*}

test sizer-conditions-unknown-corner {a crossing at an unknown corner fails} -body {
    one_line { conditions_of "\[\[spec\]\]\nname = \"cold\"\nfigure = \"dc.slope_min_ohm\"\nmin = 10\nat = {temp = -40}\ncorners = \[\"nokit\"\]\n" }
} -match glob -result {1 1 *unknown corner 'nokit'*}

test sizer-conditions-garbled {a garbled `at` or a temperature that is not a number fails} -body {
    list [one_line { conditions_of "\[\[spec\]\]\nname = \"cold\"\nfigure = \"dc.slope_min_ohm\"\nmin = 10\nat = {temp -40}\ncorners = \[\"tt\"\]\n" }] \
        [one_line { conditions_of "\[\[spec\]\]\nname = \"cold\"\nfigure = \"dc.slope_min_ohm\"\nmin = 10\nat = {temp = cold}\ncorners = \[\"tt\"\]\n" }]
} -match glob -result {{1 1 *cannot read*} {1 1 *row cold has temp 'cold'*}}

test sizer-conditions-worst {the worst of a row over corners and crossings, unequal values in both orders} -body {
    set spec {name overload_cold min 10}
    list [corners::worst $spec {ss_rbcs 12.0 ss_rbcs_m40c 9.5 ss_rwcs_m40c 9.8}] \
        [corners::worst $spec {ss_rwcs_m40c 9.8 ss_rbcs_m40c 9.5 ss_rbcs 12.0}] \
        [corners::worst {name undershoot max 15} {ff_rwcs 14.0 ff_rwcs_125c_1v08 16.7}] \
        [corners::worst {name undershoot max 15} {ff_rwcs_125c_1v08 16.7 ff_rwcs 14.0}]
} -result {{ss_rbcs_m40c 9.5} {ss_rbcs_m40c 9.5} {ff_rwcs_125c_1v08 16.7} {ff_rwcs_125c_1v08 16.7}}

test sizer-corner-unknown {an unknown corner name fails} -body {
    set limits [corners::read_limits [file join $root signoff tia.limits.toml]]
    one_line { corners::find $limits fs_rwcs }
} -match glob -result {1 1 *unknown corner 'fs_rwcs'*}

# ----------------------------------------------------------------------------
# Stated loads
# ----------------------------------------------------------------------------
test sizer-fixture-1 {the fixture's four capacitances} -body {
    set loads [corners::read_fixture [file join $root benches tia fixture.inc]]
    lmap name {c_pd c_esd c_pad c_load} { format %.3g [dict get $loads $name] }
} -result {1e-12 2.6e-13 1.5e-13 1e-13}

test sizer-fixture-missing {a fixture without c_pad fails} -body {
    set text [read_file [file join $root benches tia fixture.inc]]
    set path [write no_pad.inc [regsub -line {^\.param c_pad.*$} $text ""]]
    one_line { corners::read_fixture $path }
} -match glob -result {1 1 *has no .param c_pad*}

test sizer-fixture-garbled {a fixture value that is not a number fails} -body {
    set text [read_file [file join $root benches tia fixture.inc]]
    set path [write garbled.inc [string map {"= 0.26p" "= 0.26q"} $text]]
    one_line { corners::read_fixture $path }
} -match glob -result {1 1 *c_esd is not a number*}

test sizer-fixture-file {a missing fixture file fails} -body {
    one_line { corners::read_fixture [file join $folder none.inc] }
} -match glob -result {1 1 *cannot read*}

test sizer-spice-number {SPICE suffixes} -body {
    lmap text {100f 1.00p 2meg 3k 4 5m 1e-6 x2} { corners::spice_number $text }
} -result {1e-13 1e-12 2000000.0 3000.0 4.0 0.005 1e-6 {}}

# ----------------------------------------------------------------------------
# Linear solves
# ----------------------------------------------------------------------------
test sizer-linear {a 3 by 3 system that needs a pivot} -body {
    lmap x [solve::linear {{0 2 1} {1 1 1} {2 1 3}} {5 5 12}] { format %.9g $x }
} -result {1 1 3}

# (1 + j) x + y = 1 + 3j, x + (2 - j) y = 4 + 2j: x = 1 + j, y = 1 + j
test sizer-complex {a 2 by 2 complex system} -body {
    lassign [solve::complex {{1 1} {1 2}} {{1 0} {0 -1}} {1 4} {3 2}] xr xi
    lmap r $xr i $xi { format "%.9g %.9g" $r $i }
} -result {{1 1} {1 1}}

test sizer-singular {a singular system fails} -body {
    one_line { solve::linear {{1 2} {2 4}} {1 2} }
} -match glob -result {1 1 *singular*}

# ----------------------------------------------------------------------------
# DC solve against the square law
# ----------------------------------------------------------------------------
# An in-memory table that obeys id = beta (vgs - vt)^2 / 2 per um exactly,
# with no body effect and no output conductance, on the small grid's axes
set square_grid [dict create fw {10} l {0.5} vsb {0 0.3 0.6 0.9} \
    vgs [lmap k [lsearch -all [lrepeat 97 x] x] {expr {0.0125 * $k}}] vds {0.025 0.3 0.6 1.2}]
set beta 2e-4
set vt   0.4
proc square_table {} {
    global square_grid beta vt
    set table [tables::create square $square_grid {id gm gmb gds} {A/um S/um S/um S/um}]
    foreach column {id gm gmb gds} { set values($column) {} }
    foreach vsb [dict get $square_grid vsb] {
        foreach vgs [dict get $square_grid vgs] {
            foreach vds [dict get $square_grid vds] {
                set overdrive [expr {max($vgs - $vt, 0.0)}]
                lappend values(id) [expr {0.5 * $beta * $overdrive * $overdrive}]
                lappend values(gm) [expr {$beta * $overdrive}]
                lappend values(gmb) 0.0
                lappend values(gds) [expr {1e-12}]
            }
        }
    }
    foreach column {id gm gmb gds} { tables::fill $table 10 0.5 $column $values($column) }
    return $table
}
set square [square_table]

# Mcomp's form, 40 fingers of 10 um: beta 0.08 A/V2 in all
proc follower {table iph gate} {
    set circuit [dict create nodes {in} fixed [dict create vdd 1.2 vss 0.0 out $gate] top 1.2 \
        elements [list [list mos Mcomp $table 1 10 0.5 40 vdd out in vss] [list current Iph $iph in vss]]]
    lindex [solve::dc $circuit {0.5}] 0
}

test sizer-square-law {Mcomp as a follower into 4 mA lands on the square law} -body {
    set source [follower $square 4e-3 1.0]
    set hand [expr {1.0 - $vt - sqrt(2.0 * 4e-3 / ($beta * 400))}]
    puts [format "      sizer-square-law: source %.6f V, square law %.6f V" $source $hand]
    expr {abs($source - $hand) < 1e-4}
} -result 1

test sizer-square-law-2 {the same at 1 mA, a quarter of the overdrive squared} -body {
    set source [follower $square 1e-3 1.0]
    set hand [expr {1.0 - $vt - sqrt(2.0 * 1e-3 / ($beta * 400))}]
    expr {abs($source - $hand) < 1e-4}
} -result 1

test sizer-off-grid {a solve that ends past the Vsb axis fails} -body {
    one_line { follower $square 1e-6 1.4 }
} -match glob -result {1 1 *Mcomp at Vsb * off the grid*}

test sizer-no-convergence {a solve held to one Newton step fails} -body {
    set saved $solve::iterations
    set solve::iterations 1
    set result [one_line { follower $square 4e-3 1.0 }]
    set solve::iterations $saved
    set result
} -match glob -result {1 1 *no DC solution after 1 Newton steps*}

# ----------------------------------------------------------------------------
# DC solve against an operating point
# ----------------------------------------------------------------------------
set tables_folder [file join $root build tables]
set nmos [tables::open_mos $tables_folder tt sg13_lv_nmos]

test sizer-follower-op {Mcomp as a follower from 1.0 V into 4 mA within 1 mV of ngspice} -body {
    set text "follower\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"
    append text "Vdd vdd 0 1.2\nVg g 0 1.0\nxm vdd g s 0 sg13_lv_nmos w=400u l=0.5u ng=40\n"
    append text "Is s 0 dc 4m\n.control\nop\nlet source = v(s)\necho \"source = \$&source\"\n.endc\n.end\n"
    set run [dict get [bench::simulate $text [file join $folder follower]] source]
    set solved [follower $nmos 4e-3 1.0]
    puts [format "      sizer-follower-op: solved %.5f V, ngspice %.5f V" $solved $run]
    expr {abs($solved - $run) < 1e-3}
} -result 1

# The hand sizing's quiescent point at tt: bias branches, stack and supply
# current solved from the tables against the op bench on its netlist
test sizer-cell-op {the quiescent point of the hand sizing against the op bench} -body {
    set netlist [file join $folder cell.spice]
    exec tclsh [file join $root netlist tia.tcl] [file join $root tests cases sizing_valid.sizing] $netlist
    set run [bench::corner_run benches/tia/op.sp $netlist [file join $folder cell_op] tt typ]
    set context [dict create nmos $nmos pmos [tables::open_mos $tables_folder tt sg13_lv_pmos] \
        rppd [tables::load_rppd [file join $tables_folder rppd.csv]] res typ vdd 1.2 \
        c_pd 1e-12 c_esd 0.26e-12 c_pad 0.15e-12 c_load 1e-13]
    set devices [model::devices $context [sizing::read [file join $root tests cases sizing_valid.sizing]]]
    set bias [model::bias $context $devices]
    set quiescent [model::voltages $bias [model::signal $context $devices $bias 0.0]]
    set supply [expr {1e3 * [model::supply $devices $quiescent]}]
    puts [format "      sizer-cell-op: supply %.5f mA (ngspice %.5f), out %.5f V (ngspice %.5f)" \
        $supply [dict get $run idd_ma] [dict get $quiescent out] [dict get $run vout_v]]
    list [near $supply [dict get $run idd_ma] 0.005] \
         [expr {abs([dict get $quiescent out] - [dict get $run vout_v]) < 1e-3}] \
         [expr {abs([dict get $quiescent in] - [dict get $run vin_v]) < 1e-3}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Nodal model against the two-pole form
# ----------------------------------------------------------------------------
# An inverter of ideal Gm and ro with RF and Cf across it, Cin at in and
# Cout at out: the nodal solve must give the two-pole form exactly
set ideal [dict create \
    Mn1 [dict create kind mos d out g in s vss b vss gm 9e-3 gds 1e-4 gmb 0.0 \
        cgs 0.0 cgd 0.0 cgb 0.0 cjd 0.0 cjs 0.0 sid 0.0] \
    RF [dict create kind res g [expr {1.0 / 1400.0}] a in b out body vss c_body 0.0] \
    Mcomp [dict create kind mos d vdd g out s in b vss gm 0.0 gds 0.0 gmb 0.0 \
        cgs 1.6e-13 cgd 0.0 cgb 0.0 cjd 0.0 cjs 0.0 sid 0.0]]
set ideal_loads [dict create c_pd 1.0e-12 c_esd 0.3e-12 c_pad 0.2e-12 c_load 0.3e-12]
set form [dict create gm 9e-3 go 1e-4 gf [expr {1.0 / 1400.0}] cf 1.6e-13]
dict set form cin 1.5e-12
dict set form cout 0.3e-12
dict with form {
    dict set form a2 [expr {$cin * $cout + $cf * ($cin + $cout)}]
    dict set form a1 [expr {$cin * ($gf + $go) + $cf * $go + $cout * $gf + $gm * $cf}]
    dict set form a0 [expr {$gf * ($go + $gm)}]
}

test sizer-nodal-two-pole {the nodal solve of the ideal inverter is the two-pole form} -body {
    set matrices [model::matrices $ideal $ideal_loads {in out}]
    set misses {}
    foreach f {1e3 1e6 3e8 1e9} {
        set nodal [model::zt $matrices {in out} $f]
        set closed [model::two_pole_zt $form $f]
        if {![near $nodal $closed 1e-9]} { lappend misses "$f $nodal $closed" }
    }
    set misses
} -result {}

test sizer-loaded-gain {the low-frequency gain is ro (Gm RF - 1) / (1 + Gm ro)} -body {
    set matrices [model::matrices $ideal $ideal_loads {in out}]
    set ro 1e4
    set hand [expr {$ro * (9e-3 * 1400.0 - 1.0) / (1.0 + 9e-3 * $ro)}]
    near [model::zt $matrices {in out} 1e3] $hand 1e-6
} -result 1

# The ideal inverter broken at its gate, which draws no current, so the
# loop gain is gm (gf + s Cf) / ((go + gf + s (Cout + Cf)) (gf + s (Cin + Cf))
# - (gf + s Cf)^2); Mp1 is there with no gm, since the break takes both
test sizer-loop-hand {loop gain of the ideal inverter against its closed form} -body {
    set network [dict replace $ideal Mp1 [dict create kind mos d out g in s vss b vss gm 0.0 gds 0.0 gmb 0.0 \
        cgs 0.0 cgd 0.0 cgb 0.0 cjd 0.0 cjs 0.0 sid 0.0]]
    set misses {}
    dict with form {
        foreach f {1e3 1e7 3e8 2e9} {
            set w [expr {2.0 * acos(-1.0) * $f}]
            set numerator [list [expr {$gm * $gf}] [expr {$gm * $w * $cf}]]
            set a [list [expr {$go + $gf}] [expr {$w * ($cout + $cf)}]]
            set b [list $gf [expr {$w * ($cin + $cf)}]]
            set c [list $gf [expr {$w * $cf}]]
            set product [stability::times $a $b]
            set square [stability::times $c $c]
            set closed [stability::over $numerator [list [expr {[lindex $product 0] - [lindex $square 0]}] \
                [expr {[lindex $product 1] - [lindex $square 1]}]]]
            set nodal [model::loop_gain $network $ideal_loads $f {in out}]
            foreach x $nodal y $closed {
                if {abs($x - $y) > 1e-9 * hypot(1.0, hypot([lindex $closed 0], [lindex $closed 1]))} {
                    lappend misses "$f: $nodal against $closed"
                    break
                }
            }
        }
    }
    set misses
} -result {}

# With gm of 10 uS the loop gain of the ideal inverter stays below 0 dB,
# and with go of 5 mS and a follower of 20 mS the held network peaks.
# Held, the gates leave RF, Mcomp (gm gc from out onto in, Cgs as Cf), go
# and Cout at out and Cin at in: v(out) = (gf + s Cf) / (A D - B (gf + s Cf))
# with A = gf + gc + s (Cin + Cf), B = gf + gc + s Cf and
# D = go + gf + s (Cout + Cf).
test sizer-loop-held {a loop below 0 dB gets the held-gates rise of its closed form} -body {
    set network [dict replace $ideal Mp1 [dict create kind mos d out g in s vss b vss gm 0.0 gds 0.0 gmb 0.0 \
        cgs 0.0 cgd 0.0 cgb 0.0 cjd 0.0 cjs 0.0 sid 0.0]]
    dict set network Mn1 gm 1e-5
    dict set network Mn1 gds 5e-3
    dict set network Mcomp gm 20e-3
    set margins [model::loop_margins $network $ideal_loads {in out}]
    set frequencies {}
    set responses {}
    set gc 20e-3
    set held_form [dict replace $form go 5e-3]
    dict with held_form {
        foreach f [model::loop_frequencies $stability::held_start] {
            set w [expr {2.0 * acos(-1.0) * $f}]
            set a [list [expr {$gf + $gc}] [expr {$w * ($cin + $cf)}]]
            set b [list [expr {$gf + $gc}] [expr {$w * $cf}]]
            set c [list $gf [expr {$w * $cf}]]
            set d [list [expr {$go + $gf}] [expr {$w * ($cout + $cf)}]]
            set product [stability::times $a $d]
            set cross [stability::times $b $c]
            lappend frequencies $f
            lappend responses [stability::over $c [list [expr {[lindex $product 0] - [lindex $cross 0]}] \
                [expr {[lindex $product 1] - [lindex $cross 1]}]]]
        }
    }
    lassign [stability::rise $frequencies $responses] rise at
    puts [format "      held gates rise %.4f dB at %.3g Hz, closed form %.4f dB at %.3g Hz" \
        [dict get $margins held] [dict get $margins held_hz] $rise $at]
    list [dict get $margins pm] [near [dict get $margins held] $rise 1e-6] [expr {[dict get $margins held] > 0.1}]
} -result {{} 1 1}

# The search's strided sweep against the whole sweep, on the ideal
# inverter loop, whose phase margin sits near 1 GHz, and on a loop whose
# gain stays below 0 dB
test sizer-loop-stride {the strided sweep gives the margins of the whole sweep} -body {
    set network [dict replace $ideal Mp1 [dict create kind mos d out g in s vss b vss gm 0.0 gds 0.0 gmb 0.0 \
        cgs 0.0 cgd 0.0 cgb 0.0 cjd 0.0 cjs 0.0 sid 0.0]]
    set whole [model::loop_margins $network $ideal_loads {in out}]
    set strided [model::loop_margins $network $ideal_loads {in out} 4]
    dict set network Mn1 gm 1e-5
    dict set network Mn1 gds 5e-3
    dict set network Mcomp gm 20e-3
    set low_whole [model::loop_margins $network $ideal_loads {in out}]
    set low_strided [model::loop_margins $network $ideal_loads {in out} 4]
    list [expr {abs([dict get $whole pm] - [dict get $strided pm]) < 1e-9}] \
        [expr {[dict get $whole pm] ne ""}] [dict get $low_strided pm] \
        [expr {abs([dict get $low_whole held] - [dict get $low_strided held]) < 1e-9}]
} -result {1 1 {} 1}

test sizer-loop-no-mp1 {a network without Mp1 cannot be broken} -body {
    model::loop_gain $ideal $ideal_loads 1e6 {in out}
} -returnCodes error -result {model: no Mp1 to break the loop at}

# R2 of 1 kohm from out to ground with 1 pF at out: one pole at 159.15 MHz
# and no peaking; RF of 1 ohm only carries the current to out
test sizer-bandwidth-hand {the -3 dB point of one pole against 1 / (2 pi R C)} -body {
    set network [dict create \
        RF [dict create kind res g 1.0 a in b out body vss c_body 0.0] \
        R2 [dict create kind res g 1e-3 a out b vss body vss c_body 0.0]]
    set loads [dict create c_pd 0.0 c_esd 0.0 c_pad 0.0 c_load 1e-12]
    set ac [model::ac_figures [model::matrices $network $loads {in out}] {in out}]
    set pole [expr {1.0 / (2.0 * acos(-1.0) * 1e3 * 1e-12)}]
    # 3 dB below the 1 MHz value, as the ac bench reads it
    set hand [expr {sqrt($pole * $pole + 2.0 * 1e12)}]
    list [near [dict get $ac bandwidth] $hand 1e-6] [expr {abs([dict get $ac peak]) < 1e-6}] \
         [near [dict get $ac zt] [expr {1e3 / sqrt(1.0 + pow(1e6 / $pole, 2))}] 1e-9]
} -result {1 1 1}

# The ideal inverter with 1 pF at out peaks by about 1.5 dB; its peak from a
# fine scan of the two-pole form
test sizer-peaking-hand {peaking of the ideal inverter against a fine scan of the two-pole form} -body {
    set loads [dict replace $ideal_loads c_load 1e-12]
    set peaked [dict replace $form cout 1e-12]
    dict with peaked {}
    dict set peaked a2 [expr {$cin * $cout + $cf * ($cin + $cout)}]
    dict set peaked a1 [expr {$cin * ($gf + $go) + $cf * $go + $cout * $gf + $gm * $cf}]
    set ac [model::ac_figures [model::matrices $ideal $loads {in out}] {in out}]
    set reference [model::two_pole_zt $peaked 1e6]
    set peak $reference
    for {set k 0} {$k <= 4000} {incr k} {
        set peak [expr {max($peak, [model::two_pole_zt $peaked [expr {1e6 * pow(10.0, $k / 1000.0)}]])}]
    }
    set hand [expr {20.0 * log10($peak / $reference)}]
    puts [format "      sizer-peaking-hand: %.4f dB, fine scan %.4f dB" [dict get $ac peak] $hand]
    list [expr {$hand > 1.0}] [expr {abs([dict get $ac peak] - $hand) < 0.02}]
} -result {1 1}

# With out held, Mn1 is a transconductance into a fixed node, so Cin is
# the fixture and Mcomp's Cgs alone: 1.5 pF plus 0.16 pF
test sizer-cin-hand {Cin of the ideal inverter with out held} -body {
    near [model::cin $ideal $ideal_loads {in}] 1.66e-12 1e-9
} -result 1

# A resistor R2 from out to ground fed through RF: all the current injected
# at in reaches R2, so its noise refers to the input as 4kT/R2 and that of
# RF not at all
test sizer-noise-hand {input noise of a resistor network against 4kT/R2} -body {
    set network [dict create \
        RF [dict create kind res g 1e-3 a in b out body vss c_body 0.0] \
        R2 [dict create kind res g 5e-4 a out b vss body vss c_body 0.0]]
    set loads [dict create c_pd 0.0 c_esd 0.0 c_pad 0.0 c_load 0.0]
    set matrices [model::matrices $network $loads {in out}]
    set noise [model::noise $matrices {in out} $network 1e8]
    set hand [expr {sqrt(4.0 * 1.380649e-23 * 300.15 * 5e-4 * (1e8 - 1e4))}]
    list [near [dict get $noise rms] $hand 1e-6] [expr {[dict get $noise shares RF] < 1e-30}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Equations of the paper
# ----------------------------------------------------------------------------
# Four devices of 5 mS and 2 kohm: each side of (6) is 20 kohm, ro 10 kohm,
# Avc 100 with RF 1 kohm; Cin 1.41 pF of fixture plus 60 fF
test sizer-equations {equations (1), (2), (4), (5), (6) and (7) by hand} -body {
    set parameters [dict create RF [dict create g 1e-3]]
    foreach name {Mn1 Mn2 Mp1 Mp2} {
        dict set parameters $name [dict create gm 5e-3 gds 5e-4 cgs 2e-14 cgd 1e-14]
    }
    set comp [dict create id 4e-3 gds 1e-3 vgs 0.6 vth 0.45]
    set loads [dict create c_pd 1.0e-12 c_esd 0.26e-12 c_pad 0.15e-12 c_load 1e-13]
    set d [equations::evaluate $parameters $comp $loads]
    set hand [dict create avc 100.0 zt [expr {1e5 / 101.0}] rin [expr {1e3 / 101.0}] \
        cin 1.47e-12 bandwidth [expr {101.0 / (2.0 * acos(-1.0) * 1e3 * 1.47e-12)}] r_comp 500.0 \
        zt_min [expr {(1e3 / 101.0) / (1e3 / 101.0 + 500.0) * 1e3}]]
    set misses {}
    dict for {name value} $hand {
        if {![near [dict get $d $name] $value 1e-9]} { lappend misses "$name [dict get $d $name] $value" }
    }
    set misses
} -result {}

test sizer-equations-threshold {below threshold r_Comp is infinite and (4) gives zero} -body {
    set parameters [dict create RF [dict create g 1e-3]]
    foreach name {Mn1 Mn2 Mp1 Mp2} {
        dict set parameters $name [dict create gm 5e-3 gds 5e-4 cgs 2e-14 cgd 1e-14]
    }
    set loads [dict create c_pd 1.0e-12 c_esd 0.26e-12 c_pad 0.15e-12 c_load 1e-13]
    set d [equations::evaluate $parameters [dict create id 4e-3 gds 1e-3 vgs 0.44 vth 0.45] $loads]
    list [dict get $d r_comp] [dict get $d zt_min]
} -result {Inf 0.0}

# ----------------------------------------------------------------------------
# Topology and grid against the netlist and the bench
# ----------------------------------------------------------------------------
test sizer-topology {the model's devices are the netlist generator's, node for node} -body {
    set netlist [file join $folder tia.spice]
    exec tclsh [file join $root netlist tia.tcl] [file join $root sizer tia.sizing] $netlist
    set written {}
    foreach line [split [read_file $netlist] "\n"] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} { continue }
        set fields [regexp -all -inline {\S+} $rest]
        if {[lsearch -exact $fields rppd] >= 0} {
            lappend written [list $name res {*}[lrange $fields 0 2] -]
        } else {
            set kind [expr {[lindex $fields 4] eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
            lappend written [list $name $kind {*}[lrange $fields 0 3]]
        }
    }
    set modelled {}
    foreach {name kind a b c d} $model::cell { lappend modelled [list $name $kind $a $b $c $d] }
    expr {[lsort $written] eq [lsort $modelled] ? "same" : "written $written\nmodelled $modelled"}
} -result same

test sizer-dc-grid {the model's DC grid is the dc bench's, point for point} -body {
    set text [read_file [file join $root benches tia dc.sp]]
    regexp {\.control\n(.*?)\.endc} $text -> block
    set deck "grid\nR1 a 0 1\nV1 a 0 1\n.control\n$block"
    append deck "let k = 0\nwhile k < count\n  let value = current\[k\]\n  echo \"point = \$&value\"\n"
    append deck "  let k = k + 1\nend\n.endc\n.end\n"
    file mkdir [file join $folder grid]
    set handle [open [file join $folder grid run.sp] w]
    puts -nonewline $handle $deck
    close $handle
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder grid]
    catch {exec sh -c {cd "$1" && ngspice -b run.sp 2>&1} sh [file join $folder grid]} output
    set printed [regexp -all -inline -line {^point = \S+$} $output]
    set printed [lmap line $printed { lindex $line 2 }]
    set grid [model::dc_grid 62 161]
    set misses {}
    foreach a $printed b $grid {
        if {$a eq "" || $b eq "" || ![near $a $b 1e-5]} { lappend misses "$a $b" }
    }
    list [llength $printed] $misses
} -result {223 {}}

# Least slope and least rail distance: the same figures wherever the
# least point sits
test sizer-transfer-figures {least slope and headroom in both orders} -body {
    set grid {0 1 2 3 4 5}
    set early [model::transfer_figures $grid {0.10 0.20 0.35 0.65 0.95 1.00} 1.2]
    set late  [model::transfer_figures $grid {0.10 0.40 0.70 0.87 0.95 1.10} 1.2]
    list [format "%.3f %g %.3f" [dict get $early slope_min] [dict get $early slope_at] [dict get $early headroom]] \
         [format "%.3f %g %.3f" [dict get $late slope_min] [dict get $late slope_at] [dict get $late headroom]]
} -result {{0.125 1 0.200} {0.115 4 0.250}}

# ----------------------------------------------------------------------------
# Comparison script
# ----------------------------------------------------------------------------
test sizer-compare-sim {printed figures of a run are read by bench and name} -body {
    set path [write sim_tt.txt "ac tt: zt_dbohm=62.111, bw_mhz=432.98\nac tt iph=10u: zt_dbohm=62.1\nrow gain, met\n"]
    compare::read_sim $path tt
} -result {ac.zt_dbohm 62.111 ac.bw_mhz 432.98}

test sizer-compare-garbled {a garbled figure of a run fails} -body {
    set path [write sim_bad.txt "ac tt: zt_dbohm=62.1x1, bw_mhz=432.98\n"]
    one_line { compare::read_sim $path tt }
} -match glob -result {1 1 *cannot read 'zt_dbohm=62.1x1'*}

test sizer-compare-corner {a run at another corner fails} -body {
    set path [write sim_ss.txt "ac ss_rbcs: zt_dbohm=60.7\n"]
    one_line { compare::read_sim $path tt }
} -match glob -result {1 1 *a run at ss_rbcs where tt*}

test sizer-compare-difference {differences in dB and in percent, both signs} -body {
    list [format %.2f [compare::difference dB 62.0 62.5]] [format %.2f [compare::difference dB 63.0 62.5]] \
         [format %.2f [compare::difference % 110.0 100.0]] [format %.2f [compare::difference % 90.0 100.0]]
} -result {-0.50 0.50 10.00 -10.00}

test sizer-compare-missing {a figure missing from the run fails} -body {
    set predictions [dict create ac.zt_dbohm [dict create tt [dict create document 62.8 two_pole 62.2 refined 62.1]]]
    one_line { compare::corner_table $predictions {ac.zt_dbohm 62.11} tt }
} -match glob -result {1 1 *no simulated ac.bw_mhz at tt*}

# Every figure predicted as simulated but the supply, 1.15 mA against
# 1.0 mA past its 10 % mark, and 1.05 mA under it
proc supply_past {supply} {
    set simulated [dict create ac.zt_dbohm 62.0 ac.bw_mhz 400.0 ac.peak_db 0.5 cin.cin_pf 1.7 \
        noise.in_rms_na 120.0 dc.slope_min_ohm 14.0 dc.headroom_mv 200.0 op.idd_ma 1.0]
    set predictions [dict create]
    dict for {figure value} $simulated {
        if {$figure eq "op.idd_ma"} { set value $supply }
        dict set predictions $figure tt [dict create document "" two_pole "" refined $value]
    }
    lindex [compare::corner_table $predictions $simulated tt] 1
}

test sizer-compare-past {a figure past its mark is listed, one under it is not} -body {
    list [supply_past 1.15] [supply_past 1.05]
} -result {{{supply tt +15.0 %}} {}}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# Each bad input ends with one line on stderr and leaves no predictions
# file, even where an earlier run left one
proc size {name args} {
    global root folder
    set out [file join $folder $name]
    file mkdir $out
    write [file join $name predictions.csv] "stale\n"
    set status [catch {exec tclsh [file join $root sizer size.tcl] {*}$args --out $out} message]
    list $status [llength [split [string trim $message] "\n"]] \
        [file exists [file join $out predictions.csv]] $message
}

test sizer-cli-tables {a missing table fails} -body {
    size no_tables --evaluate [file join $root sizer tia.sizing] --tables [file join $folder none]
} -match glob -result {1 1 0 *cannot read*tt_sg13_lv_nmos.csv*}

# A crossing of the typical corner at -40 C, for which no table is made,
# ends the run; the 27 C table never stands in for it
test sizer-cli-condition-table {a condition with no table fails in one line} -body {
    size no_condition_table --evaluate [file join $root sizer tia.sizing] \
        --config [file join $root tests cases crossing_tt.toml]
} -match glob -result {1 1 0 *no table of sg13_lv_nmos at mos_tt and -40 C*}

test sizer-cli-garbled-table {a garbled table fails} -body {
    set tables [file join $folder garbled_tables]
    file mkdir $tables
    foreach corner {tt ff ss} {
        foreach device {sg13_lv_nmos sg13_lv_pmos} {
            file copy -force [file join $small tt_$device.csv] [file join $tables ${corner}_$device.csv]
        }
    }
    file copy -force [file join $small rppd.csv] $tables
    set text [read_file [file join $tables tt_sg13_lv_nmos.csv]]
    set lines [split $text "\n"]
    lset lines 20 [string map {, ,x} [lindex $lines 20]]
    set handle [open [file join $tables tt_sg13_lv_nmos.csv] w]
    puts -nonewline $handle [join $lines "\n"]
    close $handle
    size garbled_table --evaluate [file join $root sizer tia.sizing] --tables $tables
} -match glob -result {1 1 0 *tt_sg13_lv_nmos.csv:21:*}

test sizer-cli-corner {a corner with no tables fails} -body {
    set path [limits_copy cli_process.toml {process = "ff"
res     = "wcs"} {process = "nokit"
res     = "wcs"}]
    size unknown_corner --evaluate [file join $root sizer tia.sizing] --limits $path
} -match glob -result {1 1 0 *process 'nokit'*}

# ss at 125 C has no table, so the sizer ends when it loads the tables
test sizer-cli-temperature {a corner at a temperature with no table fails in one line} -body {
    set path [limits_copy cli_temperature.toml {res     = "bcs"
vdd     = 1.2
temp    = 27} {res     = "bcs"
vdd     = 1.2
temp    = 125}]
    size temperature --evaluate [file join $root sizer tia.sizing] --limits $path
} -match glob -result {1 1 0 *no table of sg13_lv_nmos at mos_ss and 125 C*}

test sizer-cli-sizing {a sizing with a missing key fails} -body {
    size missing_key --evaluate [file join $root tests cases sizing_missing_key.sizing]
} -match glob -result {1 1 0 *missing key rbp_l*}

test sizer-cli-figure {a limit with no figure fails} -body {
    set path [limits_copy cli_figure.toml {figure = "op.idd_ma"} {}]
    size no_figure --evaluate [file join $root sizer tia.sizing] --limits $path
} -match glob -result {1 1 0 *row supply has no figure*}

test sizer-cli-option {an unknown option fails} -body {
    size option --evaluate [file join $root sizer tia.sizing] --corner tt
} -match glob -result {1 1 0 *unknown option --corner*}

test sizer-cli-search-calibration {the search without its calibration file fails} -body {
    size search_calibration --calibration [file join $folder none.csv]
} -match glob -result {1 1 0 *cannot read*none.csv*}

# The committed sizing at five corners: every predicted row has a line at
# each corner and a worst line that holds the least or greatest of them
test sizer-cli-evaluate {an evaluation of the committed sizing} -body {
    set out [file join $folder evaluate]
    exec tclsh [file join $root sizer size.tcl] --evaluate [file join $root sizer tia.sizing] --out $out
    set lines [split [string trim [read_file [file join $out predictions.csv]]] "\n"]
    set first [string match "# Written by sizer/size.tcl*" [lindex $lines 0]]
    set values [dict create]
    set worst [dict create]
    foreach line [lrange $lines 3 end] {
        lassign [split $line ,] row figure unit corner document two_pole refined limit verdict
        if {[string match "worst *" $corner]} {
            dict set worst $row [list [lindex $corner 1] $refined $limit]
        } elseif {$corner ne "all" && ![string match "* iph=*" $corner] && $verdict in {met missed}} {
            dict lappend values $row $refined
        }
    }
    set wrong {}
    dict for {row list} $values {
        set count [expr {$row eq "overload_cold" ? 2 : ([string match loop_* $row] ? 9 : 5)}]
        if {[llength $list] != $count} { lappend wrong "$row [llength $list] corners" }
        lassign [dict get $worst $row] at value limit
        set pick [expr {[string match min* $limit] ? [tcl::mathfunc::min {*}$list] : [tcl::mathfunc::max {*}$list]}]
        if {$pick != $value} { lappend wrong "$row worst $value where $pick" }
    }
    list $first [lsort [dict keys $worst]] $wrong
} -result {1 {bandwidth gain headroom loop_gain_margin loop_phase_margin noise overload overload_cold peaking_low supply} {}}

cleanupTests
