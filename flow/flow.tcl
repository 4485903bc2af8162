# Trim logic through the stock flow

set root [file normalize [file join [file dirname [info script]] ..]]
set config [file join $root flow config.mk]
set sdc [file join $root flow constraint.sdc]
set steps {synth floorplan place cts route finish}
set corners {slow fast}

proc say {text} {
    puts "flow: $text"
    flush stdout
}

proc stop {text} {
    say "FAIL: $text"
    exit 1
}

proc figure {name value} {
    puts "$name = $value"
    flush stdout
}

proc minutes_since {start} {
    format %.1f [expr {([clock milliseconds] - $start) / 60000.0}]
}

proc log_tail {file {lines 25}} {
    if {[catch {open $file r} handle]} {
        return ""
    }
    set text [split [string trimright [read $handle] \n] \n]
    close $handle
    join [lrange $text end-[expr {$lines - 1}] end] \n
}

proc read_text {file what} {
    if {[catch {open $file r} handle]} {
        stop "no $what ($file)"
    }
    set text [read $handle]
    close $handle
    return $text
}

if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    stop "FLOW_HOME does not name the stock flow's folder"
}
set flow_home $::env(FLOW_HOME)
if {$argc > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
} else {
    set work [file join $root build flow]
}

# Start from an empty work folder
# A make run from the project's Makefile must not hand its job server down.
if {[string first $work/ $root/] == 0} {
    stop "the work folder $work holds the project"
}
file delete -force $work
file mkdir $work
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}
set make [list make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2]
set make_log [file join $work make.log]

# Ask the flow for its folders and Liberty files
if {[catch {exec {*}$make print-RESULTS_DIR print-LOG_DIR print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} text]} {
    stop "the flow cannot read flow/config.mk: $text"
}
foreach name {RESULTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![regexp -line "^$name: (.*)\$" $text -> value] || [string trim $value] eq ""} {
        stop "the flow gives no $name"
    }
    set folder($name) [string trim $value]
}
set results $folder(RESULTS_DIR)
set logs $folder(LOG_DIR)
set libraries(slow) $folder(SLOW_LIB_FILES)
set libraries(fast) $folder(FAST_LIB_FILES)
say "work folder $work, log $make_log"

# Run the stock flow up to its final report
# make lvs is left out, because it fails as installed.
set start [clock milliseconds]
foreach step $steps {
    set step_start [clock milliseconds]
    say "step $step"
    if {[catch {exec {*}$make $step >>& $make_log}]} {
        puts [log_tail $make_log]
        stop "make $step failed after [minutes_since $step_start] min, see $make_log"
    }
    say "step $step done in [minutes_since $step_start] min"
}
say "stock flow done in [minutes_since $start] min"

# Check the flow's products
set odb [file join $results 6_final.odb]
set spef [file join $results 6_final.spef]
set gds [file join $results 6_final.gds]
foreach file [list $odb $spef $gds [file join $logs 6_report.log]] {
    if {![file exists $file]} {
        stop "the flow left no [file tail $file]"
    }
}

# Show the flow's own last slacks, both corners in one session
set final [read_text [file join $logs 6_report.json] "metrics of the final report"]
foreach check {setup hold} {
    if {[regexp "\"finish__timing__${check}__ws\"\\s*:\\s*(\[-0-9.eE+\]+)" $final -> value]} {
        say "flow's own worst $check slack $value ns"
    }
}

# Read the routing violations
# Detailed routing's own count, and that of the check_antennas after the last
# antenna repair, both from the metrics of the route step.
set metrics [read_text [file join $logs 5_2_route.json] "metrics of detailed routing"]
foreach {name key} {
    route_drc_violations detailedroute__route__drc_errors
    antenna_violations detailedroute__antenna__violating__nets
} {
    set values [regexp -all -inline "\"$key\"\\s*:\\s*(\\d+)" $metrics]
    if {![llength $values]} {
        stop "no $key in the metrics of detailed routing"
    }
    set count($name) [lindex $values end]
}

# Time the routed block at each corner alone
set sta_script [file join $work sta.tcl]
set handle [open $sta_script w]
puts $handle {
foreach library $::env(STA_LIBRARIES) {
    read_liberty $library
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "sta: setup_slack [sta::worst_slack -max]"
puts "sta: hold_slack [sta::worst_slack -min]"
puts "sta: setup_tns [sta::total_negative_slack -max]"
puts "sta: hold_tns [sta::total_negative_slack -min]"
set block [ord::get_db_block]
set cells 0
set area 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] ne "CORE"} {
        continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [$block getDefUnits]
puts "sta: cells $cells"
puts "sta: area [expr {double($area) / $dbu / $dbu}]"
}
close $handle

set ::env(STA_ODB) $odb
set ::env(STA_SDC) $sdc
set ::env(STA_SPEF) $spef
foreach corner $corners {
    say "timing the routed block at the $corner corner alone"
    set ::env(STA_LIBRARIES) $libraries($corner)
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads 2 -exit $sta_script >& $sta_log}]} {
        puts [log_tail $sta_log]
        stop "OpenSTA failed at the $corner corner, see $sta_log"
    }
    set text [read_text $sta_log "timing log"]
    if {[regexp -line {^\[ERROR} $text line]} {
        stop "OpenSTA at the $corner corner: $line"
    }
    foreach name {setup_slack hold_slack setup_tns hold_tns cells area} {
        if {![regexp -line "^sta: $name (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            stop "no $name in $sta_log"
        }
        if {abs($value) > 1e6} {
            stop "$name is $value at the $corner corner, so no path was timed"
        }
        set sta($corner,$name) $value
    }
}

# Print the figures
say "clock period 50 ns, 5 % derate, flow's SPEF, one corner's Liberty at a time"
foreach corner $corners {
    say [format "%s corner: setup TNS %.3f ns, hold TNS %.3f ns" $corner $sta($corner,setup_tns) $sta($corner,hold_tns)]
}
foreach check {setup hold} {
    foreach corner $corners {
        figure ${check}_slack_${corner}_ns [format %.4f $sta($corner,${check}_slack)]
    }
}
figure route_drc_violations $count(route_drc_violations)
figure antenna_violations $count(antenna_violations)
figure violations [expr {$count(route_drc_violations) + $count(antenna_violations)}]
figure cells [format %d $sta(slow,cells)]
figure area_um2 [format %.1f $sta(slow,area)]
figure run_minutes [minutes_since $start]
say "GDS $gds"
exit 0
