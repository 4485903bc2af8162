# Waveform measurement tests
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [info script]] .. benches lib measure.tcl]
set cases [file join [file dirname [info script]] cases]
set pi [expr {acos(-1)}]

# Sample a function on a slightly uneven grid
proc sampled {body stop step} {
    set times {}
    set values {}
    set i 0
    for {set t 0.0} {$t <= $stop} {set t [expr {$i * $step + ($i % 3) * 0.2 * $step}]} {
        lappend times $t
        lappend values [apply [list t $body] $t]
        incr i
    }
    return [list $times $values]
}

# Crossing times of 60 cycles at one frequency and 51 at another
proc stepped_crossings {f1 f2} {
    set t 0.0
    set result [list $t]
    for {set i 0} {$i < 111} {incr i} {
        set t [expr {$t + 1.0 / ($i < 60 ? $f1 : $f2)}]
        lappend result $t
    }
    return $result
}

test table-1 {reads columns of a good table} -body {
    lassign [measure::read_table [file join $cases table_good.txt] 4] t v - i
    list [llength $t] [lindex $v 2] [lindex $i 1]
} -result {3 8.00000000e-01 -2.00000000e-03}

test table-2 {a missing table fails} -body {
    measure::read_table [file join $cases no_such_table.txt] 4
} -returnCodes error -match glob -result {*missing*}

test table-3 {a field that is not a number fails} -body {
    measure::read_table [file join $cases table_garbled.txt] 4
} -returnCodes error -match glob -result {*line 2*not a number*}

test table-4 {a truncated row fails} -body {
    measure::read_table [file join $cases table_truncated.txt] 4
} -returnCodes error -match glob -result {*line 3*fields*}

test table-5 {an empty table fails} -body {
    measure::read_table [file join $cases table_empty.txt] 4
} -returnCodes error -match glob -result {*0 rows*}

test table-6 {a table with other columns than expected fails} -body {
    measure::read_table [file join $cases table_good.txt] 6
} -returnCodes error -match glob -result {*4 fields, expected 6*}

test crossings-1 {rising crossings of a sine at 2.4 GHz} -body {
    lassign [sampled {expr {sin(2 * $::pi * 2.4e9 * $t - $::pi / 4)}} 10e-9 5e-12] t v
    set c [measure::crossings $t $v rise]
    list [llength $c] [format %.4f [expr {[lindex $c 0] * 2.4e9}]] [format %.4f [expr {[lindex $c 1] * 2.4e9}]]
} -result {24 0.1250 1.1250}

test crossings-2 {falling crossings lie half a period after rising ones} -body {
    lassign [sampled {expr {sin(2 * $::pi * 2.4e9 * $t - $::pi / 4)}} 10e-9 5e-12] t v
    set c [measure::crossings $t $v fall]
    format %.4f [expr {[lindex $c 0] * 2.4e9}]
} -result {0.6250}

test crossings-3 {a crossing of another level} -body {
    set c [measure::crossings {0 1 2 3} {0 1 2 3} rise 1.5]
    format %.3f [lindex $c 0]
} -result {1.500}

test crossings-4 {an unknown edge fails} -body {
    measure::crossings {0 1} {0 1} both
} -returnCodes error -match glob -result {*rise or fall*}

test frequency-1 {frequency of a 2.4 GHz sine within 0.01 ppm} -body {
    lassign [sampled {expr {0.2 * sin(2 * $::pi * 2.4e9 * $t + 0.3)}} 20e-9 5e-12] t v
    set f [measure::frequency [measure::crossings $t $v]]
    expr {abs($f / 2.4e9 - 1) < 1e-8}
} -result 1

test frequency-2 {two crossings are too few} -body {
    measure::frequency {1e-9 2e-9}
} -returnCodes error -match glob -result {*too few*}

test windows-1 {a window after the step runs 10 ppm fast} -body {
    set c [stepped_crossings 2.4e9 [expr {2.4e9 * (1 + 10e-6)}]]
    set before [measure::window_frequency $c 0.0 50]
    set after [measure::window_frequency $c [expr {60 / 2.4e9}] 50]
    list [format %.6g $before] [format %.3f [measure::ppm $after $before]]
} -result {2.4e+09 10.000}

test windows-2 {a window after the step runs 10 ppm slow} -body {
    set c [stepped_crossings 2.4e9 [expr {2.4e9 * (1 - 10e-6)}]]
    set before [measure::window_frequency $c 0.0 50]
    set after [measure::window_frequency $c [expr {60 / 2.4e9}] 50]
    format %.3f [measure::ppm $after $before]
} -result {-10.000}

test windows-3 {a window opens at the first crossing after its start} -body {
    set c {0.0 1.0 2.0 3.1 4.2 5.3}
    format %.4f [measure::window_frequency $c 1.5 2]
} -result [format %.4f [expr {2 / 2.2}]]

