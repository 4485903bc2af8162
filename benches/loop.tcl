# Amplitude loop stability bench
source [file join [file dirname [info script]] lib points.tcl]
source [file join [file dirname [info script]] lib report.tcl]

set code 32

blocks::setup loop
set room [blocks::setting temp]
blocks::say "corner [blocks::setting corner]: process $::env(SIGNOFF_PROCESS), vdd [blocks::setting vdd] V, $room C"
report::require_cells {tnull_tank tnull_core tnull_aac tnull_bias}

# block runs at the corner's temperature and mid-scale code
set params [report::block_runs [list $room] [list $code]]
set core [dict get $params core $code $room]
set plane [dict get $params plane $room]
set supply [dict get $params supply]
set frequency [dict get $core drive]
set amplitude [dict get $core amplitude]
set vtail [dict get $core vtail]
set conductance [expr {-[dict get $core g]}]
set tank [blocks::tank_at $params $room]
set capacitance [expr {[dict get $tank c_node] / 2.0 + [dict get $core capacitance]}]
if {[dict get $core loss_per_vtail] eq ""} {
    report::fail "no slope of the core's conductance against vtail at the balance"
    report::finish
}
set per_vtail_core [expr {-[dict get $core loss_per_vtail] * $conductance}]

# compression at the held vtail
set decks {}
foreach {tag a} [list base $amplitude more [expr {1.05 * $amplitude}]] {
    lappend decks [blocks::drive_deck "kappa_$tag" core [dict create supply $supply temperature $room \
        code $code frequency $frequency amplitude $a vtail $vtail]]
}
blocks::in_folder {jobs::run $decks}
set base [blocks::core_result [blocks::path kappa_base.txt] $frequency]
set more [blocks::core_result [blocks::path kappa_more.txt] $frequency]
set first_base [expr {-[dict get $base g] * [dict get $base amplitude]}]
set first_more [expr {-[dict get $more g] * [dict get $more amplitude]}]
set kappa [expr {1.0 - log($first_more / $first_base) / log([dict get $more amplitude] / [dict get $base amplitude])}]

# capacitance on vtail
# The core, loop and bias sit at their DC state with the tank nodes at the
# supply, and a small signal on vtail at 1 MHz reads the gate capacitance.
set lines [blocks::held_lines "vtail capacitance" $supply "dc $vtail ac 1" $code {xcore top xaac top xbias top}]
lappend lines ".control" "set num_threads=1" "option temp=$room" "ac lin 1 1e6 1e6" \
    "let c_vtail = -imag(i(vtl)) / (2 * pi * 1e6)" "echo c_vtail = \$&c_vtail" "echo run_complete" ".endc"
set deck [blocks::write_deck [blocks::path vtail_capacitance.sp] $lines]
blocks::in_folder {jobs::run [list $deck]}
if {[catch {dict get [blocks::echoed [blocks::path vtail_capacitance.log] c_vtail] c_vtail} c_vtail] || $c_vtail <= 0} {
    report::fail "no capacitance on vtail in the small-signal run"
    report::finish
}

# OTA settling from the loop's check run
# Three 20 ns means of the output current after the drive starts give the
# time constant of the OTA's mirror and source nodes.
lassign [measure::read_table [blocks::path aac_t${room}_c${code}_check.txt] 4] t current
set means {}
foreach from {30e-9 50e-9 70e-9} {
    set ts {}
    set is {}
    foreach time $t i $current {
        if {$time >= $from && $time <= $from + 20e-9} {
            lappend ts $time
            lappend is $i
        }
    }
    lappend means [measure::mean $ts $is $frequency]
}
lassign $means m1 m2 m3
set ratio [expr {($m3 - $m2) / ($m2 - $m1)}]
if {$ratio <= 0 || $ratio >= 1} {
    report::fail "the loop's output current does not settle as one time constant (ratio [format %.3f $ratio])"
    report::finish
}
set tau_ota [expr {-20e-9 / log($ratio)}]

# loop gain
# The OTA integrates its output current on vtail, the envelope follows the
# core's conductance with a pole at kappa G / 2C, and the OTA's own nodes add
# one more pole.
set per_amplitude [expr {-[dict get $plane per_amplitude]}]
set leak [expr {-[dict get $plane per_vtail]}]
set pole_envelope [expr {$kappa * $conductance / (2.0 * $capacitance)}]
set envelope_gain [expr {$amplitude * $per_vtail_core / (2.0 * $capacitance)}]
proc loop_gain {omega} {
    global per_amplitude leak c_vtail envelope_gain pole_envelope tau_ota
    set magnitude [expr {$per_amplitude * $envelope_gain / (hypot($omega * $c_vtail, $leak) \
        * hypot($omega, $pole_envelope) * hypot(1.0, $omega * $tau_ota))}]
    set phase [expr {-atan2($omega * $c_vtail, $leak) - atan2($omega, $pole_envelope) - atan($omega * $tau_ota)}]
    return [list $magnitude $phase]
}
set low 1e3
set high 1e10
if {[lindex [loop_gain $low] 0] < 1 || [lindex [loop_gain $high] 0] > 1} {
    report::fail "the loop gain does not cross unity between 160 Hz and 1.6 GHz"
    report::finish
}
for {set i 0} {$i < 100} {incr i} {
    set middle [expr {sqrt($low * $high)}]
    if {[lindex [loop_gain $middle] 0] > 1} {
        set low $middle
    } else {
        set high $middle
    }
}
set crossover [expr {sqrt($low * $high)}]
set margin [expr {180.0 + [lindex [loop_gain $crossover] 1] * 180.0 / $measure::pi}]

report::source "block runs of the cells ([blocks::core_view] core) at code $code and $room C, with the loop gain built from them"
report::figure kappa $kappa %.3f
report::figure envelope_pole_mhz [expr {$pole_envelope / (2 * $measure::pi) / 1e6}] %.2f
report::figure c_vtail_pf [expr {1e12 * $c_vtail}] %.3f
report::figure ota_tau_ns [expr {1e9 * $tau_ota}] %.2f
report::figure loop_current_ua_per_v [expr {1e6 * $per_amplitude}] %.3f
report::figure crossover_mhz [expr {$crossover / (2 * $measure::pi) / 1e6}] %.3f
report::figure phase_margin_deg $margin %.1f
report::finish
