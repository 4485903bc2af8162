# Wiring capacitance tests
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

proc wiring {name} {
    exec [info nameofexecutable] [file join $::here .. layout wiring.tcl] [file join $::cases $name]
}

proc failure {name} {
    set status [catch {wiring $name} message]
    list $status $message
}

# Sums and a known orbit
test wiring-1 {each sensitive net sums every capacitor on it, parallel cards included} -body {
    set report [wiring wiring_known.spice]
    list [regexp -line {^ip\s+13\.53\s+80\.000\s+met$} $report] \
        [regexp -line {^in\s+12\.00\s+80\.000\s+met$} $report] \
        [regexp -line {^xcorei_sp\s+31\.50\s+40\.000\s+met$} $report] \
        [regexp -line {^xcellb_x3_sp\s+-\s+2\.038\s+absent$} $report]
} -result {1 1 1 1}

test wiring-2 {an orbit of four equal members meets, a lone member does not and a small orbit is only counted} -body {
    set report [wiring wiring_known.spice]
    list [regexp -line {^ip-vss\s+2\.000\s+qp-vss\s+2\.000\s+in-vss\s+2\.000\s+qn-vss\s+2\.000\s+spread 0\.000 tolerance 0\.020 met$} $report] \
        [regexp -line {^ip-xcorei_sp\s+1\.500\s+qp-xcoreq_sp\s+0\.000\s+in-xcorei_sn\s+0\.000\s+qn-xcoreq_sn\s+0\.000\s+spread 1\.500 tolerance 0\.015 not met$} $report] \
        [regexp -line {^wiring: 4 orbits, 1 under 0\.05 fF not printed, 2 of 3 met, worst ip-xcorei_sp } $report]
} -result {1 1 1}

# Floating pieces
test wiring-floating {a piece that no device joins is summed for each tank node into one orbit} -body {
    set report [wiring wiring_floating.spice]
    list [regexp -line {^ip-floating\s+0\.500\s+qp-floating\s+0\.500\s+in-floating\s+0\.500\s+qn-floating\s+0\.400\s+spread 0\.100 tolerance 0\.005 not met$} $report] \
        [regexp {ip-net_upper} $report]
} -result {1 0}

# Unequal members in either order
test wiring-3 {the larger member first gives the spread and the worst orbit} -body {
    set report [wiring wiring_larger_first.spice]
    list [regexp -line {^ip-vtail\s+5\.000 .* spread 1\.000 tolerance 0\.050 not met$} $report] \
        [regexp -line {^ip-en\s+30\.000 .* spread 0\.100 tolerance 0\.301 met$} $report] \
        [regexp -line {worst ip-vtail \(spread 1\.000 fF} $report]
} -result {1 1 1}

test wiring-4 {the larger member last gives the same spread and worst orbit} -body {
    set report [wiring wiring_larger_last.spice]
    list [regexp -line {^ip-vtail\s+4\.000 .*qn-vtail\s+5\.000\s+spread 1\.000 tolerance 0\.050 not met$} $report] \
        [regexp -line {^ip-en\s+30\.100 .* spread 0\.100 tolerance 0\.301 met$} $report] \
        [regexp -line {worst ip-vtail \(spread 1\.000 fF} $report]
} -result {1 1 1}

# Orbits between tank nodes
test wiring-5 {a spread of 0.3 fF between tank nodes is not met and one of 0.1 fF is} -body {
    set report [wiring wiring_tank_spread.spice]
    list [regexp -line {^ip-qp\s+4\.300 .* spread 0\.300 tolerance 0\.200 not met$} $report] \
        [regexp -line {^ip-in\s+50\.000\s+qp-qn\s+50\.100\s+spread 0\.100 tolerance 0\.200 met$} $report]
} -result {1 1}

# Inputs that stop the script
test wiring-6 {a garbled capacitor stops the script and names its line} -body {
    failure wiring_garbled.spice
} -match glob -result {1 {*line 4: unparsed capacitance: Cw1 qp vss 2.0.1f*}}

test wiring-7 {a netlist without tank nodes stops the script} -body {
    failure wiring_no_tanks.spice
} -match glob -result {1 {*tank node ip is not a port on line 2*}}

test wiring-8 {capacitors without a tnull_core header stop the script} -body {
    failure wiring_no_header.spice
} -match glob -result {1 {*line 2: card outside .subckt tnull_core: Cw0 ip vss 2f*}}

cleanupTests
