# Transistor points of the whole circuit
source [file join [file dirname [info script]] blocks.tcl]

namespace eval points {
    variable step 5e-12
    variable window 40e-9
    variable first_check 120e-9
    variable check_every 20e-9
    variable limit 1.5e-6
    variable settled_ppm 2.0
    variable kick_width 30e-12
    variable source_resistance 1e3
}

# Integration error of a transient at a fixed step
# The tank alone, with the core's capacitance and a linear negative conductance
# that cancels its loss, rings once at the step and once at a quarter of it.
# The differences in frequency and in growth rate are the integration's own.
proc points::integration {params temperature frequency step} {
    set omega [expr {2 * $measure::pi * $frequency}]
    set c_core [blocks::core_capacitance $params $temperature]
    set loss [blocks::tank_loss $params $temperature $omega]
    set decks {}
    foreach {label h} [list coarse $step fine [expr {$step / 4.0}]] {
        set name [format "ringing_t%s_%s" $temperature $label]
        set lines [blocks::prefix "tank ringing at $h s" [dict get $params supply]]
        lappend lines \
            "vvdd vdd 0 {supply}" \
            "xtank ip in vdd 0 tnull_tank" \
            "ccore ip in $c_core" \
            "gloss ip in ip in [expr {-$loss}]" \
            "ikick in ip pwl(10p 0 20p 5m 40p 5m 50p 0)" \
            ".control" \
            "set num_threads=1" \
            "option temp=$temperature" \
            "save v(ip) v(in)" \
            "tran $h 12n 0 $h" \
            "let steps = length(time)" \
            "echo steps_run = \$&steps" \
            "wrdata $name.txt v(ip)-v(in)" \
            "echo run_complete" \
            ".endc"
        lappend decks [blocks::write_deck [blocks::path $name.sp] $lines]
    }
    blocks::in_folder {jobs::run $decks}

    set rates {}
    foreach label {coarse fine} {
        lassign [measure::read_table [blocks::path [format "ringing_t%s_%s.txt" $temperature $label]] 2] t v
        set f [measure::frequency [between [measure::crossings $t $v rise] 2e-9 12e-9]]
        set early [window_amplitude $t $v $f 2e-9 4e-9]
        set late [window_amplitude $t $v $f 10e-9 12e-9]
        dict set rates $label [list $f [expr {log($late / $early) / 8e-9}]]
    }
    lassign [dict get $rates coarse] f_coarse growth_coarse
    lassign [dict get $rates fine] f_fine growth_fine
    return [dict create ratio [expr {$f_coarse / $f_fine - 1.0}] damping [expr {$growth_coarse - $growth_fine}]]
}

# Fundamental amplitude over a slice of a record
proc points::window_amplitude {times values frequency from to} {
    set ts {}
    set vs {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend ts $t
            lappend vs $v
        }
    }
    lassign [measure::fourier $ts $vs $frequency 1] re im
    return [expr {hypot($re, $im)}]
}

# Starting state of a point from its own block runs
# The simulated circuit runs lower in frequency and loses more than the real
# one by the integration's error. The core is therefore balanced at the
# frequency that the simulator will run at, against the tank's loss there plus
# the integration's own, and the loop's plane is checked at the point's vtail.
# Two rounds bring the amplitude and vtail together, and none takes the model's
# own values. The kick charge puts the amplitude on the tank's capacitance
# together with the devices' own.
proc points::start {params code temperature supply integration label {rounds 2}} {
    set tank [blocks::tank_at $params $temperature]
    set capacitance [expr {[dict get $tank c_node] / 2.0 + [blocks::core_capacitance $params $temperature]}]
    set frequency [expr {[model::frequency $params $code $temperature] * (1 + [dict get $integration ratio])}]
    set loss [expr {[blocks::tank_loss $params $temperature [expr {2 * $measure::pi * $frequency}]] \
        - 2 * $capacitance * [dict get $integration damping]}]
    set vtail [table::core_value $params $code $temperature vtail]
    set key [list $code $temperature]
    set plane [dict get $params plane $temperature]
    for {set round 1} {$round <= $rounds} {incr round} {
        set planes [blocks::check_planes [dict get $params plane] [list $temperature $vtail] $frequency $supply ${label}_$round]
        dict set params plane $planes
        set plane [dict get $planes $temperature]
        set run [dict create supply $supply temperature $temperature code $code frequency $frequency \
            loss $loss vtail_starts [list $vtail [expr {$vtail + 0.005 * $supply}]]]
        lassign [dict get [blocks::balances [dict create $key $run] $params] $key] vtail - balance
    }
    set amplitude [blocks::regulated $plane $vtail]
    set tail_vdss [expr {$rounds > 0 ? [dict get $balance tail_vdss] : ""}]
    return [dict create frequency $frequency amplitude $amplitude vtail $vtail plane $plane tail_vdss $tail_vdss loss $loss \
        hold [dict get $plane hold] charge [expr {$amplitude * $capacitance}]]
}

