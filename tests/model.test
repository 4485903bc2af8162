# First-cut model tests
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [info script]] .. benches lib model.tcl]
set pi [expr {acos(-1)}]

# Tank of 5 nH and 7.54 ohm differential, 0.75 pF differential, r with tc1 3.8e-3,
# with uncoupled halves unless a common-mode inductance is given
proc tank_params {{l_common 2.5e-9}} {
    set tank {}
    foreach t {0 27 37 70} {
        dict set tank $t [dict create l_half 2.5e-9 l_common $l_common \
            r_half [expr {3.77 * (1 + 3.8e-3 * ($t - 27))}] r_common [expr {3.77 * (1 + 3.8e-3 * ($t - 27))}] \
            c_node 1.5e-12 r_cap 0.0]
    }
    return $tank
}

# Core with the same values at every code and temperature
proc flat_core {fields} {
    set core {}
    foreach code {0 32 63} {
        foreach t {0 27 37 70} {
            dict set core $code $t [dict merge [dict create g 0.0 capacitance 0.0 coupling 0.0 \
                d2 0.0 c2 0.0 d3 0.0 c3 0.0 vtail 0.5 amplitude 0.4 loss_per_vtail -1.0] $fields]
        }
    }
    return $core
}

# Frequency where a series RL in parallel with C has zero susceptance
proc closed_form {l r c} {
    return [expr {sqrt(1.0 / ($l * $c) - ($r * $r) / ($l * $l)) / (2 * $::pi)}]
}

test linear-1 {interpolation between points} -body {
    model::linear {0 27 70} {1.0 2.0 4.0} 48.5
} -result 3.0

test linear-2 {straight extension past the last point} -body {
    model::linear {0 27 70} {1.0 2.0 4.0} 113
} -result 6.0

test linear-3 {no points fail} -body {
    model::linear {} {} 1
} -returnCodes error -match glob -result {*matching points*}

test lagrange-1 {a quadratic through three codes is exact between them} -body {
    set ys [lmap c {0 32 63} {expr {1.0 + 0.02 * $c - 1e-4 * $c * $c}}]
    format %.6f [model::lagrange {0 32 63} $ys 40]
} -result [format %.6f [expr {1.0 + 0.02 * 40 - 1e-4 * 1600}]]

test tank-1 {tank alone runs where its susceptance is zero} -body {
    set params [dict create tank [tank_params] core [flat_core {}]]
    set f [model::frequency $params 0 27]
    expr {abs($f / [closed_form 5e-9 7.54 0.75e-12] - 1) < 1e-9}
} -result 1

test tank-2 {drift of the tank alone from its loss} -body {
    set params [dict create tank [tank_params] core [flat_core {}]]
    set f27 [closed_form 5e-9 7.54 0.75e-12]
    set f70 [closed_form 5e-9 [expr {7.54 * (1 + 3.8e-3 * 43)}] 0.75e-12]
    set expected [expr {($f70 / $f27 - 1) * 1e6}]
    set drift [lindex [model::drift $params 0 {70}] 0]
    list [expr {$drift < 0}] [expr {abs($drift - $expected) < 0.01}]
} -result {1 1}

test tank-3 {differential admittance of the tank} -body {
    set tank [dict create l_half 2.5e-9 l_common 0.441e-9 r_half 3.77 r_common 3.77 c_node 1.5e-12 r_cap 0.0]
    set omega [expr {2 * $pi * 2.4e9}]
    lassign [model::tank_admittance $tank $omega] g b
    set z_re 7.54
    set z_im [expr {$omega * 5e-9}]
    set norm [expr {$z_re ** 2 + $z_im ** 2}]
    list [format %.6e $g] [format %.6e $b]
} -result [list [format %.6e [expr {7.54 / (7.54 ** 2 + (2 * $pi * 2.4e9 * 5e-9) ** 2)}]] \
               [format %.6e [expr {2 * $pi * 2.4e9 * 0.75e-12 - 2 * $pi * 2.4e9 * 5e-9 / (7.54 ** 2 + (2 * $pi * 2.4e9 * 5e-9) ** 2)}]]]

test core-1 {the core's capacitance adds to the tank's} -body {
    set params [dict create tank [tank_params] core [flat_core {capacitance 10e-15}]]
    set f [model::frequency $params 32 27]
    expr {abs($f / [closed_form 5e-9 7.54 0.76e-12] - 1) < 1e-9}
} -result 1

test core-2 {a coupling susceptance lowers the frequency by b over 2 omega C} -body {
    set params [dict create tank [tank_params] core [flat_core {coupling 1e-4}]]
    set plain [dict create tank [tank_params] core [flat_core {}]]
    set f0 [model::frequency $plain 0 27]
    set shift [expr {([model::frequency $params 32 27] / $f0 - 1) * 1e6}]
    set expected [expr {-1e-4 / (2 * 2 * $pi * $f0 * 0.75e-12) * 1e6}]
    list [expr {$shift < 0}] [expr {abs($shift / $expected - 1) < 0.03}]
} -result {1 1}

