# Trim and drift bench
source [file join [file dirname [info script]] lib points.tcl]
source [file join [file dirname [info script]] lib report.tcl]
source [file join [file dirname [info script]] lib noise.tcl]

set block_temperatures {0 27 37 70}
set point_temperatures {0 27 70}
set wrong_mode_stop 0.5e-6
set sweep {}
for {set t 0} {$t <= 70} {incr t 5} {
    lappend sweep $t
}
set sweep [lsort -integer -unique [concat $sweep 27]]

blocks::setup trim
blocks::say "corner [blocks::setting corner]: process $::env(SIGNOFF_PROCESS), vdd [blocks::setting vdd] V"

# take another step for the points when the run asks for one (make halving)
if {[info exists ::env(SIGNOFF_STEP)]} {
    set points::step $::env(SIGNOFF_STEP)
    blocks::say "transistor points at a step of $points::step s"
}

# check the cells
set elements [blocks::netlist_cells]
blocks::say "elements of each cell in the netlist: [join [lmap {cell n} $elements {format "%s %d" $cell $n}] {, }]"
foreach cell {tnull_tank tnull_core} {
    if {[dict get $elements $cell] == 0} {
        report::missing "$cell is empty, so neither the block runs nor the whole circuit can run"
    }
}
if {[llength $report::missing]} {
    report::finish
}
if {!$blocks::loop_ready} {
    report::missing "tnull_aac or tnull_bias is empty: the block runs use a regulated amplitude of\
        [format %.1f $blocks::fixed_amplitude] V and the whole circuit cannot run"
}

# block runs
set params [report::block_runs $block_temperatures $table::codes]
report::core_table $params

# production search of the trim logic on the model
lassign [report::searched_code $params "trim logic (tnull_trim in Icarus) searching the Verilog-A model on the table of the block runs above"] \
    osdi code

# block runs at the searched code
# The points below start from the searched code's own runs, and a model
# compiled on them shows what the table's fit between codes leaves.
set params [report::code_table $params $code]
set own [model::compile $params $code]
report::slopes $osdi $code $own

# model sweep from 0 to 70 C
set model_drift [model::drift $osdi $code $sweep]
blocks::say "model drift at code $code: [join [lmap t $sweep d $model_drift {format "%d C %+.1f" $t $d}] {, }] ppm"
lassign [measure::extremes $model_drift] high low
report::figure model_drift_max_ppm $high %.2f
report::figure model_drift_min_ppm $low %.2f
set model_changes [lmap t {0 70} {lindex $model_drift [lsearch -exact $sweep $t]}]
set own_changes [model::drift $own $code {0 70}]

# phase-noise estimate at the searched code's balance
report::source "phase-noise estimate from .noise at the balance of the block runs ([blocks::core_view] core) at code $code and [blocks::setting temp] C"
if {[catch {noise::estimate $params $code [blocks::setting temp]} message]} {
    report::fail "phase-noise estimate: $message"
}

# transistor points at the searched code
if {!$blocks::loop_ready} {
    report::finish
}
report::source "transistors of the whole circuit (tnull_osc, [blocks::core_view] core) at code $code, settled from the block runs' state"
set entries {}
foreach t $point_temperatures {
    lappend entries ${t}c $params $t [blocks::setting vdd]
}

# wrong-mode start at the corner's temperature
# It takes the start of the point at that temperature with the Q kick reversed
# and runs in the points' batch at twice their step. At the typical corner a
# 10 ps step read the phase within 0.001 degree of a 5 ps one, in half the
# steps.
set wrong_mode_step [expr {2 * $points::step}]
set variants {}
set wrong_mode_base ""
foreach t $point_temperatures {
    if {$t == [blocks::setting temp]} {
        set wrong_mode_base ${t}c
    }
}
if {$wrong_mode_base eq ""} {
    report::fail "no transistor point at the corner's temperature of [blocks::setting temp] C for the wrong-mode start"
} else {
    lappend variants wrong_mode $wrong_mode_base \
        [dict create step $wrong_mode_step stop $wrong_mode_stop mode wrong]
}
set outcome [points::run_set $code $entries {} $variants]

