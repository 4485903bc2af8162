# Bench figures and closing lines
namespace eval report {
    variable failures {}
    variable missing {}
}

# Print one figure as signoff reads it
proc report::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
    flush stdout
}

# Where the figures that follow come from
proc report::source {text} {
    blocks::say "source of the figures below: $text"
}

proc report::fail {message} {
    variable failures
    lappend failures $message
    blocks::say "FAIL: $message"
}

proc report::missing {message} {
    variable missing
    lappend missing $message
    blocks::say "MISSING INPUT: $message"
}

# CPU time of this script and its finished simulator runs, in minutes
# Linux counts these in ticks of 1/100 s.
proc report::cpu_minutes {} {
    if {[catch {open /proc/self/stat r} handle]} {
        return ""
    }
    set text [read $handle]
    close $handle
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / 100.0 / 60.0}]
}

# Close the bench with its step count and verdict
# The exit is non-zero on any failed simulation, unsettled point or missing
# input, so that the figures printed before are never taken as a pass.
# Stop unless every listed cell has elements in the netlist
proc report::require_cells {cells} {
    variable missing
    set elements [blocks::netlist_cells]
    foreach cell $cells {
        if {[dict get $elements $cell] == 0} {
            missing "$cell is empty, so the block runs and the whole circuit cannot run"
        }
    }
    if {[llength $missing]} {
        finish
    }
}

# Run the block runs, or stop the bench if they fail
proc report::block_runs {args} {
    if {[catch {blocks::characterize {*}$args} params]} {
        report::fail "block runs: $params"
        report::finish
    }
    blocks::write_params $params
    return $params
}

# Run the production search of the trim logic on the model
# The model is compiled on the table of these block runs, and the search
# starts with the count near its wrap, so that a gate crosses it as on a
# tester. Returns the compiled model and the code.
proc report::searched_code {params description} {
    report::source $description
    if {[catch {
        set osdi [model::compile $params]
        set code [model::search $osdi [model::wrap_start $osdi]]
    } message]} {
        report::fail "search on the model: $message"
        report::finish
    }
    report::figure code $code %d
    blocks::say "searched code $code at the [blocks::setting corner] corner, against a window of 24 or more at every corner,\
        36 to 47 at the typical one and 56 or less at the fast one"
    return [list $osdi $code]
}

# Model's temperature slope at a code and its neighbours
# The slope from 27 to 37 C is what the search weighs, in ppm/K and in counts
# of a 4,400-period gate. A model compiled on the code's own block runs gives
# the code's slope a second time.
proc report::slopes {osdi code {own ""}} {
    set codes [lsort -integer -unique [list [expr {max($code - 1, 0)}] $code [expr {min($code + 1, 63)}]]]
    set sources [list "table of the block runs" [model::frequencies $osdi $codes {27 37} model_slopes]]
    if {$own ne ""} {
        lappend sources "the code's own block runs" [model::frequencies $own [list $code] {27 37} model_slopes]
    }
    foreach {label frequencies} $sources {
        dict for {code_here at} $frequencies {
            set f27 [dict get $at 27]
            set f37 [dict get $at 37]
            blocks::say [format "model slope at code %d: %+.3f ppm/K, %+.1f counts a gate (%s)" $code_here \
                [expr {[measure::ppm $f37 $f27] / 10.0}] [expr {($f37 - $f27) * 4400 / $model::clock_hz}] $label]
        }
    }
}

# Core's block runs at the table's codes
proc report::core_table {params} {
    blocks::say "block runs of the cells at this corner ([blocks::core_view] core[expr {$blocks::loop_ready ? ", with the amplitude loop" : ", fixed amplitude"}] and the top's wire loads):"
    dict for {code temperatures} [dict get $params core] {
        dict for {t core} $temperatures {
            set per_vtail [dict get $core loss_per_vtail]
            set per_vtail [expr {$per_vtail eq "" ? "not found" : [format "%+.2f %%" [expr {-$per_vtail}]]}]
            blocks::say [format "  code %2d, %2s C: vtail %.4f V, amplitude %.4f V, core %+.4e %+.4ej S at %.5g GHz,\
                %s of the loss for +10 mV of vtail, harmonics d3 %.2e c2 %.2e S^2, core current %.3f mA" \
                $code $t [dict get $core vtail] [dict get $core amplitude] [dict get $core g] [dict get $core b] \
                [expr {[dict get $core drive] / 1e9}] $per_vtail \
                [dict get $core d3] [dict get $core c2] [expr {1e3 * [dict get $core supply_current]}]]
        }
    }
}

