# Block run and transistor point tests
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [info script]] .. benches lib points.tcl]
set cases [file join [file dirname [info script]] cases]
set pi [expr {acos(-1)}]

# Scratch folder laid out like a bench's own
set scratch [file join [temporaryDirectory] blocks_scratch]
file delete -force $scratch
file mkdir [file join $scratch blocks]
dict set blocks::settings dir $scratch
dict set blocks::settings vdd_div 1.2

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_rows {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join [lmap x $row {format %.10e $x}] "  "]
    }
    close $handle
}

# Driven core record with a known admittance into the core
# Each current column is that of ngspice's source, which flows out of the core.
proc core_record {path f amplitude g b third second dc} {
    set w [expr {2 * $::pi * $f}]
    set rows {}
    for {set k 0} {$k <= 5 * 200} {incr k} {
        set t [expr {$k / (200.0 * $f)}]
        set s [expr {sin($w * $t)}]
        set c [expr {cos($w * $t)}]
        set vid [expr {$amplitude * $s}]
        set vqd [expr {$amplitude * $c}]
        set iid [expr {$amplitude * ($g * $s + $b * $c) + $third * sin(3 * $w * $t)}]
        set iqd [expr {$amplitude * ($g * $c - $b * $s) + $third * cos(3 * $w * $t)}]
        set common [expr {$dc + $second * cos(2 * $w * $t)}]
        set drain [expr {0.45 + 0.05 * cos(2 * $w * $t)}]
        lappend rows [list $t [expr {1.2 + $vid / 2}] $t [expr {1.2 - $vid / 2}] \
            $t [expr {1.2 + $vqd / 2}] $t [expr {1.2 - $vqd / 2}] \
            $t [expr {-($iid + $common)}] $t [expr {-(-$iid + $common)}] \
            $t [expr {-($iqd + $common)}] $t [expr {-(-$iqd + $common)}] $t $drain]
    }
    write_rows $path $rows
}

# Whole-circuit record whose frequency steps up by a ratio at 160 ns
# The amplitude settles by a factor e every 20 ns, from a step given at 0.
proc point_record {path f ratio phase {step_amplitude 0.0}} {
    set rows {}
    set angle 0.0
    set step 10e-12
    for {set k 0} {$k <= 20000} {incr k} {
        set t [expr {$k * $step}]
        set frequency [expr {$t < 160e-9 ? $f : $f * $ratio}]
        set a [expr {0.4 + $step_amplitude * exp(-$t / 20e-9)}]
        lappend rows [list $t [expr {$a * sin($angle)}] $t [expr {$a * sin($angle + $phase * $::pi / 180)}] \
            $t 0.52 $t 0.36 $t -3e-3 $t [expr {0.4 + 0.03 * cos(2 * $angle)}]]
        set angle [expr {$angle + 2 * $::pi * $frequency * $step}]
    }
    write_rows $path $rows
}

test log-1 {a complete run passes} -body {
    jobs::check_output [read_case log_good.txt] 0
} -result {}

test log-2 {an error line fails the run} -body {
    jobs::check_output [read_case log_error.txt] 0
} -match glob -result {Error on line*}

test log-3 {a step that got too small fails the run} -body {
    jobs::check_output [read_case log_timestep.txt] 0
} -match glob -result {*Timestep too small*}

test log-4 {a run that never completed fails} -body {
    jobs::check_output [read_case log_unfinished.txt] 0
} -result {the run did not complete}

test log-5 {a non-zero exit fails the run} -body {
    jobs::check_output [read_case log_good.txt] 1
} -result {ngspice exit status 1}

test log-7 {a singular matrix that gmin stepping gets past passes} -body {
    jobs::check_output [read_case log_singular_recovered.txt] 0
} -result {}

test log-8 {an operating point that stepping cannot find fails} -body {
    jobs::check_output [read_case log_aborted.txt] 0
} -match glob -result {*aborted*}

test log-6 {time steps are counted from every run} -body {
    set jobs::steps 0
    jobs::count_steps [read_case log_good.txt]
    jobs::count_steps [read_case log_timestep.txt]
    set jobs::steps
} -result 25097

test divider-1 {the divider's supply comes from its own setting and its load model sits on the buffer outputs} -body {
    dict set blocks::settings vdd_div 1.14
    set result [blocks::divider_load]
    dict set blocks::settings vdd_div 1.2
    set result
} -result {{vvdd_div vdd_div 0 1.14} {xdivload oip oin oqp oqn vdd_div 0 tnull_div_load}}

test cells-1 {elements of each cell, an absent loop is not ready} -body {
    dict set blocks::settings netlist [file join $cases cells_without_loop.spice]
    list [blocks::netlist_cells] $blocks::loop_ready
} -result {{tnull_tank 6 tnull_core 2 tnull_aac 0 tnull_bias 1} 0}