# frequencies, settling, amplitude and drift
set frequencies {}
foreach t $point_temperatures {
    set entry [dict get $outcome ${t}c]
    if {[dict exists $entry error]} {
        report::fail "point at $t C: [dict get $entry error]"
        continue
    }
    set point [dict get $entry result]
    set start [dict get $entry start]
    dict set frequencies $t [dict get $point frequency]
    set plane [blocks::regulated [dict get $start plane] [dict get $point vtail]]
    report::figure point_${t}c_freq_ghz [expr {[dict get $point frequency] / 1e9}] %.9f
    report::figure point_${t}c_residual_ppm [dict get $point residual] %.3f
    report::figure point_${t}c_amplitude_bound_ppm [dict get $point bound] %.3f
    report::figure point_${t}c_plane_error_pct [expr {100 * ([dict get $point amplitude_i] / $plane - 1)}] %.3f
    report::figure point_${t}c_steps [dict get $point steps] %d
    blocks::say [format "point at %d C: stopped at %.0f ns, amplitude I %.4f V Q %.4f V against %.4f V on the block runs'\
        plane, phase %.2f deg, vtail %.4f V, supply %.3f mA" \
        $t [expr {1e9 * [dict get $point stop]}] [dict get $point amplitude_i] [dict get $point amplitude_q] $plane \
        [dict get $point phase] [dict get $point vtail] [expr {1e3 * [dict get $point supply_current]}]]
    blocks::say [format "point at %d C: amplitude still to settle %.2e V, times %.2f ppm for each percent, bounds\
        the frequency within %.3f ppm" $t [dict get $point remaining] [dict get $start sensitivity] [dict get $point bound]]
    if {abs([dict get $point residual]) >= $points::settled_ppm} {
        report::fail "point at $t C did not settle within $points::settled_ppm ppm by [format %.0f [expr {1e9 * $points::limit}]] ns"
    }
    if {abs([dict get $point bound]) >= $points::settled_ppm} {
        report::fail "point at $t C: the amplitude still to settle leaves up to [format %.2f [dict get $point bound]] ppm"
    }

    # tail margin
    if {[dict get $start tail_vdss] eq ""} {
        report::fail "point at $t C: no saturation voltage of the core tail in the block run's log"
    } else {
        set margin [expr {1e3 * ([dict get $point tail_drain_min] - [dict get $start tail_vdss])}]
        report::figure point_${t}c_tail_margin_mv $margin %.1f
    }
}
if {[dict size $frequencies] == [llength $point_temperatures]} {
    set changes [measure::drift [list [dict get $frequencies 0] [dict get $frequencies 70]] [dict get $frequencies 27]]
    lassign [measure::extremes $changes] high low
    report::figure drift_max_ppm $high %.2f
    report::figure drift_min_ppm $low %.2f
    blocks::say [format "change from 27 C: transistors %+.1f and %+.1f ppm, model %+.1f and %+.1f ppm at 0 and 70 C" \
        {*}$changes {*}$model_changes]
    report::source "model against transistors ([blocks::core_view] core), change from 27 C to 0 C and to 70 C"
    report::figure model_error_ppm [measure::model_error $model_changes $changes] %.2f
    report::model_budget $outcome $changes $model_changes $own_changes
}

# phase after the wrong-mode start
# A run that ends in the wrong mode reads near -90 degrees, which is a figure
# for the row to judge, so only a failed run or a missing phase fails here.
if {[dict exists $outcome wrong_mode]} {
    report::source "transistors of the whole circuit (tnull_osc, [blocks::core_view] core) at code $code,\
        [blocks::setting temp] C and [blocks::setting vdd] V, [format %.0f [expr {1e9 * $wrong_mode_stop}]] ns\
        at [format %.0f [expr {1e12 * $wrong_mode_step}]] ps from the block runs' state with Q lagging I,\
        last [format %.0f [expr {1e9 * $points::window}]] ns"
    set entry [dict get $outcome wrong_mode]
    if {[dict exists $entry error]} {
        report::fail "wrong-mode start: [dict get $entry error]"
    } elseif {![measure::finite [dict get $entry result phase]]} {
        report::fail "wrong-mode start: no phase of Q against I over the last window"
    } else {
        set run [dict get $entry result]
        report::figure wrong_mode_phase_deg [dict get $run phase] %.2f
        report::figure wrong_mode_steps [dict get $run steps] %d
        blocks::say [format "wrong-mode start: phase %.2f deg over the last window and %.2f deg over the one before,\
            amplitude I %.4f V Q %.4f V, frequency %.6f GHz" [dict get $run phase] [dict get $run phase_previous] \
            [dict get $run amplitude_i] [dict get $run amplitude_q] [expr {[dict get $run frequency] / 1e9}]]
    }
}

report::finish
