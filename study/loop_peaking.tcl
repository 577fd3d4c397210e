#!/usr/bin/env tclsh
# ============================================================================
# loop_peaking.tcl  the 5 mA peaking against |1 + T| and held gates
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks stability.tcl]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }

set corner_name [expr {[llength $argv] > 0 ? [lindex $argv 0] : "ff_rwcs"}]
set iph 5m
set checked [file join $root build check stability extracted]
set folder [file join $root build study loop_peaking $corner_name]

# ----------------------------------------------------------------------------
# |1 + T| from the stability check's two runs of the extracted cell
# ----------------------------------------------------------------------------
set handle [open [file join $checked probed.spice] r]
set count [regexp -all -line {^Vtie} [read $handle]]
close $handle
lassign [stability::point_gain [file join $checked ${corner_name}_${iph}_voltage] \
    [file join $checked ${corner_name}_${iph}_current] $count] frequencies gains
set least ""
foreach f $frequencies gain $gains {
    set size [expr {hypot(1.0 + [lindex $gain 0], [lindex $gain 1])}]
    if {$least eq "" || $size < [lindex $least 1]} { set least [list $f $size] }
}

# ----------------------------------------------------------------------------
# Transimpedance with the gates tied to in, and with them held still
# ----------------------------------------------------------------------------
set corner {}
foreach entry [dict get [corners::read_limits [file join $root signoff tia.limits.toml]] corners] {
    if {[dict get $entry name] eq $corner_name} { set corner $entry }
}
if {$corner eq ""} { error "loop_peaking: no corner $corner_name" }
file delete -force $folder
set runs {}
foreach kind {tied held} {
    set text [stability::held_deck $root $corner $iph $count [file join $checked probed.spice] \
        [expr {$kind eq "held"}]]
    set run [file join $folder $kind]
    file mkdir $run
    set handle [open [file join $run run.sp] w]
    puts -nonewline $handle $text
    close $handle
    lappend runs $run
}
stability::run_all $runs 2 [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]

puts [format "%s, %s: |1 + T| least %.3f at %.2f GHz" $corner_name $iph [lindex $least 1] [expr {[lindex $least 0] / 1e9}]]
foreach run $runs {
    lassign [stability::read_run $run {zt}] frequencies responses
    lassign [stability::rise $frequencies [dict get $responses zt]] rise at
    puts [format "%s, %s, gates %s: %.2f dB above the 1 MHz value at %.2f GHz" $corner_name $iph \
        [file tail $run] $rise [expr {$at / 1e9}]]
}
