# ngspice job runner

namespace eval jobs {
    variable parallel 3
    variable steps 0
    variable runs 0
}

# Run decks, a few at a time
# Each deck must end with the completion echo, and any error line voids it.
# The logs are written as the runs go, so that a long point can be watched.
proc jobs::run {decks} {
    set failures {}
    dict for {deck problem} [run_each $decks] {
        if {$problem ne ""} {
            lappend failures "[file tail $deck]: $problem"
        }
    }
    if {[llength $failures]} {
        error "simulation failed: [join $failures {; }]"
    }
}

# Run decks and return each one's problem, empty where it ran clean
proc jobs::run_each {decks} {
    variable parallel
    variable pending
    variable running
    variable outputs
    variable statuses
    variable logs
    set pending $decks
    set running 0
    array unset outputs
    array unset statuses
    while {[llength $pending] || $running > 0} {
        while {[llength $pending] && $running < $parallel} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set outputs($deck) ""
            set logs($deck) [open [file rootname $deck].log w]
            # ngspice resolves wrdata paths from its working folder, which is
            # the deck's own
            set here [pwd]
            cd [file dirname [file normalize $deck]]
            set pipe [open "|ngspice -b [list [file tail $deck]] < /dev/null 2>@1" r]
            cd $here
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list jobs::collect $pipe $deck]
            incr running
        }
        vwait jobs::running
    }
    set result {}
    foreach deck $decks {
        dict set result $deck [check_output $outputs($deck) $statuses($deck)]
        count_steps $outputs($deck)
    }
    return $result
}

proc jobs::collect {pipe deck} {
    variable outputs
    variable statuses
    variable running
    variable logs
    set chunk [read $pipe]
    append outputs($deck) $chunk
    puts -nonewline $logs($deck) $chunk
    flush $logs($deck)
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        set status 0
        if {[catch {close $pipe} message options]} {
            set status [lindex [dict get $options -errorcode] end]
            if {![string is integer -strict $status]} {
                set status 1
            }
        }
        close $logs($deck)
        set statuses($deck) $status
        incr running -1
    }
}

# Reason a run failed, or nothing
proc jobs::check_output {output status} {
    if {$status != 0} {
        return "ngspice exit status $status"
    }
    # A singular matrix that gmin stepping gets past is only a warning.
    foreach pattern {
        {(?n)^\s*(Error|ERROR|Fatal|FATAL)\M.*$}
        {(?n)^.*error:.*$}
        {(?n)^.*(simulation\(s\) aborted|interrupted due to error|[Tt]imestep too small).*$}
        {(?n)^.*(no such command|no such vector|is not a valid .* line, ignored).*$}
        {(?n)^(Undefined parameter|Unable to open input file|Too (few|many) parameters for subcircuit).*$}
        {(?n)^.*[Uu]nknown model type.*$}
    } {
        if {[regexp -- $pattern $output line]} {
            return [string trim $line]
        }
    }
    if {[string first "run_complete" $output] < 0} {
        return "the run did not complete"
    }
    return ""
}

proc jobs::count_steps {output} {
    variable steps
    variable runs
    # ngspice echoes a large count as 2.32086E+06
    foreach {- count} [regexp -all -inline {steps_run = ([0-9.eE+-]+)} $output] {
        incr steps [expr {round($count)}]
        incr runs
    }
}