# Frequency's sensitivity to amplitude, in ppm for each percent
# Two block runs balance the core against the point's loss at its amplitude
# and at 5 % more, each with vtail found, because the loop moves vtail with
# the amplitude and the coupling keeps its ratio to the core only at balance.
# The model takes each run's admittance and harmonic currents in turn at the
# point's code and temperature.
proc points::sensitivity {params code temperature start label} {
    set supply [dict get $params supply]
    set frequency [dict get $start frequency]
    set amplitude [dict get $start amplitude]
    set vtail [dict get $start vtail]
    set runs {}
    foreach {tag a} [list base $amplitude more [expr {1.05 * $amplitude}]] {
        set plane [dict create amplitude $a vtail $vtail current 0.0 per_amplitude -1.0 per_vtail 0.0]
        dict set runs [list $code $temperature $tag] [dict create supply $supply temperature $temperature code $code \
            frequency $frequency loss [dict get $start loss] plane $plane \
            vtail_starts [list $vtail [expr {$vtail + 0.005 * $supply}]]]
    }
    set balanced [blocks::balances $runs $params]
    set c_devices [blocks::core_capacitance $params $temperature]
    set frequencies {}
    foreach tag {base more} {
        lassign [dict get $balanced [list $code $temperature $tag]] run_vtail - run slope
        set entry [blocks::model_entry $run $run_vtail $slope $frequency $c_devices]
        set trial $params
        dict set trial core [dict create $code [dict create $temperature $entry]]
        lappend frequencies [model::frequency $trial $code $temperature]
    }
    lassign $frequencies f_base f_more
    return [expr {[measure::ppm $f_more $f_base] / 5.0}]
}

