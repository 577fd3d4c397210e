# ============================================================================
# xschem.test  xschem symbol and wrapper against the tia subcircuit
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build test xschem]
file delete -force $folder
file mkdir $folder

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Nets of the tia instance in an xschem netlist of a schematic
proc instance_nets {schematic out} {
    global root
    file mkdir $out
    exec xschem --rcfile [file join $root xschem xschemrc] -n -s -q -x --no_x -o $out $schematic 2>@1
    set path [file join $out [file rootname [file tail $schematic]].spice]
    if {![file readable $path]} { error "xschem wrote no netlist for $schematic" }
    set text [read_file $path]
    if {![regexp -line {^x\S+\s+(.*)\s+tia\s*$} $text -> nets]} {
        error "no tia instance in $path"
    }
    if {[string first ".include build/netlist/tia.spice" $text] < 0} {
        error "no include of the generated netlist in $path"
    }
    return $nets
}

# Ports of the tia subcircuit in the generated netlist
proc subckt_ports {netlist} {
    if {![regexp -line {^\.subckt\s+tia\s+(.*?)\s*$} [read_file $netlist] -> ports]} {
        error "no .subckt tia in $netlist"
    }
    return $ports
}

# ----------------------------------------------------------------------------
# Wrapper against the subcircuit
# ----------------------------------------------------------------------------
# The wrapper names each net after the port it reaches, so the instance's
# nets must read as the subcircuit's ports in order
test xschem-ports {the wrapper's instance reaches the ports in the subcircuit's order} -body {
    set netlist [file join $folder tia.spice]
    exec tclsh [file join $root netlist tia.tcl] [file join $root sizer tia.sizing] $netlist
    list [instance_nets [file join $root xschem tia_top.sch] [file join $folder top]] [subckt_ports $netlist]
} -result {{in out vdd vss} {in out vdd vss}}

# A symbol whose in and out pins are swapped gives the nets in the other
# order, which the comparison above would catch
test xschem-swapped {a symbol with two pins swapped reads in another order} -body {
    set swapped [file join $folder swapped]
    file mkdir $swapped
    set text [read_file [file join $root xschem tia.sym]]
    set text [string map {"{name=in dir=in}" "{name=out dir=out}" "{name=out dir=out}" "{name=in dir=in}"} $text]
    set handle [open [file join $swapped tia.sym] w]
    puts -nonewline $handle $text
    close $handle
    file copy -force [file join $root xschem tia_top.sch] [file join $swapped tia_top.sch]
    set rc [file join $swapped xschemrc]
    set handle [open $rc w]
    puts $handle "set XSCHEM_LIBRARY_PATH \"\${XSCHEM_SHAREDIR}/xschem_library/devices:$swapped\""
    close $handle
    # xschem ends with status 10 here, as a pin meets a net of another name
    catch {exec xschem --rcfile $rc -n -s -q -x --no_x -o $swapped [file join $swapped tia_top.sch] 2>@1}
    regexp -line {^x\S+\s+(.*)\s+tia\s*$} [read_file [file join $swapped tia_top.spice]] -> nets
    set nets
} -result {out in vdd vss}

test xschem-no-subckt {a netlist without the subcircuit fails} -body {
    set path [file join $folder empty.spice]
    set handle [open $path w]
    puts $handle "* nothing"
    close $handle
    subckt_ports $path
} -returnCodes error -match glob -result {no .subckt tia in*}

cleanupTests
