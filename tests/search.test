# Trim search tests
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [info script]] .. benches lib search.tcl]

# Parabolic drift whose vertex moves 8 K a code
# The slope between 27 and 37 C is zero at the given null code, and the
# frequency rises with temperature above it.
proc parabola {null code temperature} {
    set vertex [expr {32.0 + 8.0 * ($code - $null)}]
    set curvature -0.12e-6
    set offset [expr {1 + 311e-6 * $code}]
    return [expr {2.4e9 * $offset * (1 + $curvature * (($temperature - $vertex) ** 2 - (27 - $vertex) ** 2))}]
}

test search-1 {lands on the code below a null at 37.3} -body {
    dict get [search::run {parabola 37.3}] code
} -result 37

test search-2 {keeps the next code for a null at 37.8} -body {
    dict get [search::run {parabola 37.8}] code
} -result 38

test search-3 {a null above full scale gives 63} -body {
    dict get [search::run {parabola 80}] code
} -result 63

test search-4 {a null below zero gives 0} -body {
    dict get [search::run {parabola -5}] code
} -result 0

test search-5 {every bit is tried from the MSB down} -body {
    lmap trial [lrange [dict get [search::run {parabola 37.3}] trials] 0 5] {lindex $trial 0}
} -result {32 48 40 36 38 37}

test search-6 {the room count is the cycles of 4,200 periods of 20 MHz} -body {
    set trial [lindex [dict get [search::run {parabola 37.3}] trials] 0]
    expr {abs([lindex $trial 1] - [parabola 37.3 32 27] * 4200 / 20e6) <= 1}
} -result 1

test wrap-1 {a wrap inside the gates returns the same code} -body {
    set plain [dict get [search::run {parabola 37.3}] code]
    set codes {}
    # start the counter so that the wrap falls in the first room gate, then in the first warm gate
    foreach offset [list [expr {(1 << 24) - 200000}] [expr {(1 << 24) - 900000}]] {
        lappend codes [dict get [search::run {parabola 37.3} $offset] code]
    }
    list $plain {*}$codes
} -result {37 37 37}

test wrap-2 {gate counts stay positive across the wrap} -body {
    set trials [dict get [search::run {parabola 37.3} [expr {(1 << 24) - 200000}]] trials]
    set counts [lmap trial [lrange $trials 0 5] {lindex $trial 1}]
    expr {[lindex [lsort -integer $counts] 0] > 500000}
} -result 1

test bad-1 {a frequency command that fails stops the search} -body {
    search::run {error "no model"}
} -returnCodes error -result {no model}

cleanupTests
