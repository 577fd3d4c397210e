# ============================================================================
# equations.tcl  equations (1) to (9) of the compression-stage TIA paper
# ============================================================================

package provide cabsize::equations 1.0

namespace eval equations {
    variable boltzmann   1.380649e-23
    variable temperature 27.0
    # Channel noise factor of the long-channel textbook, as the document
    # names none
    variable gamma       [expr {2.0 / 3.0}]
    variable noise_start 1e4
}

# ----------------------------------------------------------------------------
# Equations of one corner
# ----------------------------------------------------------------------------
# parameters: small-signal parameters at 1 uA by device name; comp: those
# of Mcomp at the 5 mA point; loads: the stated capacitances
proc equations::evaluate {parameters comp loads} {
    variable boltzmann
    variable temperature
    variable gamma
    variable noise_start
    set pi [expr {acos(-1.0)}]
    foreach name {Mn1 Mn2 Mp1 Mp2} {
        set gm($name)  [dict get $parameters $name gm]
        set rds($name) [expr {1.0 / [dict get $parameters $name gds]}]
        set cgs($name) [dict get $parameters $name cgs]
        set cgd($name) [dict get $parameters $name cgd]
    }
    set rf [expr {1.0 / [dict get $parameters RF g]}]

    # (6) cascode inverter gain
    set gm_total [expr {$gm(Mn1) + $gm(Mp1)}]
    set rn [expr {$gm(Mn2) * $rds(Mn2) * $rds(Mn1)}]
    set rp [expr {$gm(Mp2) * $rds(Mp2) * $rds(Mp1)}]
    set ro [expr {$rn * $rp / ($rn + $rp)}]
    set avc [expr {$gm_total * $ro}]

    # (1) at low frequency, (5), (7) and (2)
    set zt [expr {$rf * $avc / (1.0 + $avc)}]
    set rin [expr {$rf / (1.0 + $avc)}]
    set fixture [corners::input_load $loads]
    set cin [expr {$fixture + $cgs(Mn1) + $cgs(Mp1) + $cgd(Mn1) + $cgd(Mp1)}]
    set bandwidth [expr {(1.0 + $avc) / (2.0 * $pi * $rf * $cin)}]

    # r_Comp from the square law at Mcomp's 5 mA bias: lambda is gds over id
    # and mu Cox W/L comes from id = mu Cox W/L (Vgs - Vt)^2 / 2, which has
    # no value below threshold
    set id  [dict get $comp id]
    set overdrive [expr {[dict get $comp vgs] - [dict get $comp vth]}]
    set lambda [expr {[dict get $comp gds] / $id}]
    if {$overdrive > 0.0} {
        set beta [expr {2.0 * $id / ($overdrive * $overdrive)}]
        set r_comp [expr {1.0 / ($lambda * $beta * $overdrive * $overdrive)}]
    } else {
        set beta Inf
        set r_comp Inf
    }

    # (4) compressed gain
    set zt_min [expr {$rin / ($rin + $r_comp) * $rf}]

    # (8) and (9): RF at the input, the four channel noises at the output
    # through Zo, which over Zt of (1) is (1 + s RF Cin) / (Gm RF);
    # integrated in closed form to the bandwidth of (2)
    set kt4 [expr {4.0 * $boltzmann * ($temperature + 273.15)}]
    set white_rf [expr {$kt4 / $rf}]
    set channel [expr {$kt4 * $gamma * ($gm(Mn1) + $gm(Mp1) + $gm(Mn2) + $gm(Mp2))}]
    set referred [expr {$channel / pow($gm_total * $rf, 2)}]
    set k [expr {2.0 * $pi * $rf * $cin}]
    set f1 $noise_start
    set f2 $bandwidth
    set power [expr {($white_rf + $referred) * ($f2 - $f1) + $referred * $k * $k * (pow($f2, 3) - pow($f1, 3)) / 3.0}]

    return [dict create avc $avc ro $ro zt $zt rin $rin cin $cin bandwidth $bandwidth \
        r_comp $r_comp zt_min $zt_min noise [expr {sqrt($power)}] lambda $lambda beta $beta \
        overdrive $overdrive]
}
