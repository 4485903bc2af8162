# Supply pushing bench
source [file join [file dirname [info script]] lib points.tcl]
source [file join [file dirname [info script]] lib report.tcl]

set supplies {1.14 1.26}
set room 27

blocks::setup push
blocks::say "corner [blocks::setting corner]: process $::env(SIGNOFF_PROCESS), vdd [blocks::setting vdd] V"

# check the cells
report::require_cells {tnull_tank tnull_core tnull_aac tnull_bias}

# block runs and the search at the nominal supply
set params [report::block_runs {27 37} $table::codes]
lassign [report::searched_code $params \
    "trim logic (tnull_trim in Icarus) searching the Verilog-A model on block runs at [blocks::setting vdd] V"] - code

# block runs at each supply for the points' starting state
set entries {}
foreach supply $supplies {
    if {[catch {blocks::characterize [list $room] [list $code] $supply} at_supply]} {
        report::fail "block runs at $supply V: $at_supply"
        report::finish
    }
    lappend entries [format "%dmv" [expr {round(1000 * $supply)}]] $at_supply $room $supply
}

# transistor points at both supplies
report::source "transistors of the whole circuit (tnull_osc, [blocks::core_view] core) at code $code and $room C, settled from the block runs' state"
set outcome [points::run_set $code $entries {}]
set frequencies {}
foreach {label - - supply} $entries {
    set entry [dict get $outcome $label]
    if {[dict exists $entry error]} {
        report::fail "point at $supply V: [dict get $entry error]"
        continue
    }
    set point [dict get $entry result]
    lappend frequencies [dict get $point frequency]
    report::figure point_${label}_freq_ghz [expr {[dict get $point frequency] / 1e9}] %.9f
    report::figure point_${label}_residual_ppm [dict get $point residual] %.3f
    report::figure point_${label}_steps [dict get $point steps] %d
    blocks::say [format "point at %s V: stopped at %.0f ns, amplitude I %.4f V Q %.4f V, vtail %.4f V, supply %.3f mA" \
        $supply [expr {1e9 * [dict get $point stop]}] [dict get $point amplitude_i] [dict get $point amplitude_q] \
        [dict get $point vtail] [expr {1e3 * [dict get $point supply_current]}]]
    blocks::say [format "point at %s V: amplitude still to settle %.2e V, times %.2f ppm for each percent, bounds\
        the frequency within %.3f ppm" $supply [dict get $point remaining] [dict get $entry start sensitivity] \
        [dict get $point bound]]
    if {abs([dict get $point residual]) >= $points::settled_ppm} {
        report::fail "point at $supply V did not settle within $points::settled_ppm ppm"
    }
    if {abs([dict get $point bound]) >= $points::settled_ppm} {
        report::fail "point at $supply V: the amplitude still to settle leaves up to [format %.2f [dict get $point bound]] ppm"
    }
}

# pushing against the mean of both points
if {[llength $frequencies] == 2} {
    lassign $frequencies low high
    set mean [expr {($low + $high) / 2.0}]
    report::figure push_ppm [expr {abs([measure::ppm $high $mean] - [measure::ppm $low $mean])}] %.2f
}

report::finish
