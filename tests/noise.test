# Phase-noise relation tests
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [info script]] .. benches lib blocks.tcl]
source [file join [file dirname [info script]] .. benches lib noise.tcl]
set pi [expr {acos(-1)}]
set kt [expr {$noise::boltzmann * 300.15}]

# Leeson's form for a tank of parallel loss R, quality Q and noise factor F
proc leeson {r q factor amplitude frequency offset} {
    set power [expr {$amplitude ** 2 / (2 * $r)}]
    return [expr {10 * log10(2 * $factor * $::kt / $power * ($frequency / (2 * $q * $offset)) ** 2)}]
}

test relation-leeson {the relation equals Leeson's form for the tank's own loss} -body {
    set r 750.0
    set frequency 2.4e9
    set capacitance 0.89e-12
    set q [expr {2 * $pi * $frequency * $capacitance * $r}]
    set density [expr {4 * $kt / $r}]
    format %.3f [expr {[noise::relation $density $capacitance 0.384 1e6] - [leeson $r $q 1.0 0.384 $frequency 1e6]}]
} -result 0.000

test relation-factor {a noise factor of 2 raises the phase noise by 3.01 dB} -body {
    set density [expr {4 * $kt / 750.0}]
    format %.2f [expr {[noise::relation [expr {2 * $density}] 0.89e-12 0.384 1e6] - [noise::relation $density 0.89e-12 0.384 1e6]}]
} -result 3.01

test relation-offset {the phase noise falls by 20 dB a decade of offset} -body {
    format %.2f [expr {[noise::relation 1e-22 0.89e-12 0.384 1e5] - [noise::relation 1e-22 0.89e-12 0.384 1e6]}]
} -result 20.00

test relation-amplitude {twice the amplitude lowers it by 6.02 dB} -body {
    format %.2f [expr {[noise::relation 1e-22 0.89e-12 0.768 1e6] - [noise::relation 1e-22 0.89e-12 0.384 1e6]}]
} -result -6.02

cleanupTests
