# Production trim search
source [file join [file dirname [info script]] measure.tcl]

namespace eval search {
    variable clock_hz 20e6
    variable gate_periods 4200
    variable room 27.0
    variable warming 10.0
    variable settle_seconds 50e-6
    variable bits 6
}

# Count one gate on the accumulated cycle counter
# The counter runs through the heater's settling wait as well, so a wrap of the
# 24-bit count can fall anywhere, as on the tester.
proc search::gate {state_name frequency} {
    upvar 1 $state_name state
    variable clock_hz
    variable gate_periods
    variable settle_seconds
    set gate_seconds [expr {$gate_periods / $clock_hz}]
    set state [expr {$state + $frequency * $settle_seconds}]
    set first [measure::counter $state]
    set state [expr {$state + $frequency * $gate_seconds}]
    set last [measure::counter $state]
    return [measure::gate_count $first $last]
}

# Room and warm counts at one code, and their difference
proc search::slope {frequency_command code state_name} {
    upvar 1 $state_name state
    variable room
    variable warming
    set room_count [gate state [{*}$frequency_command $code $room]]
    set warm_count [gate state [{*}$frequency_command $code [expr {$room + $warming}]]]
    return [list $room_count $warm_count [expr {$warm_count - $room_count}]]
}

# Binary search for the smallest temperature slope
# The frequency command takes a code and a temperature and returns Hz. The
# offset is the counter's value at the start, to place a wrap inside a gate.
proc search::run {frequency_command {offset 0} {log ""}} {
    variable bits
    set state [expr {double($offset)}]
    set code 0
    set trials {}

    # set each bit from the MSB down
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        lassign [slope $frequency_command $trial state] room_count warm_count difference
        # clear the bit when the frequency rises with temperature
        if {$difference <= 0} {
            set code $trial
        }
        lappend trials [list $trial $room_count $warm_count $difference]
        if {$log ne ""} {
            {*}$log "trial code $trial: room $room_count, warm $warm_count, difference $difference"
        }
    }

    # keep the smaller slope of the result and the next code
    set top [expr {(1 << $bits) - 1}]
    if {$code < $top} {
        set here [lindex [slope $frequency_command $code state] 2]
        set next [lindex [slope $frequency_command [expr {$code + 1}] state] 2]
        lappend trials [list final $code $here $next]
        if {$log ne ""} {
            {*}$log "final: difference $here at code $code, $next at code [expr {$code + 1}]"
        }
        if {abs($next) < abs($here)} {
            incr code
        }
    }
    return [dict create code $code trials $trials]
}
