# Model tests
# Each test compiles the Verilog-A model on a table of the given block runs
# and reads its frequency from an ngspice operating point.
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [info script]] .. benches lib blocks.tcl]
set pi [expr {acos(-1)}]
set folder [file join [file dirname [info script]] .. build tests model_[pid]]
file mkdir [file join $folder blocks]
set blocks::settings [dict create dir $folder corner test]
blocks::say "model runs in $folder"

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

# Core with the same values at every code of the table and every temperature
proc flat_core {fields} {
    set core {}
    foreach code $table::codes {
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

# Frequency change against 27 C, in ppm
proc model_drift {params code temperature} {
    return [lindex [model::drift [model::compile $params] $code [list $temperature]] 0]
}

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
    set drift [model_drift $params 0 70]
    list [expr {$drift < 0}] [expr {abs($drift - $expected) < 0.01}]
} -result {1 1}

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
        set y_coil [measure::inverse [list 3.77 [expr {2 * $omega * $l_common}]]]
        set y_node [list [lindex $y_coil 0] [expr {2 * $omega * 1.5e-12 + [lindex $y_coil 1]}]]
        lappend reactance [lindex [measure::inverse $y_node] 1]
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

test missing-3 {a tank without its run at 70 C fails} -body {
    set tank [tank_params]
    dict unset tank 70
    model::frequency [dict create tank $tank core [flat_core {}]] 32 27
} -returnCodes error -match glob -result {*70 C*}

test code-1 {the coupling of a code is the sum of its bits' own} -body {
    set core [flat_core {}]
    foreach code $table::codes {
        foreach t {0 27 37 70} {
            dict set core $code $t coupling [expr {$code == 0 ? 0.0 : -3e-6 * [llength [lsearch -all [table::bits $code] 1]]}]
        }
    }
    set f0 [model::frequency [dict create tank [tank_params] core [flat_core {}]] 0 27]
    set osdi [model::compile [dict create tank [tank_params] core $core]]
    set shifts [lmap code {1 3 7 63} {measure::ppm [dict get [model::frequencies $osdi [list $code] 27] $code 27] $f0}]
    format %.2f [expr {[lindex $shifts 3] / [lindex $shifts 0]}]
} -result 6.00

test missing-2 {a core quantity that is missing fails} -body {
    set core [flat_core {}]
    dict unset core 16 37 coupling
    model::frequency [dict create tank [tank_params] core $core] 32 37
} -returnCodes error -match glob -result {*coupling*}

cleanupTests
