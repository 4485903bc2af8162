# Model table tests
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [info script]] .. benches lib measure.tcl]
source [file join [file dirname [info script]] .. benches lib table.tcl]

# A field whose bits carry their own weights, with a bend in code
proc field_value {code} {
    set weights {1.1e-6 2.3e-6 4.1e-6 8.6e-6 15.8e-6 33.0e-6}
    set sum 2e-5
    foreach bit [table::bits $code] weight $weights {
        set sum [expr {$sum + $bit * $weight}]
    }
    return [expr {$sum - 9e-9 * $code * $code}]
}

test fit-1 {the table's codes give back every code of a field with its own bit weights and a bend} -body {
    set values {}
    foreach code $table::codes {
        dict set values $code [field_value $code]
    }
    set coefficients [table::coefficients $values]
    set worst 0.0
    for {set code 0} {$code < 64} {incr code} {
        set worst [expr {max($worst, abs([table::value $coefficients $code] - [field_value $code]))}]
    }
    expr {$worst < 1e-15}
} -result 1

test fit-2 {a missing code fails} -body {
    table::coefficients {0 1.0 1 2.0 2 3.0}
} -returnCodes error -match glob -result {no value at code 4}

test fit-3 {a value that is not a number fails} -body {
    set values {}
    foreach code $table::codes {
        dict set values $code 1.0
    }
    dict set values 16 nan
    table::coefficients $values
} -returnCodes error -match glob -result {no value at code 16}

test own-1 {a code's own runs move the base so that the table gives them} -body {
    set params {}
    foreach code [concat $table::codes 44] {
        dict set params core $code 27 coupling [expr {[field_value $code] + ($code == 44 ? 1e-6 : 0.0)}]
    }
    set rows [table::field $params coupling 44]
    format %.4e [expr {[table::value [dict get $rows 27] 44] - [field_value 44]}]
} -result 1.0000e-06

test single-1 {a core of one code gives its value at every code} -body {
    set params [dict create core {44 {27 {coupling 2.5e-4}}}]
    expr {[table::value [dict get [table::field $params coupling] 27] 3] == 2.5e-4}
} -result 1

test value-1 {a code without its own runs takes the table, linear in temperature} -body {
    set params {}
    foreach code $table::codes {
        foreach t {27 37} {
            dict set params core $code $t vtail [expr {0.5 + 0.001 * $code + 0.002 * ($t - 27)}]
        }
    }
    format %.4f [table::core_value $params 40 32 vtail]
} -result 0.5500

test tank-1 {the quadratic temperature coefficients come back from runs at 0, 27 and 70 C} -body {
    set tank {}
    foreach t {0 27 70} {
        set x [expr {$t - 27.0}]
        dict set tank $t [dict create l_half 2.5e-9 l_common 0.44e-9 r_half [expr {3.77 * (1 + 3.8e-3 * $x)}] \
            r_common 3.77 c_node [expr {1.6e-12 * (1 + 3.6e-6 * $x + 2e-9 * $x * $x)}] r_cap 0.05]
    }
    set result [table::tank [dict create tank $tank]]
    list [format %.3e [dict get $result tc1_r]] [format %.1e [dict get $result tc2_c]] [format %.2e [dict get $result tc1_c]]
} -result {3.800e-03 2.0e-09 3.60e-06}

test tank-2 {a tank without its run at 0 C fails} -body {
    table::tank [dict create tank {27 {} 70 {}}]
} -returnCodes error -match glob -result {no tank block run at 0 C}

cleanupTests
