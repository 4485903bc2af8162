# Quadrature error by mismatch group
source [file join [file dirname [info script]] lib records.tcl]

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

# read every run
set table {}
foreach run [concat whole $groups] {
    puts "decomposition: reading $run"
    if {[catch {records::quad_errors [file join $folder $run spec] $samples} errors]} {
        fail "$run: $errors"
    }
    dict set table $run [measure::statistics $errors]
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
