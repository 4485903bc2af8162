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

# Run the production search on the model and print its code
proc report::searched_code {params description} {
    report::source $description
    set code [dict get [search::run [list model::frequency $params] 0 blocks::say] code]
    report::figure code $code %d
    return $code
}

proc report::finish {} {
    variable failures
    variable missing
    figure steps $blocks::steps %d
    set minutes [cpu_minutes]
    if {$minutes ne ""} {
        blocks::say "CPU time of the bench and its [expr {$blocks::runs}] simulator runs: [format %.1f $minutes] min"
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
