#!/usr/bin/env tclsh
# ============================================================================
# proxy_points.tcl  pulse proxies against the pulse bench, per sizing
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {tables solve model equations corners search verify} {
    source [file join $root sizer $file.tcl]
}
source [file join $root netlist sizing.tcl]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }

set corner ss_rbcs
set verify::corners [list $corner]
set verify::amplitudes {20u 50u 100u 5m}
set folder [file join $root build study proxy]

set tables [file join $root build tables]
set loads [corners::read_fixture [file join $root benches tia fixture.inc]]
set context [dict merge $loads [dict create \
    nmos [tables::open_mos $tables ss sg13_lv_nmos] pmos [tables::open_mos $tables ss sg13_lv_pmos] \
    rppd [tables::load_rppd [file join $tables rppd.csv]] res bcs vdd 1.2]]

# ----------------------------------------------------------------------------
# Each sizing of the study
# ----------------------------------------------------------------------------
puts "sizing,proxy,tau_ps,dip_pct,lift_pct,undershoot_pct,overshoot_pct"
foreach path [lsort [glob [file join $root study proxy *.sizing]]] {
    set name [file rootname [file tail $path]]
    set sizing [sizing::read $path]
    lassign [search::five_ma $context $sizing] devices bias x

    set figures [dict get [verify::run $root $path [file join $folder $name]] $corner]
    set overshoot [tcl::mathfunc::max {*}[lmap amplitude {20u 50u 100u} {
        dict get $figures $amplitude overshoot_pct }]]
    puts [format "%s,%.3f,%.1f,%.3f,%.3f,%.2f,%.2f" $name \
        [search::proxy $context $devices $bias $x] [search::tau $context $devices $bias $x] \
        [dict get $figures 5m dip_pct] [dict get $figures 5m lift_pct] \
        [dict get $figures 5m undershoot_pct] $overshoot]
}