# Parts of the model's error against the transistors
# The amplitude part is what the points' offset from the loop's plane moves
# the transistors' change by (its share of the budget is 20 ppm); the table
# part is the table's fit between codes, against a model on the searched
# code's own runs; the settling part bounds what the points leave unsettled;
# the rest lies between the model on the code's own runs and the
# transistors. The parts' magnitudes must add to under 80 ppm.
proc report::model_budget {outcome changes model_changes own_changes} {
    set shifts {}
    set settling {}
    foreach t {0 27 70} {
        set start [dict get $outcome ${t}c start]
        set point [dict get $outcome ${t}c result]
        set plane [blocks::regulated [dict get $start plane] [dict get $point vtail]]
        set offset [expr {100 * ([dict get $point amplitude_i] / $plane - 1)}]
        dict set shifts $t [expr {[dict get $start sensitivity] * $offset}]
        dict set settling $t [expr {abs([dict get $point residual]) + abs([dict get $point bound])}]
    }
    set parts {}
    set sum 0.0
    foreach t {0 70} change $changes model $model_changes own $own_changes {
        set amplitude [expr {[dict get $shifts $t] - [dict get $shifts 27]}]
        set values [dict create amplitude $amplitude table [expr {$model - $own}] \
            settling [expr {[dict get $settling $t] + [dict get $settling 27]}] rest [expr {$own - ($change - $amplitude)}]]
        set total [expr {abs($amplitude) + abs([dict get $values table]) + [dict get $values settling] + abs([dict get $values rest])}]
        blocks::say [format "model error at %d C: %+.1f ppm, of which amplitude %+.1f, table %+.1f, settling within %.1f,\
            rest %+.1f; the parts add to %.1f ppm" $t [expr {$model - $change}] [dict get $values amplitude] \
            [dict get $values table] [dict get $values settling] [dict get $values rest] $total]
        dict for {name value} $values {
            if {![dict exists $parts $name] || abs($value) > [dict get $parts $name]} {
                dict set parts $name [expr {abs($value)}]
            }
        }
        set sum [expr {max($sum, $total)}]
    }
    dict for {name value} $parts {
        report::figure model_${name}_ppm $value %.2f
    }
    report::figure model_parts_ppm $sum %.2f
    blocks::say "model error budget: the parts add to under 80 ppm, the amplitude's share under 20 ppm"
}

# Susceptance budget of the core at one code
# The coupling current's share of the susceptance follows the core's
# conductance, which the loop holds equal to the tank's loss, and this share is
# what trims the tank. The rest is the core's own susceptance. Returns, for the
# total and for the own susceptance, the values at each temperature, the
# change from 0 to 70 C and the curvature, which is the value at 27 C less the
# straight line from 0 to 70 C.
proc report::budget {core code} {
    set lowest [lindex [blocks::sorted_keys $core] 0]
    set room [dict get $core $code 27]
    set share [expr {([dict get $room b] - [dict get $core $lowest 27 b]) / [dict get $room g]}]
    set result [dict create share $share]
    foreach t [blocks::sorted_keys [dict get $core $code]] {
        set entry [dict get $core $code $t]
        dict set result total values $t [dict get $entry b]
        dict set result own values $t [expr {[dict get $entry b] - $share * [dict get $entry g]}]
    }
    foreach label {total own} {
        set values [dict get $result $label values]
        set b0 [dict get $values 0]
        set b27 [dict get $values 27]
        set b70 [dict get $values 70]
        dict set result $label change [expr {$b70 - $b0}]
        dict set result $label curvature [expr {$b27 - ($b0 + ($b70 - $b0) * 27.0 / 70.0)}]
    }
    return $result
}

# Block runs at the searched code and the core's susceptance table
proc report::code_table {params code} {
    if {[catch {blocks::at_code $params $code} params]} {
        report::fail "block runs at code $code: $params"
        report::finish
    }
    blocks::write_params $params
    set core [dict get $params core]
    set budget [budget $core $code]
    blocks::say "block runs at the searched code $code, core with its arrays under the loop:"
    foreach t [blocks::sorted_keys [dict get $core $code]] {
        set entry [dict get $core $code $t]
        set residual [dict get $entry plane_residual]
        set residual [expr {$residual eq "" ? "not checked" : [format "%+.2f %%" [expr {100 * $residual}]]}]
        set per_vtail [dict get $entry loss_per_vtail]
        set per_vtail [expr {$per_vtail eq "" ? "not found" : [format "%.2f %%" [expr {-$per_vtail}]]}]
        blocks::say [format "  %2s C: vtail %.4f V, amplitude %.4f V, off the plane %s, G %+.4f mS, B %+.4f mS,\
            own B %+.4f mS, %s of the loss for +10 mV of vtail, core current %.3f mA" \
            $t [dict get $entry vtail] [dict get $entry amplitude] $residual \
            [expr {1e3 * [dict get $entry g]}] [expr {1e3 * [dict get $entry b]}] \
            [expr {1e3 * [dict get $budget own values $t]}] $per_vtail [expr {1e3 * [dict get $entry supply_current]}]]
    }
    foreach label {total own} {
        figure susceptance_${label}_change_us [expr {1e6 * [dict get $budget $label change]}] %.2f
        figure susceptance_${label}_curvature_us [expr {1e6 * [dict get $budget $label curvature]}] %.2f
    }
    blocks::say [format "coupling share of the susceptance %.4f of the conductance; the own susceptance's budget\
        is a change within 40 uS and a curvature under 2 uS from 0 to 70 C" [dict get $budget share]]
    set hot [dict get $core $code 70 loss_per_vtail]
    set room [dict get $core $code 27 loss_per_vtail]
    if {$hot eq "" || $room eq ""} {
        fail "the core's sensitivity to vtail at code $code was not found at 27 and 70 C"
    } else {
        figure vtail_sensitivity_ratio [expr {$hot / $room}] %.3f
    }
    return $params
}

proc report::finish {} {
    variable failures
    variable missing
    figure steps $jobs::steps %d
    set minutes [cpu_minutes]
    if {$minutes ne ""} {
        blocks::say "CPU time of the bench and its [expr {$jobs::runs}] simulator runs: [format %.1f $minutes] min"
    }
    foreach item $missing {
        blocks::say "missing input, not a pass: $item"
    }
    if {[llength $failures] || [llength $missing]} {
        blocks::say "bench failed: [join [concat $failures $missing] {; }]"
        exit 1
    }
    exit 0
}