test loads-1 {wire loads of the top, continuation joined, other cells left out} -body {
    blocks::top_loads [file join $cases top_osc.sp]
} -result {{xwip ip vss cparasitic c=20f} {xwtail vtail vss cparasitic c=30f  w=1u}}

test instances-1 {live cells only, in the top's order} -body {
    set blocks::same_draws 0
    blocks::instances {xaac top xtanki {p n centre ground}} [file join $cases top_osc.sp]
} -result {{xtanki p n centre ground tnull_tank} {xaac ip in qp qn vtail nbias en vdd vss tnull_aac}}

test instances-2 {with the same draws every cell before a live one is placed at ground} -body {
    set blocks::same_draws 1
    set result [blocks::instances {xcore top} [file join $cases top_osc.sp]]
    set blocks::same_draws 0
    set result
} -result {{xtanki 0 0 0 0 tnull_tank} {xtankq 0 0 0 0 tnull_tank} {xcore ip in qp qn vtail en b0 b1 b2 b3 b4 b5 vss tnull_core}}

test instances-3 {with the same draws the cells after the last live one are left out} -body {
    set blocks::same_draws 1
    set result [blocks::instances {xtanki top xcore {a b}} [file join $cases top_osc.sp]]
    lappend result {*}[blocks::instances {xaac top} [file join $cases top_osc.sp]]
    set blocks::same_draws 0
    set result
} -result {{xtanki ip in vdd vss tnull_tank} {xtankq 0 0 0 0 tnull_tank} {xcore a b tnull_core} {xtanki 0 0 0 0 tnull_tank} {xtankq 0 0 0 0 tnull_tank} {xcore 0 0 0 0 0 0 0 0 0 0 0 0 0 tnull_core} {xaac ip in qp qn vtail nbias en vdd vss tnull_aac}}

test core-1 {admittance into the core with its signs} -body {
    set record [file join $scratch core.txt]
    core_record $record 2.4e9 0.4 -1.3e-3 9.6e-4 0 0 0
    set result [blocks::core_result $record 2.4e9]
    list [format %.4e [dict get $result g]] [format %.4e [dict get $result b]] \
        [format %.2f [dict get $result drive_phase]] [format %.3f [dict get $result amplitude]]
} -result {-1.3000e-03 9.6000e-04 90.00 0.400}

test core-2 {harmonic currents and supply current} -body {
    set record [file join $scratch core.txt]
    core_record $record 2.4e9 0.4 -1.3e-3 9.6e-4 20e-6 30e-6 0.6e-3
    set result [blocks::core_result $record 2.4e9]
    list [format %.2e [dict get $result d3]] [format %.2e [dict get $result c2]] \
        [expr {[dict get $result d2] < 1e-20}] [format %.3e [dict get $result supply_current]]
} -result [list [format %.2e [expr {(20e-6 / 0.4) ** 2}]] [format %.2e [expr {(30e-6 / 0.4) ** 2}]] 1 2.400e-03]

test core-3 {a record with a missing column fails} -body {
    set record [file join $scratch short.txt]
    write_rows $record {{0 1 0 1} {1e-12 1 1e-12 1}}
    blocks::core_result $record 2.4e9
} -returnCodes error -match glob -result {*expected 18*}

test core-4 {lowest tail drain voltage and the saturation voltage from the log} -body {
    set record [file join $scratch core.txt]
    core_record $record 2.4e9 0.4 -1.3e-3 9.6e-4 0 0 0
    set handle [open [file join $scratch core.log] w]
    puts $handle "tail_vdss = 3.021715e-01\nrun_complete"
    close $handle
    set result [blocks::core_result $record 2.4e9]
    list [format %.4f [dict get $result tail_drain_min]] [dict get $result tail_vdss]
} -result {0.4000 3.021715e-01}

test core-5 {a log without the saturation voltage leaves it empty} -body {
    set record [file join $scratch core.txt]
    core_record $record 2.4e9 0.4 -1.3e-3 9.6e-4 0 0 0
    set handle [open [file join $scratch core.log] w]
    puts $handle "tail_vdss = nan\nrun_complete"
    close $handle
    dict get [blocks::core_result $record 2.4e9] tail_vdss
} -result {}

test plane-1 {regulated amplitude on the loop's plane} -body {
    set plane [dict create amplitude 0.4 vtail 0.48 current 1e-7 per_amplitude -6e-6 per_vtail -8e-7]
    list [format %.5f [blocks::regulated $plane 0.48]] [format %.5f [blocks::regulated $plane 0.58]]
} -result {0.41667 0.40333}

test secant-1 {secant step lands on the root of a straight line} -body {
    format %.6f [blocks::next_point {{0.4 -0.2 {}} {0.5 0.3 {}}}]
} -result 0.440000

test secant-2 {a secant outside the bracket falls back to false position} -body {
    format %.4f [blocks::next_point {{0.40 -0.2 {}} {0.60 0.2 {}} {0.55 0.19 {}}}]
} -result 0.4769