# Whole-circuit deck
# The bench feeds en, the bits and ibias through real source impedances. Two
# short current pulses start the tanks at their settled amplitude with Q a
# quarter period ahead of I, or behind it when the options give mode wrong,
# and are zero for the rest of the run. Unless the options give a stop time,
# the run checks its frequency every 20 ns and stops once two checks in a row
# find two consecutive windows in agreement.
proc points::deck {name code temperature supply start options} {
    variable step
    variable window
    variable first_check
    variable check_every
    variable limit
    variable settled_ppm
    variable kick_width
    variable source_resistance
    set options [dict merge [dict create step $step mode wanted] $options]
    set step [dict get $options step]
    if {[dict get $options mode] ni {wanted wrong}} {
        error "unknown start mode [dict get $options mode]"
    }
    set settle [expr {[dict exists $options stop] ? 0 : 1}]
    set stop [expr {$settle ? $limit : [dict get $options stop]}]

    set frequency [dict get $start frequency]
    set current [expr {[dict get $start charge] / $kick_width}]
    set edge [expr {$kick_width / 3.0}]
    set t1 10e-12
    set t2 [expr {$t1 + 0.25 / $frequency}]
    set pulse {}
    foreach t0 [list $t1 $t2] {
        lappend pulse [format "pwl(%g 0 %g %g %g %g %g 0)" $t0 [expr {$t0 + $edge}] $current \
            [expr {$t0 + $kick_width}] $current [expr {$t0 + $kick_width + $edge}]]
    }

    set lines [blocks::prefix "whole circuit at code $code, $temperature C" $supply]
    lappend lines ".include [file join $blocks::root circuits tnull_osc.sp]" \
        "vvdd vdd 0 {supply}" \
        "ven enable 0 {supply}" \
        "ren enable en $source_resistance" \
        "iib vdd ibias $blocks::ibias" \
        "rib vdd ibias 10meg" \
        "cib ibias 0 50f"
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{supply}" : 0}]
        lappend lines "vb$bit bit$bit 0 $level" "rb$bit bit$bit b$bit $source_resistance"
    }
    lappend lines \
        "xosc vdd 0 en ibias b0 b1 b2 b3 b4 b5 ip in qp qn vdd_div nbias oip oin oqp oqn tnull_osc" \
        {*}[blocks::divider_load] \
        "ikicki in ip [lindex $pulse 0]" \
        "ikickq [expr {[dict get $options mode] eq "wrong" ? "qn qp" : "qp qn"}] [lindex $pulse 1]" \
        ".ic v(xosc.vtail)=[dict get $start vtail] v(xosc.xaac.hold)=[dict get $start hold]" \
        ".control" \
        "set num_threads=1" \
        "option temp=$temperature" \
        "save v(ip) v(in) v(qp) v(qn) v(xosc.vtail) v(xosc.xaac.hold) i(vvdd) v(xosc.xcore.[blocks::core_probe sp])"

    if {$settle} {
        # stop at each check and compare two windows of whole cycles
        # The run stops once three checks in a row agree: the peak-to-peak
        # envelope is noisy, and two let the typical corner's 0 C point stop
        # with 2.6 ppm of amplitude still to settle. ngspice keeps a measure
        # to seven digits, so the window's length is measured rather than its
        # ends, and the limits here sit below the ones that the bench applies.
        # The amplitude's limit sits lower still, because the peak-to-peak
        # measure here reads the envelope less closely than the bench's
        # Fourier amplitude.
        set cycles [expr {int(floor(0.95 * $window * $frequency))}]
        lappend lines \
            "stop when time > $first_check" \
            "tran $step $stop 0 $step" \
            "let check = $first_check" \
            "let passes = 0" \
            "let settled = 0" \
            "while settled = 0" \
            "  let vd = v(ip) - v(in)" \
            "  let w1 = check - [expr {2 * $window}]" \
            "  let w2 = check - $window" \
            "  meas tran p1 trig vd val=0 rise=1 td=\$&w1 targ vd val=0 rise=[expr {$cycles + 1}] td=\$&w1" \
            "  meas tran p2 trig vd val=0 rise=1 td=\$&w2 targ vd val=0 rise=[expr {$cycles + 1}] td=\$&w2" \
            "  let residual = (p1 / p2 - 1) * 1e6" \
            "  let w0 = check - [expr {3 * $window}]" \
            "  meas tran a1 pp vd from=\$&w0 to=\$&w1" \
            "  meas tran a2 pp vd from=\$&w1 to=\$&w2" \
            "  meas tran a3 pp vd from=\$&w2 to=\$&check" \
            "  let d1 = a2 - a1" \
            "  let d2 = a3 - a2" \
            "  let remaining = 10 * abs(d2)" \
            "  if d1 * d2 > 0" \
            "    if abs(d2) < 0.9 * abs(d1)" \
            "      let remaining = d2 * d2 / abs(d1 - d2)" \
            "    end" \
            "  end" \
            "  let bound = [dict get $start sensitivity] * 100 * remaining / a3" \
            "  echo settle_check \$&check \$&residual \$&bound" \
            "  let agreed = 0" \
            "  if abs(residual) < [expr {0.8 * $settled_ppm}]" \
            "    if abs(bound) < [expr {0.5 * $settled_ppm}]" \
            "      let agreed = 1" \
            "    end" \
            "  end" \
            "  if agreed = 1" \
            "    let passes = passes + 1" \
            "  else" \
            "    let passes = 0" \
            "  end" \
            "  if passes > 2" \
            "    let settled = 1" \
            "  else" \
            "    let check = check + $check_every" \
            "    if check > $stop" \
            "      let settled = 2" \
            "    else" \
            "      delete all" \
            "      stop when time > \$&check" \
            "      resume" \
            "    end" \
            "  end" \
            "end"
    } else {
        lappend lines "tran $step $stop 0 $step"
    }
    lappend lines \
        "let steps = length(time)" \
        "echo steps_run = \$&steps" \
        "let tail_delvto = @n.xosc.xcore.[blocks::core_probe tail].nsg13_lv_nmos\[delvto\]" \
        "echo tail_delvto = \$&tail_delvto" \
        {*}[blocks::draw_probe_lines xosc.] \
        "wrdata $name.txt v(ip)-v(in) v(qp)-v(qn) v(xosc.vtail) v(xosc.xaac.hold) i(vvdd) v(xosc.xcore.[blocks::core_probe sp])" \
        "echo run_complete" \
        ".endc"
    return [blocks::write_deck [blocks::path $name.sp] $lines]
}

