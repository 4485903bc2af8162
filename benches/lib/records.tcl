# Records of a sign-off run
package require csv
source [file join [file dirname [info script]] measure.tcl]

namespace eval records {}

proc records::read_text {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The one line "name = number" that a bench printed
proc records::printed {text name path} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $found] != 2 || ![measure::finite [lindex $found 1]]} {
        error "$path: no single line '$name = number'"
    }
    return [lindex $found 1]
}

# Rows of values.csv as lists of row, place and value
proc records::values {path} {
    set rows {}
    foreach line [lrange [split [string trim [read_text $path]] \n] 1 end] {
        lappend rows [csv::split $line]
    }
    return $rows
}

# Quadrature error of each mismatch sample of a run
# Every sample must have finished its bench and printed one error_deg, and
# their sigma must be the one that signoff judged in the run's values.csv.
proc records::quad_errors {spec samples} {
    set errors {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set logs [glob -nocomplain -directory [file join $spec quad] -type d *_sample_$sample]
        if {[llength $logs] != 1} {
            error "[llength $logs] folders of sample $sample in [file join $spec quad]"
        }
        set path [file join [lindex $logs 0] command.log]
        set text [read_text $path]
        if {[regexp -line {^quad: bench failed: (.*)$} $text -> reason]} {
            error "sample $sample failed: $reason"
        }
        if {![regexp -line {^steps = \d+$} $text]} {
            error "sample $sample did not finish"
        }
        lappend errors [printed $text error_deg $path]
    }

    # compare with signoff's sigma
    set judged ""
    foreach row [values [file join $spec values.csv]] {
        lassign $row name where value
        if {$name eq "quadrature" && [string match "*sigma of $samples samples" $where]} {
            set judged $value
        }
    }
    if {![measure::finite $judged]} {
        error "values.csv holds no sigma of $samples samples for the quadrature row"
    }
    set own [lindex [measure::statistics $errors] 1]
    if {abs($own - $judged) > 1e-6 * abs($judged)} {
        error "sigma $own from the logs against $judged in values.csv"
    }
    return $errors
}