test core-4 {core quantities follow a quadratic in code} -body {
    set core [flat_core {}]
    foreach code {0 32 63} {
        foreach t {0 27 37 70} {
            dict set core $code $t coupling [expr {-4e-6 * $code + 2e-8 * $code * $code}]
        }
    }
    set b [dict get [model::core_at [dict create core $core] 40 27] coupling]
    format %.6e $b
} -result [format %.6e [expr {-4e-6 * 40 + 2e-8 * 1600}]]

test core-3 {core quantities follow temperature between samples} -body {
    set core [flat_core {}]
    foreach code {0 32 63} {
        foreach t {0 27 37 70} {
            dict set core $code $t vtail [expr {0.5 + 0.002 * $t}]
        }
    }
    format %.4f [dict get [model::core_at [dict create core $core] 32 50] vtail]
} -result 0.6000

test harmonic-1 {third harmonic lowers the frequency by 9/16 (I3/I1)^2 / Q^2} -body {
    set omega [expr {1.0 / sqrt(5e-9 * 0.75e-12)}]
    set target 100e-6
    set d3 [expr {$target * 16 * ($omega * 0.75e-12) ** 2 / 9}]
    set params [dict create tank [tank_params] core [flat_core [list d3 $d3]]]
    set plain [dict create tank [tank_params] core [flat_core {}]]
    set shift [expr {([model::frequency $params 32 27] / [model::frequency $plain 32 27] - 1) * 1e6}]
    expr {abs($shift + 100) < 3}
} -result 1

test harmonic-2 {common-mode second harmonic lowers the frequency by 2/3 (I2/V1)^2 / (omega C)^2} -body {
    set omega [expr {1.0 / sqrt(5e-9 * 0.75e-12)}]
    set c2 [expr {100e-6 * 3 * ($omega * 0.75e-12) ** 2 / 2}]
    set params [dict create tank [tank_params] core [flat_core [list c2 $c2]]]
    set plain [dict create tank [tank_params] core [flat_core {}]]
    set shift [expr {([model::frequency $params 32 27] / [model::frequency $plain 32 27] - 1) * 1e6}]
    expr {abs($shift + 100) < 3}
} -result 1

test harmonic-coupled {coupled halves scale the common-mode second harmonic's shift by their node reactance at twice the carrier} -body {
    set omega [expr {1.0 / sqrt(5e-9 * 0.75e-12)}]
    set c2 [expr {100e-6 * 3 * ($omega * 0.75e-12) ** 2 / 2}]
    set shifts {}
    foreach l_common {2.5e-9 0.441e-9} {
        set params [dict create tank [tank_params $l_common] core [flat_core [list c2 $c2]]]
        set plain [dict create tank [tank_params $l_common] core [flat_core {}]]
        lappend shifts [expr {[model::frequency $params 32 27] / [model::frequency $plain 32 27] - 1}]
    }
    set reactance {}
    foreach l_common {2.5e-9 0.441e-9} {
        set y_node [model::add [list 0.0 [expr {2 * $omega * 1.5e-12}]] [model::inverse [list 3.77 [expr {2 * $omega * $l_common}]]]]
        lappend reactance [lindex [model::inverse $y_node] 1]
    }
    set ratio [expr {[lindex $shifts 1] / [lindex $shifts 0]}]
    set expected [expr {[lindex $reactance 1] / [lindex $reactance 0]}]
    list [expr {$ratio < 0}] [expr {abs($ratio / $expected - 1) < 0.05}]
} -result {1 1}

test harmonic-3 {twice the harmonic current squared gives twice the shift} -body {
    set plain [dict create tank [tank_params] core [flat_core {}]]
    set f0 [model::frequency $plain 32 27]
    set shifts {}
    foreach d3 {1e-8 2e-8} {
        set params [dict create tank [tank_params] core [flat_core [list d3 $d3]]]
        lappend shifts [expr {[model::frequency $params 32 27] / $f0 - 1}]
    }
    format %.2f [expr {[lindex $shifts 1] / [lindex $shifts 0]}]
} -result 2.00

test missing-1 {a model without core runs fails} -body {
    model::frequency [dict create tank [tank_params]] 32 27
} -returnCodes error -match glob -result {*core*}

test missing-2 {a core quantity that is missing fails} -body {
    set core [flat_core {}]
    dict unset core 32 37 coupling
    model::frequency [dict create tank [tank_params] core $core] 32 37
} -returnCodes error -match glob -result {*coupling*}

cleanupTests