# Frequency, settling, amplitude and phase of a point
# The windows are those of the run's last two checks, counted as the run
# counts them, and the residual is the larger of the two.
proc points::evaluate {name frequency {settle 1} {sensitivity ""}} {
    variable window
    set handle [open [blocks::path $name.log] r]
    set text [read $handle]
    close $handle
    set steps 0
    regexp {steps_run = (\d+)} $text -> steps

    lassign [measure::read_table [blocks::path $name.txt] 12] t vi - vq - vtail - hold - supply - tail_drain
    set crossings_i [measure::crossings $t $vi rise]
    set crossings_q [measure::crossings $t $vq rise]
    set end [lindex $t end]
    set checks [list $end]
    if {$settle} {
        set checks [lmap {- check -} [regexp -all -inline {settle_check (\S+) (\S+)} $text] {set check}]
        if {![llength $checks]} {
            error "$name: no settling check in the log"
        }
        set checks [lrange $checks end-1 end]
    }

    # two windows of whole cycles before each check
    set cycles [expr {int(floor(0.95 * $window * $frequency))}]
    set residuals {}
    foreach check $checks {
        set f_window {}
        foreach start [list [expr {$check - 2 * $window}] [expr {$check - $window}]] {
            lappend f_window [measure::window_frequency $crossings_i $start $cycles]
        }
        lassign $f_window f_previous f_last
        lappend residuals [measure::ppm $f_last $f_previous]
    }
    set residual [lindex $residuals end]
    foreach r $residuals {
        if {abs($r) > abs($residual)} {
            set residual $r
        }
    }
    set check [lindex $checks end]

    # amplitude and phase over the last window
    set from [expr {$check - $window}]
    lassign [measure::fourier $t $vi $f_last 1 $from] re im
    set amplitude_i [expr {hypot($re, $im)}]
    lassign [measure::fourier $t $vq $f_last 1 $from] re im
    set amplitude_q [expr {hypot($re, $im)}]
    set phase [measure::phase [between $crossings_i $from $check] [between $crossings_q $from $check]]
    set earlier [expr {$from - $window}]
    set phase_previous [measure::phase [between $crossings_i $earlier $from] [between $crossings_q $earlier $from]]

    # amplitude still to settle and the frequency error it leaves
    # Three windows give two steps of the envelope. A step that shrinks is
    # summed as a geometric series, and anything else counts ten times over.
    set bound ""
    set remaining ""
    if {$sensitivity ne ""} {
        set amplitudes {}
        foreach k {3 2 1} {
            set w0 [expr {$check - $k * $window}]
            lappend amplitudes [window_amplitude $t $vi $f_last $w0 [expr {$w0 + $window}]]
        }
        set remaining [extrapolate {*}$amplitudes]
        set bound [expr {$sensitivity * 100.0 * $remaining / [lindex $amplitudes end]}]
    }
    set tail_drain_min ""
    foreach time $t v $tail_drain {
        if {$time >= $from && ($tail_drain_min eq "" || $v < $tail_drain_min)} {
            set tail_drain_min $v
        }
    }
    return [dict create frequency $f_last previous $f_previous residual $residual steps $steps \
        phase_previous $phase_previous remaining $remaining bound $bound tail_drain_min $tail_drain_min \
        stop $end check $check amplitude_i $amplitude_i amplitude_q $amplitude_q phase $phase \
        vtail [measure::mean $t $vtail $f_last $from] hold [measure::mean $t $hold $f_last $from] \
        supply_current [expr {-[measure::mean $t $supply $f_last $from]}]]
}

