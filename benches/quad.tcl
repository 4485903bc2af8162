# Quadrature error bench
source [file join [file dirname [info script]] lib points.tcl]
source [file join [file dirname [info script]] lib report.tcl]

set room 27
set step 10e-12
# The transient starts from the block runs' state, and its phase settles
# within its first 40 ns window: on the second drawing a sample held its phase
# within 0.002 degree from 40 to 400 ns while its amplitude still fell by
# 1.4 %, so 200 ns leave four windows to spare before the two that are read.
set stop 200e-9
set lock_deg 0.5

blocks::setup quad
blocks::say "corner [blocks::setting corner], seed [blocks::setting seed]"

# check the cells
report::require_cells {tnull_tank tnull_core tnull_aac tnull_bias}

# keep mismatch on one group of devices when the run names one
# signoff also writes the value into the header as a .param, which ngspice
# reads only as a quoted string, so the group must come in double quotes.
set group ""
if {[info exists ::env(SIGNOFF_MISMATCH_GROUP)]} {
    set given $::env(SIGNOFF_MISMATCH_GROUP)
    if {![regexp {^"(\w+)"$} $given -> group]} {
        report::missing "mismatch group $given: give it in double quotes, as --at 'mismatch_group=\"core_rhigh\"'"
        report::finish
    }
    set handle [open [blocks::setting netlist] r]
    set text [read $handle]
    close $handle
    if {[catch {mismatch::netlist_for $text $group} restricted]} {
        report::missing "mismatch group $group: $restricted"
        report::finish
    }
    set path [file join [blocks::setting dir] cells_$group.spice]
    set handle [open $path w]
    puts $handle [dict get $restricted text]
    close $handle
    dict set blocks::settings netlist $path
    blocks::say "mismatch on group $group alone, mm_ok=0 on every other device ([join [lmap {name count} \
        [dict get $restricted counts] {format "%s %d" $name $count}] {, }] cards), netlist $path"

    # probe the group's first device in the block runs and the transient
    lassign [dict get $restricted first] cell device model
    set instance ""
    foreach line [blocks::top_lines] {
        if {[blocks::line_model $line] eq $cell} {
            set instance [string tolower [lindex $line 0]]
            break
        }
    }
    if {$instance eq ""} {
        report::missing "the top level places no $cell, which holds the probed device of group $group"
        report::finish
    }
    lassign [mismatch::probe $model] type suffix parameter nominal
    set blocks::draw_probes [list group_draw $type $instance.$device$suffix $parameter]
    blocks::say "probed device of the group: $instance.$device ($model, $parameter)"
}

# block runs of this sample and its search
# Every block run places all the cells of the top in its order, so that it
# draws the same mismatch numbers as the transient, and the sample is trimmed
# on its own mismatch as a part would be. A looser check of the loop's plane
# and the transient's step are enough to pick the sample's code, and keep the
# sample within its share of the run; the balance stays as tight as the trim
# bench's, because each bit's weight is the difference of two balanced runs.
set blocks::same_draws 1
set blocks::step $step
set params [report::block_runs [list $room 37] $table::codes "" {amplitude 0.02 far 1.0}]
lassign [report::searched_code $params \
    "trim logic (tnull_trim in Icarus) searching the Verilog-A model on this sample's block runs"] - code

# one transient of the whole circuit
report::source "transistors of the whole circuit (tnull_osc, [blocks::core_view] core) at code $code and $room C,\
    [format %.0f [expr {$stop * 1e9}]] ns at [format %.0f [expr {$step * 1e12}]] ps from the block runs' state, last [format %.0f [expr {$points::window * 1e9}]] ns"
set outcome [points::run_set $code [list transient $params $room [blocks::setting vdd]] \
    [dict create step $step stop $stop rounds 0]]
set entry [dict get $outcome transient]
if {[dict exists $entry error]} {
    report::fail "transient: [dict get $entry error]"
} else {
    set point [dict get $entry result]
    blocks::say [format "transient: amplitude I %.4f V Q %.4f V, frequency %.6f GHz, vtail %.4f V" \
        [dict get $point amplitude_i] [dict get $point amplitude_q] [expr {[dict get $point frequency] / 1e9}] \
        [dict get $point vtail]]
    report::figure phase_deg [dict get $point phase] %.3f
    report::figure error_deg [expr {[dict get $point phase] - 90.0}] %.3f

    # check that the tanks are locked
    # Without coupling (code 0) or with too little of it, the two tanks run
    # apart and the phase read in one window means nothing.
    set drift [expr {[dict get $point phase] - [dict get $point phase_previous]}]
    blocks::say [format "phase moved by %+.3f deg between the last two %.0f ns windows" $drift [expr {1e9 * $points::window}]]
    if {abs($drift) > $lock_deg} {
        report::fail "the tanks are not locked in quadrature at code $code"
    }
}

# compare one mismatch draw of the block runs with the transient's
# With one group chosen, the group's first device is compared too, and the
# tail must have drawn exactly where the group holds it.
set names tail_delvto
if {$group ne ""} {
    lappend names group_draw
}
set logs [list [lindex [lsort [glob -nocomplain [blocks::path core_c*_t${room}_*.log]]] 0] [blocks::path point_transient.log]]
set draws {}
foreach log $logs {
    set text ""
    if {$log ne "" && [file readable $log]} {
        set handle [open $log r]
        set text [read $handle]
        close $handle
    }
    foreach name $names {
        set value ""
        regexp "$name = (\\S+)" $text -> value
        dict lappend draws $name $value
    }
}
lassign [dict get $draws tail_delvto] block transient
blocks::say "threshold shift of the core I tail (xcorei.xtp): block run $block V, transient $transient V"
if {![measure::finite $block] || ![measure::finite $transient]} {
    report::fail "the core tail's threshold shift was not found in a block run and in the transient"
} elseif {$block != $transient} {
    report::fail "the block runs and the transient drew other mismatch numbers"
} elseif {$group ne "" && ($block == 0) != ($group ne "core_tails")} {
    report::fail "the core tail's threshold shift is $block V, against mismatch group $group"
}
if {$group ne ""} {
    lassign [dict get $draws group_draw] block transient
    blocks::say "$parameter of [lindex $blocks::draw_probes 2]: block run $block, transient $transient"
    if {![measure::finite $block] || ![measure::finite $transient]} {
        report::fail "the draw of group $group's device was not found in a block run and in the transient"
    } elseif {$block != $transient} {
        report::fail "the block runs and the transient drew other numbers for group $group"
    } elseif {$block == $nominal} {
        report::fail "group $group's device kept its nominal $parameter, so it drew no mismatch"
    }
}

report::finish