test windows-4 {a window longer than the record fails} -body {
    measure::window_frequency [stepped_crossings 2.4e9 2.4e9] 0.0 200
} -returnCodes error -match glob -result {*fewer than 200 cycles*}

test phase-1 {Q leading I by 90 degrees reads +90} -body {
    set f 2.4e9
    lassign [sampled {expr {sin(2 * $::pi * 2.4e9 * $t)}} 10e-9 5e-12] t vi
    lassign [sampled {expr {sin(2 * $::pi * 2.4e9 * $t + $::pi / 2)}} 10e-9 5e-12] t vq
    format %.2f [measure::phase [measure::crossings $t $vi] [measure::crossings $t $vq]]
} -result {90.00}

test phase-2 {Q lagging I by 90 degrees reads -90} -body {
    lassign [sampled {expr {sin(2 * $::pi * 2.4e9 * $t)}} 10e-9 5e-12] t vi
    lassign [sampled {expr {sin(2 * $::pi * 2.4e9 * $t - $::pi / 2)}} 10e-9 5e-12] t vq
    format %.2f [measure::phase [measure::crossings $t $vi] [measure::crossings $t $vq]]
} -result {-90.00}

test phase-3 {a phase near 180 degrees does not average to zero} -body {
    set ci {0 1 2 3 4 5}
    set cq {0.51 1.49 2.51 3.49}
    format %.1f [expr {abs([measure::phase $ci $cq])}]
} -result {180.0}

test fourier-1 {phasor of a cosine with a phase, on an uneven grid} -body {
    lassign [sampled {expr {0.3 * cos(2 * $::pi * 2.4e9 * $t + 0.5) + 0.1}} 6e-9 5e-12] t v
    lassign [measure::fourier $t $v 2.4e9 1 1e-9] re im
    list [format %.3f [expr {hypot($re, $im)}]] [format %.3f [expr {atan2($im, $re)}]]
} -result {0.300 0.500}

test fourier-2 {third harmonic of a sine reads with its sign} -body {
    lassign [sampled {expr {sin(2 * $::pi * 2.4e9 * $t) + 0.05 * sin(3 * 2 * $::pi * 2.4e9 * $t)}} 6e-9 2e-12] t v
    lassign [measure::fourier $t $v 2.4e9 3] re im
    list [format %.4f $re] [format %.4f $im]
} -result {0.0000 -0.0500}

test fourier-3 {mean over whole periods} -body {
    lassign [sampled {expr {0.3 * sin(2 * $::pi * 2.4e9 * $t) - 0.25}} 5e-9 5e-12] t v
    format %.5f [measure::mean $t $v 2.4e9]
} -result {-0.25000}

test fourier-4 {a record shorter than a period fails} -body {
    measure::fourier {0 1e-10} {0 1} 2.4e9 1
} -returnCodes error -match glob -result {*shorter than one period*}

test drift-1 {drift in ppm against the reference, both signs} -body {
    lmap x [measure::drift {2.4001e9 2.3998e9} 2.4e9] {format %.2f $x}
} -result {41.67 -83.33}

test extremes-1 {highest and lowest, one order} -body {
    measure::extremes {-58 12 -123}
} -result {12 -123}

test extremes-2 {highest and lowest, the other order} -body {
    measure::extremes {-123 12 -58}
} -result {12 -123}

test extremes-3 {a value that is not a number fails} -body {
    measure::extremes {12 nan}
} -returnCodes error -match glob -result {*not a number*}

test extremes-4 {no values fail} -body {
    measure::extremes {}
} -returnCodes error -match glob -result {*no values*}

test model-error-1 {largest distance, worst at 0 C} -body {
    measure::model_error {-60 -100} {-10 -90}
} -result 50

test model-error-2 {largest distance, worst at 70 C} -body {
    measure::model_error {-10 -90} {-60 -40}
} -result 50

test model-error-3 {a sign swap counts in full} -body {
    measure::model_error {30 -40} {-30 -40}
} -result 60

test model-error-4 {unpaired changes fail} -body {
    measure::model_error {30 -40} {-30}
} -returnCodes error -match glob -result {*do not pair*}

test counter-1 {gate count across the 24-bit wrap} -body {
    set first [measure::counter [expr {(1 << 24) - 100.5}]]
    set last [measure::counter [expr {(1 << 24) - 100.5 + 504000}]]
    list $first $last [measure::gate_count $first $last]
} -result {16777115 503899 504000}

test counter-2 {gate count without a wrap} -body {
    measure::gate_count [measure::counter 1000.7] [measure::counter 505000.2]
} -result 504000

test statistics-1 {mean and sample standard deviation} -body {
    lmap value [measure::statistics {1.0 2.0 3.0 4.0}] {format %.6f $value}
} -result {2.500000 1.290994}

cleanupTests
