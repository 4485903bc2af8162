# Phase-noise estimate from .noise
namespace eval noise {
    variable boltzmann 1.380649e-23
    variable offsets {100e3 1e6}
    variable resistor_tolerance 0.05
}

# Check the kit's resistors in .noise
# rhigh and rppd are Verilog-A devices, so their thermal noise is checked
# against 4kTR from their own DC resistance before the estimate relies on
# them. Each sits alone on an open node, where no current flows and the
# flicker term vanishes.
proc noise::resistor_check {temperature} {
    variable boltzmann
    variable resistor_tolerance
    set devices {rhigh {w=0.5u l=16u} rppd {w=0.5u l=24.5u}}
    set lines [blocks::prefix "resistor noise check" [blocks::setting vdd]]
    lappend lines "vref nref 0 dc 0 ac 1" "rref nref 0 1k"
    foreach {device size} $devices {
        lappend lines "vdc_$device dc_$device 0 0.1" \
            "xdc_$device dc_$device 0 0 $device $size" \
            "xn_$device open_$device 0 0 $device $size"
    }
    lappend lines ".control" "set num_threads=1" "option temp=$temperature" "op"
    foreach {device size} $devices {
        lappend lines "let r_$device = -0.1 / i(vdc_$device)" "echo r_$device = \$&r_$device"
    }
    foreach {device size} $devices {
        lappend lines "noise v(open_$device) vref lin 1 1e6 1e6" \
            "let vn_$device = onoise_spectrum" "echo vn_$device = \$&vn_$device"
    }
    lappend lines "echo run_complete" ".endc"
    set deck [blocks::write_deck [blocks::path resistor_noise.sp] $lines]
    blocks::in_folder {jobs::run [list $deck]}

    set kt4 [expr {4 * $boltzmann * ($temperature + 273.15)}]
    foreach {device size} $devices {
        set values [blocks::echoed [blocks::path resistor_noise.log] [list r_$device vn_$device]]
        set r [dict get $values r_$device]
        set ratio [expr {[dict get $values vn_$device] ** 2 / ($kt4 * $r)}]
        blocks::say [format "%s (%s): %.0f ohm, .noise gives %.3f times 4kTR at 1 MHz" $device $size $r $ratio]
        if {abs($ratio - 1) > $resistor_tolerance} {
            error "$device makes [format %.3f $ratio] times its thermal noise in .noise"
        }
    }
}

# Differential noise current into tank I
# The four tank nodes sit at the supply on sources and vtail on a source at
# its balance, so every device's noise reaches the tank as a short-circuit
# current. Two sensing sources give (i(vip) - i(vin)) / 2, the noise current
# across the differential port. The loop's own noise on vtail is left out
# with the held vtail.
proc noise::tank_current {name live code temperature frequency vtail} {
    set lines [blocks::held_lines "noise current at the tank nodes, $name" [blocks::setting vdd] $vtail $code $live]
    lappend lines \
        "hhalf half 0 vip 0.5" \
        "hdiff diff half vin -0.5" \
        "vref nref 0 dc 0 ac 1" \
        "rref nref 0 1k" \
        ".control" "set num_threads=1" "option temp=$temperature" "op" \
        "noise v(diff) vref lin 1 $frequency $frequency" \
        "let density = onoise_spectrum" \
        "echo density = \$&density" \
        "echo run_complete" ".endc"
    set deck [blocks::write_deck [blocks::path noise_$name.sp] $lines]
    blocks::in_folder {jobs::run [list $deck]}
    return [expr {[dict get [blocks::echoed [blocks::path noise_$name.log] density] density] ** 2}]
}

# Tank's phase-noise relation, in dBc/Hz
# White noise current of density S across the differential port, at the
# tank's capacitance C and differential amplitude A, gives
# L(df) = S / (4 C^2 A^2 (2 pi df)^2), with a sinusoid's rms impulse
# sensitivity of 1/sqrt(2). It equals (S R^2 / A^2) (f0 / (2 Q df))^2 for a
# tank of parallel loss R and quality Q.
proc noise::relation {density capacitance amplitude offset} {
    return [expr {10 * log10($density / (4 * $capacitance ** 2 * $amplitude ** 2 * (2 * $measure::pi * $offset) ** 2))}]
}

# Phase noise of a tank at the balance of a code and temperature
proc noise::estimate {params code temperature} {
    variable boltzmann
    variable offsets
    if {![dict exists $params core $code $temperature]} {
        error "no block run at code $code and $temperature C"
    }
    set core [dict get $params core $code $temperature]
    set frequency [dict get $core drive]
    set omega [expr {2 * $measure::pi * $frequency}]
    set amplitude [dict get $core amplitude]
    set tank [blocks::tank_at $params $temperature]
    set capacitance [expr {[dict get $tank c_node] / 2.0 + [dict get $core capacitance]}]
    set loss [blocks::tank_loss $params $temperature $omega]
    set quality [expr {$omega * $capacitance / $loss}]

    resistor_check $temperature
    set vtail [dict get $core vtail]
    set tank_only [tank_current tanks {xbias top xtanki top xtankq top} $code $temperature $frequency $vtail]
    set total [tank_current all {xaac top xbias top xtanki top xtankq top xcore top} $code $temperature $frequency $vtail]
    set thermal [expr {4 * $boltzmann * ($temperature + 273.15) * $loss}]
    blocks::say [format "noise current across tank I at code %d, %s C, %.5g GHz, vtail %.4f V: tanks alone\
        %.3f pA/rtHz (%.3f times 4kT/R of their loss in the AC runs), with the core, loop and bias %.3f pA/rtHz" \
        $code $temperature [expr {$frequency / 1e9}] $vtail [expr {1e12 * sqrt($tank_only)}] \
        [expr {$tank_only / $thermal}] [expr {1e12 * sqrt($total)}]]
    blocks::say [format "tank: C %.4g pF and R %.1f ohm differential, Q %.2f, amplitude %.4f V, noise factor %.2f" \
        [expr {1e12 * $capacitance}] [expr {1.0 / $loss}] $quality $amplitude [expr {$total / $thermal}]]
    blocks::say "phase noise below is an estimate: white noise at the balanced zero crossing, taken as\
        stationary, in the tank's phase-noise relation; it leaves out flicker noise up-converted through the\
        tail, the amplitude loop's noise on vtail, the noise's variation over the cycle and the quadrature\
        coupling of the two tanks"
    report::figure noise_tank_pa [expr {1e12 * sqrt($tank_only)}] %.3f
    report::figure noise_total_pa [expr {1e12 * sqrt($total)}] %.3f
    report::figure noise_factor [expr {$total / $thermal}] %.3f
    report::figure tank_q $quality %.2f
    foreach offset $offsets {
        set label [expr {$offset < 1e6 ? "[expr {round($offset / 1e3)}]k" : "[expr {round($offset / 1e6)}]m"}]
        report::figure phase_noise_${label}_dbc [relation $total $capacitance $amplitude $offset] %.1f
    }
}