test secant-3 {an extrapolation is limited to four times the last step} -body {
    format %.3f [blocks::next_point {{0.40 -0.2 {}} {0.41 -0.199 {}}}]
} -result 0.450

test slope-1 {slope at the solution from its nearest neighbour} -body {
    format %.3f [blocks::local_slope {{0.50 0.2 {}} {0.60 -0.1 {}} {0.58 -0.02 {}}} {0.58 -0.02 {}}]
} -result -4.000

test slope-2 {a solution found at the first point has no slope} -body {
    blocks::local_slope {{0.50 0.0001 {}}} {0.50 0.0001 {}}
} -result {}

test point-1 {settled frequency and residual of the last check} -body {
    set name point_test
    point_record [blocks::path $name.txt] 2.4e9 [expr {1 + 5e-6}] 90
    set handle [open [blocks::path $name.log] w]
    puts $handle "settle_check 1.8E-07 12.5\nsettle_check 2E-07 1.2\nsteps_run = 20001\nrun_complete"
    close $handle
    set result [points::evaluate $name 2.4e9]
    list [expr {abs([dict get $result residual] - 5) < 0.02}] [format %.6g [dict get $result frequency]] \
        [format %.2f [dict get $result phase]] [expr {abs([dict get $result amplitude_i] / 0.4 - 1) < 0.005}] \
        [dict get $result steps]
} -result {1 2.40001e+09 90.00 1 20001}

test point-2 {Q lagging I reads a negative phase} -body {
    set name point_lag
    point_record [blocks::path $name.txt] 2.4e9 1.0 -90
    set handle [open [blocks::path $name.log] w]
    puts $handle "settle_check 2E-07 0.1\nsteps_run = 20001\nrun_complete"
    close $handle
    format %.2f [dict get [points::evaluate $name 2.4e9] phase]
} -result -90.00

test point-4 {amplitude still to settle and its frequency bound} -body {
    set name point_settling
    point_record [blocks::path $name.txt] 2.4e9 1.0 90 0.04
    set handle [open [blocks::path $name.log] w]
    puts $handle "settle_check 1.8E-07 0.1 0.1\nsettle_check 2E-07 0.1 0.1\nsteps_run = 20001\nrun_complete"
    close $handle
    set result [points::evaluate $name 2.4e9 1 10.0]
    set expected [expr {0.02 * (exp(-8.0) - exp(-10.0))}]
    list [expr {abs([dict get $result remaining] / $expected - 1) < 0.1}] \
        [expr {abs([dict get $result bound] / (10.0 * 100 * $expected / 0.4) - 1) < 0.1}] \
        [format %.3f [dict get $result tail_drain_min]]
} -result {1 1 0.370}

test extrapolate-1 {a shrinking step is summed as a geometric series} -body {
    format %.6f [points::extrapolate 0.40 0.41 0.415]
} -result 0.005000

test extrapolate-2 {a growing or turning step counts ten times} -body {
    list [format %.4f [points::extrapolate 0.40 0.401 0.403]] [format %.4f [points::extrapolate 0.40 0.41 0.405]]
} -result {0.0200 0.0500}

test point-3 {a log without a settling check fails} -body {
    set name point_test
    set handle [open [blocks::path $name.log] w]
    puts $handle "steps_run = 20001\nrun_complete"
    close $handle
    points::evaluate $name 2.4e9
} -returnCodes error -match glob -result {*no settling check*}

# Start of a point with its sensitivity
proc deck_start {} {
    return [dict create frequency 2.4e9 amplitude 0.4 vtail 0.45 hold 0.6 charge 1e-13 sensitivity 1.0]
}

proc kick_line {deck} {
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    regexp -line {^ikickq .*$} $text line
    return [lrange $line 0 2]
}

test deck-1 {the wanted start kicks Q a quarter period ahead of I} -setup {
    dict set blocks::settings header [file join $cases top_osc.sp]
    dict set blocks::settings netlist [file join $cases extracted_fingers.spice]
} -body {
    kick_line [points::deck deck_wanted 32 27 1.2 [deck_start] {stop 0.5e-6}]
} -result {ikickq qp qn}

test deck-2 {the wrong-mode start reverses the Q kick} -body {
    kick_line [points::deck deck_wrong 32 27 1.2 [deck_start] {stop 0.5e-6 mode wrong}]
} -result {ikickq qn qp}

test deck-3 {an unknown start mode fails} -body {
    points::deck deck_other 32 27 1.2 [deck_start] {mode sideways}
} -returnCodes error -result {unknown start mode sideways}

test variant-1 {a variant without its entry fails before any run} -body {
    points::run_set 32 {} {} [list wrong_mode 27c {stop 0.5e-6 mode wrong}]
} -returnCodes error -result {variant wrong_mode names no entry 27c}

file delete -force $scratch
cleanupTests
