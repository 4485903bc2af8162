# Quadrature error by mismatch group
package require csv
source [file join [file dirname [info script]] lib measure.tcl]

# read the arguments
if {$argc < 3 || ![string is integer -strict [lindex $argv 1]] || [lindex $argv 1] < 2} {
    puts stderr "usage: tclsh benches/decomposition.tcl FOLDER SAMPLES GROUP..."
    exit 2
}
set argv [lassign $argv folder samples]
set groups $argv

proc fail {message} {
    puts "decomposition: FAIL: $message"
    exit 1
}

proc finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Error of each sample of one run
# Every sample must have finished its bench and printed one error_deg, and
# their sigma must be the one that signoff judged.
proc run_errors {folder run samples} {
    set errors {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set logs [glob -nocomplain -directory [file join $folder $run spec quad] -type d *_sample_$sample]
        if {[llength $logs] != 1} {
            fail "$run: [llength $logs] folders of sample $sample"
        }
        set path [file join [lindex $logs 0] command.log]
        if {![file readable $path]} {
            fail "$run: sample $sample has no log"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        if {[regexp -line {^quad: bench failed: (.*)$} $text -> reason]} {
            fail "$run: sample $sample failed: $reason"
        }
        if {![regexp -line {^steps = \d+$} $text]} {
            fail "$run: sample $sample did not finish"
        }
        set found [regexp -all -inline -line {^error_deg = (\S+)$} $text]
        if {[llength $found] != 2 || ![finite [lindex $found 1]]} {
            fail "$run: sample $sample printed no single finite error_deg"
        }
        lappend errors [lindex $found 1]
    }

    # compare with signoff's sigma
    set path [file join $folder $run spec values.csv]
    if {![file readable $path]} {
        fail "$run: no values.csv"
    }
    set handle [open $path r]
    set judged ""
    while {[gets $handle line] >= 0} {
        lassign [csv::split $line] row where value
        if {$row eq "quadrature" && [string match "*sigma of $samples samples" $where]} {
            set judged $value
        }
    }
    close $handle
    if {![finite $judged]} {
        fail "$run: values.csv holds no sigma of $samples samples for the quadrature row"
    }
    set own [lindex [measure::statistics $errors] 1]
    if {abs($own - $judged) > 1e-6 * abs($judged)} {
        fail "$run: sigma $own from the logs against $judged in values.csv"
    }
    return $errors
}

# read every run
set table {}
foreach run [concat whole $groups] {
    puts "decomposition: reading $run"
    dict set table $run [measure::statistics [run_errors $folder $run $samples]]
}

# print each group against the whole run
# mm_ok=0 makes a device draw no number, so at one seed a group's devices take
# other numbers than in the whole run. The groups therefore add up to the
# whole only as variances over the samples, never sample by sample.
lassign [dict get $table whole] whole_mean whole_sigma
puts [format "%-12s %8s %10s %10s %14s" group samples mean_deg sigma_deg variance_share]
set sum 0.0
foreach group $groups {
    lassign [dict get $table $group] mean sigma
    set sum [expr {$sum + $sigma ** 2}]
    puts [format "%-12s %8d %+10.3f %10.3f %13.1f%%" $group $samples $mean $sigma [expr {100 * $sigma ** 2 / $whole_sigma ** 2}]]
}
puts [format "%-12s %8d %+10.3f %10.3f %13.1f%%" whole $samples $whole_mean $whole_sigma 100.0]
puts [format "root-sum-square of the groups %.3f deg against the whole run's sigma %.3f deg" [expr {sqrt($sum)}] $whole_sigma]