# Envelope still to come after three equally spaced amplitudes
proc points::extrapolate {a1 a2 a3} {
    set d1 [expr {$a2 - $a1}]
    set d2 [expr {$a3 - $a2}]
    if {$d1 * $d2 > 0 && abs($d2) < 0.9 * abs($d1)} {
        return [expr {abs($d2 * $d2 / ($d1 - $d2))}]
    }
    return [expr {10.0 * abs($d2)}]
}

proc points::between {values low high} {
    set result {}
    foreach value $values {
        if {$value >= $low && $value <= $high} {
            lappend result $value
        }
    }
    return $result
}

# Prepare, run and read a set of points
# Each entry of the list is a label, its model parameters, temperature and
# supply. Each variant is a label, the label of an entry and options of its
# own, and runs from that entry's start, so it costs no block runs. That start
# keeps the integration error of the entry's step, even when the variant takes
# another step. The points and variants run together, a few at a time, and
# each is read on its own, so one that fails leaves the others' figures.
# Returns a dictionary of label to start and result, or to the error.
proc points::run_set {code entries options {variants {}}} {
    set options [dict merge [dict create step $points::step rounds 2] $options]
    set step [dict get $options step]
    set settle [expr {![dict exists $options stop]}]
    set starts {}
    set runs {}
    foreach {label params temperature supply} $entries {
        set estimate [model::frequency $params $code $temperature]
        set integration [integration $params $temperature $estimate $step]
        blocks::say [format "integration at %.3g s, %s: frequency %+.0f ppm, growth %+.3g /s against a quarter of the step" \
            $step $label [expr {1e6 * [dict get $integration ratio]}] [dict get $integration damping]]
        set start [start $params $code $temperature $supply $integration $label [dict get $options rounds]]
        blocks::say [format "point %s starts at %.4f V, vtail %.4f V, hold %.4f V" $label \
            [dict get $start amplitude] [dict get $start vtail] [dict get $start hold]]
        if {$settle} {
            dict set start sensitivity [sensitivity $params $code $temperature $start $label]
            blocks::say [format "point %s: frequency against amplitude %+.2f ppm for each percent (two block runs)" \
                $label [dict get $start sensitivity]]
        }
        dict set starts $label $start
        dict set runs $label [dict create temperature $temperature supply $supply options $options]
    }

    # add the variants on their entries' starts
    foreach {label base own} $variants {
        if {![dict exists $runs $base]} {
            error "variant $label names no entry $base"
        }
        set run [dict get $runs $base]
        dict set run options [dict merge $options $own]
        dict set runs $label $run
        dict set starts $label [dict get $starts $base]
        blocks::say "variant $label starts from point $base with [join [lmap {key value} $own {list $key $value}] {, }]"
    }

    # run every deck in one batch
    set decks {}
    dict for {label run} $runs {
        lappend decks [deck "point_$label" $code [dict get $run temperature] [dict get $run supply] \
            [dict get $starts $label] [dict get $run options]]
    }
    set problems [blocks::in_folder {jobs::run_each $decks}]
    set outcome {}
    foreach label [dict keys $runs] deck $decks {
        set start [dict get $starts $label]
        set problem [dict get $problems $deck]
        set settle [expr {![dict exists $runs $label options stop]}]
        set sensitivity [expr {$settle ? [dict get $start sensitivity] : ""}]
        if {$problem eq "" && [catch {evaluate "point_$label" [dict get $start frequency] $settle $sensitivity} result]} {
            set problem $result
        }
        if {$problem ne ""} {
            dict set outcome $label [dict create error $problem start $start]
        } else {
            dict set outcome $label [dict create result $result start $start]
        }
    }
    return $outcome
}
