# Extracted core tests
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. benches lib blocks.tcl]

set scratch [file join [temporaryDirectory] layout_scratch]
file delete -force $scratch
file mkdir $scratch

proc merged {} {
    set target [file join $::scratch merged.spice]
    exec [info nameofexecutable] [file join $::here .. layout merge.tcl] [file join $::cases extracted_fingers.spice] $target
    set handle [open $target r]
    set text [read $handle]
    close $handle
    return $text
}

# Merged fingers
test merge-1 {three tail fingers in either orientation become one device} -body {
    regexp -line {^X\d+ vss vtail xcorei_sp vss sg13_lv_nmos w=9e-07 l=1u ng=3 .*pre_layout=0$} [merged]
} -result 1

test merge-2 {a finger taken the other way round adds its drain area to the source} -body {
    regexp -line {^X\d+ vss vtail xcorei_sp vss .* ad=1.71e-13 as=2.14e-13 } [merged]
} -result 1

test merge-3 {a single finger and the resistor pass unchanged in size} -body {
    list [regexp -line {^X\d+ ip in xcorei_sp vss sg13_lv_nmos w=1.5e-07 l=0.13u ng=1 } [merged]] \
        [regexp -line {^X\d+ xcorei_sp xcorei_sn vss rhigh l=0.59u w=4u$} [merged]]
} -result {1 1}

test merge-4 {capacitors and the leak of a floating net are kept} -body {
    list [regexp -line {^Cw0 ip in 1.5e-15$} [merged]] [regexp -line {^Cw1 net_1_2 ip 2e-16$} [merged]] \
        [regexp -line {^Rfloat0 net_1_2 0 1e15$} [merged]]
} -result {1 1 1}

test merge-5 {an unknown card stops the merge} -body {
    set source [file join $::scratch bad.spice]
    set handle [open $source w]
    puts $handle ".subckt tnull_core ip in vss\nL1 ip in 1n\n.ends"
    close $handle
    catch {exec [info nameofexecutable] [file join $::here .. layout merge.tcl] $source [file join $::scratch bad_out.spice]} message
    string match "*unparsed line: L1 ip in 1n*" $message
} -result 1

# Probes inside the core, by view
test probe-1 {the schematic core is probed through its hierarchy} -body {
    unset -nocomplain blocks::core_probes
    dict set blocks::settings netlist [file join $::cases cells_without_loop.spice]
    list [blocks::core_probe sp] [blocks::core_probe tail] [blocks::core_view]
} -result {xcorei.sp xcorei.xtp schematic}

test probe-2 {the extracted core is probed by its flat net and the tail that drives it} -body {
    unset -nocomplain blocks::core_probes
    dict set blocks::settings netlist [file join $::cases extracted_fingers.spice]
    list [blocks::core_probe sp] [blocks::core_probe tail] [blocks::core_view]
} -result {xcorei_sp x0 extracted}

file delete -force $scratch
cleanupTests
