# Mismatch group tests
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [info script]] .. benches lib mismatch.tcl]
set cases [file join [file dirname [info script]] cases]

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# Names of the kit devices that keep their mismatch
proc kept {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x\S*\s.*\m(sg13_lv_[np]mos|cap_cmim|rppd|rhigh)\M} $line]
                && ![string match -nocase *mm_ok=0* $line]} {
            lappend names [lindex $line 0]
        }
    }
    return $names
}

test group-1 {each group keeps its own device of the flat core} -body {
    set text [read_case mismatch_extracted.spice]
    lmap group $mismatch::groups {
        list $group [kept [dict get [mismatch::netlist_for $text $group] text]]
    }
} -result {{mims xcp} {core_rhigh X3} {core_tails X1} {core_pairs X2} {arrays {X4 X5 X6}} {rest {X7 xchold xdiode}}}

test group-2 {a continued card's own mm_ok is set to zero} -body {
    set text [dict get [mismatch::netlist_for [read_case mismatch_extracted.spice] arrays] text]
    regexp -inline -line {^X7 .*} $text
} -result {{X7 g4 b4 vtail vss sg13_lv_nmos w=1e-06 l=0.13u ng=1 mm_ok=0}}

test group-3 {the core's stage and the array's copy of it fall in their own groups} -body {
    set text [read_case mismatch_schematic.spice]
    lmap group {core_tails core_rhigh arrays} {
        set result [mismatch::netlist_for $text $group]
        list $group [kept [dict get $result text]] [dict get $result first]
    }
} -result {{core_tails xtp {tnull_core xcorei.xtp sg13_lv_nmos}} {core_rhigh xrd {tnull_core xcorei.xrd rhigh}} {arrays {xrbp xpp xrd xtp} {tnull_core xrbp rppd}}}

test group-4 {placed stages refer to their own copies} -body {
    set text [dict get [mismatch::netlist_for [read_case mismatch_schematic.spice] core_pairs] text]
    list [regexp -inline -line {^xcorei .*} $text] [regexp -all -line {^\.subckt tnull_core_stage__} $text]
} -result {{{xcorei ip in in ip vtail vss tnull_core_stage__xcorei units=157}} 2}

test group-5 {an unknown group fails} -body {
    mismatch::netlist_for [read_case mismatch_extracted.spice] tanks
} -returnCodes error -match glob -result {unknown mismatch group "tanks"*}

test group-6 {a card on a core split source that is no core device fails} -body {
    mismatch::netlist_for [read_case mismatch_unclassified.spice] core_tails
} -returnCodes error -match glob -result {cannot classify sg13_lv_nmos xcorei_sp en xcorei_sn vss in tnull_core*}

test group-7 {a device of an unknown model fails} -body {
    mismatch::group tnull_aac sg13_hv_nmos {a b c d}
} -returnCodes error -match glob -result {cannot classify*not a kit device*}

test group-8 {a group that the netlist does not hold fails} -body {
    mismatch::netlist_for [read_case mismatch_schematic.spice] rest
} -returnCodes error -result {no device of the netlist belongs to mismatch group rest}

test group-9 {the probe of a resistor reads its sheet draw} -body {
    mismatch::probe rhigh
} -result {n .nr1 nsmm_rsh 1}

cleanupTests
