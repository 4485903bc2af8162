# Sign-off record tests
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [info script]] .. benches lib records.tcl]

test printed-1 {reads the one printed figure} -body {
    records::printed "bench: start\nerror_deg = -0.652\nsteps = 12" error_deg log
} -result -0.652

test printed-2 {a figure printed twice fails} -body {
    records::printed "error_deg = 1.0\nerror_deg = 2.0" error_deg log
} -returnCodes error -result {log: no single line 'error_deg = number'}

test printed-3 {a figure that is not a number fails} -body {
    records::printed "error_deg = nan" error_deg log
} -returnCodes error -result {log: no single line 'error_deg = number'}

test read-1 {a missing record fails} -body {
    records::read_text /nonexistent/values.csv
} -returnCodes error -result {missing /nonexistent/values.csv}

cleanupTests
