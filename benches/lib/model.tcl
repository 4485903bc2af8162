# First-cut tank model
namespace eval model {
    variable pi [expr {acos(-1)}]
    variable harmonics {2 3}
    variable core_fields {g capacitance coupling d2 c2 d3 c3 vtail amplitude}
}

# Complex helpers on {re im} pairs
proc model::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc model::inverse {a} {
    lassign $a re im
    set norm [expr {$re * $re + $im * $im}]
    if {$norm == 0} {
        error "inverse of zero"
    }
    return [list [expr {$re / $norm}] [expr {-$im / $norm}]]
}

# Piecewise-linear interpolation with straight extension past both ends
proc model::linear {xs ys x} {
    set n [llength $xs]
    if {$n == 0 || $n != [llength $ys]} {
        error "interpolation needs matching points"
    }
    if {$n == 1} {
        return [lindex $ys 0]
    }
    set i 0
    while {$i < $n - 2 && $x > [lindex $xs [expr {$i + 1}]]} {
        incr i
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys [expr {$i + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# Lagrange polynomial through every point
proc model::lagrange {xs ys x} {
    set n [llength $xs]
    if {$n == 0 || $n != [llength $ys]} {
        error "interpolation needs matching points"
    }
    set sum 0.0
    for {set i 0} {$i < $n} {incr i} {
        set term [lindex $ys $i]
        set xi [lindex $xs $i]
        for {set j 0} {$j < $n} {incr j} {
            if {$j == $i} continue
            set xj [lindex $xs $j]
            set term [expr {$term * ($x - $xj) / double($xi - $xj)}]
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

proc model::sorted_keys {dictionary} {
    return [lsort -real [dict keys $dictionary]]
}

# Tank parameters at a temperature
proc model::tank_at {params temperature} {
    set tank [dict get $params tank]
    set temps [sorted_keys $tank]
    set result {}
    foreach field {l_half r_half l_common r_common c_node r_cap} {
        set ys {}
        foreach t $temps {
            lappend ys [dict get $tank $t $field]
        }
        dict set result $field [linear $temps $ys $temperature]
    }
    return $result
}

# Capacitor branch of one node (MIM with its series resistance)
proc model::cap_admittance {tank omega} {
    set c [dict get $tank c_node]
    set zc [list [dict get $tank r_cap] [expr {-1.0 / ($omega * $c)}]]
    return [inverse $zc]
}

# Inductor branch of one node, from the centre tap, in the differential mode
# and in the common mode (the coupled halves give each its own inductance)
proc model::inductor_admittance {tank omega} {
    return [inverse [list [dict get $tank r_half] [expr {$omega * [dict get $tank l_half]}]]]
}

proc model::common_admittance {tank omega} {
    return [inverse [list [dict get $tank r_common] [expr {$omega * [dict get $tank l_common]}]]]
}

# Differential admittance of the tank
# Differential drive puts both inductor halves in series and both MIMs in series.
proc model::tank_admittance {tank omega} {
    set y_cap [cap_admittance $tank $omega]
    set y_ind [inductor_admittance $tank $omega]
    return [list [expr {([lindex $y_cap 0] + [lindex $y_ind 0]) / 2.0}] \
                 [expr {([lindex $y_cap 1] + [lindex $y_ind 1]) / 2.0}]]
}

# Core quantities at a code and temperature
# Each sampled code is first interpolated in temperature, then a polynomial runs
# through the codes.
proc model::core_at {params code temperature} {
    variable core_fields
    set core [dict get $params core]
    set codes [sorted_keys $core]
    set result {}
    foreach field $core_fields {
        set at_codes {}
        foreach c $codes {
            set temps [sorted_keys [dict get $core $c]]
            set ys {}
            foreach t $temps {
                lappend ys [dict get $core $c $t $field]
            }
            lappend at_codes [linear $temps $ys $temperature]
        }
        dict set result $field [lagrange $codes $at_codes $code]
    }
    return $result
}

# Capacitance of the core devices, differential
# At code 0 no coupling current flows, so the core's capacitance there is
# taken as that of its devices, wires and detector inputs alone.
proc model::core_capacitance {params temperature} {
    set core [dict get $params core]
    set lowest [lindex [sorted_keys $core] 0]
    return [dict get [core_at $params $lowest $temperature] capacitance]
}

# Harmonic (Groszkowski) susceptance
# The core's harmonic currents flow into the tank, which is capacitive above
# resonance. Their reactive power must be balanced at the fundamental, so the
# tank runs at this extra (negative) susceptance. Odd harmonics are differential
# and even ones common mode, and each sees its own tank impedance.
proc model::harmonic_susceptance {tank core c_core omega} {
    variable harmonics
    set sum 0.0
    foreach n $harmonics {
        set w [expr {$n * $omega}]
        set y_core [list 0.0 [expr {$w * $c_core}]]
        set z_diff [inverse [add [tank_admittance $tank $w] $y_core]]
        set y_core_node [list 0.0 [expr {2.0 * $w * $c_core}]]
        set z_node [inverse [add [add [cap_admittance $tank $w] [common_admittance $tank $w]] $y_core_node]]
        set sum [expr {$sum + $n * ([lindex $z_diff 1] * [dict get $core d$n] \
                                    + 2.0 * [lindex $z_node 1] * [dict get $core c$n])}]
    }
    return $sum
}

# Net susceptance of one tank with its core
# The core's susceptance is split into the capacitance that it shows at code 0,
# which follows the frequency, and the coupling current's share, which is
# taken as fixed over the few tenths of a percent that the frequency moves.
proc model::susceptance {params code temperature omega} {
    set tank [tank_at $params $temperature]
    set core [core_at $params $code $temperature]
    set c_core [core_capacitance $params $temperature]
    set b_tank [lindex [tank_admittance $tank $omega] 1]
    return [expr {$b_tank + $omega * $c_core + [dict get $core coupling] \
                  - [harmonic_susceptance $tank $core $c_core $omega]}]
}

# Oscillation frequency in Hz
# The net susceptance rises with frequency near resonance, so the root is
# bracketed around the tank's own resonance and halved down to 1e-13.
proc model::frequency {params code temperature} {
    variable pi
    set tank [tank_at $params $temperature]
    set omega0 [expr {1.0 / sqrt(2.0 * [dict get $tank l_half] * [dict get $tank c_node] / 2.0)}]
    set low [expr {0.7 * $omega0}]
    set high [expr {1.3 * $omega0}]
    set s_low [susceptance $params $code $temperature $low]
    set s_high [susceptance $params $code $temperature $high]
    if {$s_low >= 0 || $s_high <= 0} {
        error "no oscillation frequency within 30 % of the tank's resonance at code $code, $temperature C"
    }
    for {set i 0} {$i < 60 && ($high - $low) > 1e-13 * $low} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[susceptance $params $code $temperature $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 4.0 / $pi}]
}

# Parallel loss conductance of the tank
proc model::loss {params temperature omega} {
    return [lindex [tank_admittance [tank_at $params $temperature] $omega] 0]
}

# Frequency change against 27 C over a temperature list, in ppm
proc model::drift {params code temperatures {reference 27.0}} {
    set f_reference [frequency $params $code $reference]
    set result {}
    foreach t $temperatures {
        lappend result [expr {([frequency $params $code $t] - $f_reference) / $f_reference * 1e6}]
    }
    return $result
}
