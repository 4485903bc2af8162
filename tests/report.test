# Susceptance budget tests
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [info script]] .. benches lib points.tcl]
source [file join [file dirname [info script]] .. benches lib report.tcl]

# Core samples with a coupling share of 0.2 of the conductance
# The own susceptance is zero at 27 C, rises by 0.5 uS/K and bends by 2 nS/K^2.
proc core_samples {} {
    set core {}
    foreach t {0 27 37 70} {
        set g [expr {-1.2e-3 * (1 + 0.004 * ($t - 27))}]
        set own [expr {0.5e-6 * ($t - 27) + 2e-9 * ($t * $t - 729)}]
        dict set core 0 $t [dict create b 1.0e-3 g -1.0e-3]
        dict set core 32 $t [dict create b [expr {1.0e-3 + 0.2 * $g + $own}] g $g]
    }
    return $core
}

test budget-1 {coupling share of the conductance} -body {
    format %.4f [dict get [report::budget [core_samples] 32] share]
} -result 0.2000

test budget-2 {own susceptance change and curvature with their signs} -body {
    set budget [report::budget [core_samples] 32]
    list [format %.2f [expr {1e6 * [dict get $budget own change]}]] \
        [format %.3f [expr {1e6 * [dict get $budget own curvature]}]]
} -result {44.80 -2.322}

test budget-3 {total change carries the coupling share} -body {
    format %.2f [expr {1e6 * [dict get [report::budget [core_samples] 32] total change]}]
} -result -22.40

test budget-4 {a code without a sample at 70 C fails} -body {
    set core [core_samples]
    dict unset core 32 70
    report::budget $core 32
} -returnCodes error -match glob -result {*70*}

cleanupTests
