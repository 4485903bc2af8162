# Block runs of the tank, core and amplitude loop
source [file join [file dirname [info script]] jobs.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] mismatch.tcl]

namespace eval blocks {
    variable root [pwd]
    variable settings {}
    variable step 5e-12
    variable cells {tnull_tank tnull_core tnull_aac tnull_bias}
    variable bench block
    variable tolerance_loss 5e-5
    variable tolerance_first 5e-3
    variable tolerance_amplitude 5e-3
    variable iterations 8
    variable core_settle_cycles 2
    variable core_cycles 3
    # The hold node settles within a few ns, but the OTA's mirror and source
    # nodes, at 0.35 uA a side, take 14 to 18 ns for each factor of e. The
    # loop's runs therefore settle for 120 ns before they are read.
    variable aac_settle 120e-9
    variable aac_cycles 6
    variable ibias 10e-6
    variable fixed_amplitude 0.4
    variable loop_ready 1
    variable same_draws 0
    variable draw_probes {}
    variable residuals {}
}

proc blocks::say {message} {
    variable bench
    puts "$bench: $message"
    flush stdout
}

# Read the bench environment
proc blocks::setup {bench_name} {
    variable settings
    variable bench $bench_name
    set missing {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDD_DIV SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "missing environment: [join $missing {, }]"
    }
    foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set seed ""
    if {[info exists ::env(SIGNOFF_SEED)]} {
        set seed $::env(SIGNOFF_SEED)
    }
    set settings [dict create \
        dir [file normalize $::env(SIGNOFF_DIR)] \
        header [file normalize $::env(SIGNOFF_HEADER)] \
        netlist [file normalize $::env(SIGNOFF_NETLIST)] \
        corner $::env(SIGNOFF_CORNER) \
        vdd $::env(SIGNOFF_VDD) \
        vdd_div $::env(SIGNOFF_VDD_DIV) \
        temp $::env(SIGNOFF_TEMP) \
        seed $seed]
    file mkdir [file join [dict get $settings dir] blocks]
    return $settings
}

proc blocks::sorted_keys {dictionary} {
    return [lsort -real [dict keys $dictionary]]
}

proc blocks::setting {name} {
    variable settings
    return [dict get $settings $name]
}

proc blocks::path {name} {
    return [file join [setting dir] blocks $name]
}

# Count the devices of each cell
# The amplitude loop takes part in the block runs only when it and the bias
# hold devices.
proc blocks::netlist_cells {} {
    variable cells
    variable loop_ready
    set handle [open [setting netlist] r]
    set text [read $handle]
    close $handle
    set result {}
    foreach cell $cells {
        dict set result $cell 0
    }
    set inside ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$inside in $cells && [regexp {^[a-z]} $first]} {
            dict incr result $inside
        }
    }
    set loop_ready [expr {[dict get $result tnull_aac] > 0 && [dict get $result tnull_bias] > 0}]
    return $result
}

# Names inside the core of its I stage's sp net and of one of its tails
# The schematic core is hierarchical (xcorei.sp, xcorei.xtp); the extracted one is
# flat, with the net as xcorei_sp and the tail as whichever device has vtail on its
# gate and that net on a channel terminal.
proc blocks::core_probe {what} {
    variable core_probes
    if {![info exists core_probes]} {
        set handle [open [setting netlist] r]
        set text [read $handle]
        close $handle
        set core_probes [dict create sp xcorei.sp tail xcorei.xtp]
        set inside ""
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            set first [lindex $words 0]
            if {$first eq ".subckt"} {
                set inside [lindex $words 1]
            } elseif {$first eq ".ends"} {
                set inside ""
            } elseif {$inside eq "tnull_core" && [string match x* $first]} {
                lassign [lrange $words 1 3] drain gate source
                if {$gate eq "vtail" && "xcorei_sp" in [list $drain $source]} {
                    set core_probes [dict create sp xcorei_sp tail $first]
                    break
                }
            }
        }
    }
    return [dict get $core_probes $what]
}

# View of the core that the netlist holds
proc blocks::core_view {} {
    return [expr {[core_probe sp] eq "xcorei_sp" ? "extracted" : "schematic"}]
}

# Lines that print the mismatch draws of the probed devices
# Each probe is a name, the vector's type letter, the device below the top's
# instances and its parameter. The prefix places the top in a deck.
proc blocks::draw_probe_lines {prefix} {
    variable draw_probes
    set lines {}
    foreach {name type device parameter} $draw_probes {
        lappend lines "let $name = @$type.$prefix$device\[$parameter\]" "echo $name = \$&$name"
    }
    return $lines
}

# Lines of the top level, continuations joined
proc blocks::top_lines {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root circuits tnull_osc.sp]
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [mismatch::join_lines $text]

    set inside 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "tnull_osc"}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
        }
        if {!$inside || $first eq "" || [string index $first 0] in {* .}} continue
        lappend result $line
    }
    return $result
}

# Model or subcircuit name of an instance line
proc blocks::line_model {line} {
    set model ""
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] < 0} {
            set model $word
        }
    }
    return $model
}

# Wire loads of the top level
# Every element of tnull_osc that is not one of the cells is an estimated
# load between them, so it is copied into the driven block runs.
proc blocks::top_loads {{path ""}} {
    variable cells
    set result {}
    foreach line [top_lines $path] {
        if {[line_model $line] ni $cells} {
            lappend result $line
        }
    }
    return $result
}

# Cell instances of the block runs, in the order of the top level
# The live instances are given with their nodes, or with "top" for the top's
# own. With same_draws set, every other cell of the top that comes before a
# live one is placed too, with each port at ground, so that a mismatch sample
# draws the same numbers in a block run as in the whole circuit. A cell after
# the last live one draws after it, so it is left out: the extracted core at
# ground made a run of the amplitude loop 3.6 times as long.
proc blocks::instances {live {path ""}} {
    variable cells
    variable same_draws
    set result {}
    set kept 0
    foreach line [top_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set cell [line_model $line]
        if {$cell ni $cells} continue
        set name [lindex $words 0]
        set nodes [lrange $words 1 end-1]
        if {[dict exists $live $name]} {
            if {[dict get $live $name] ne "top"} {
                set nodes [dict get $live $name]
            }
            lappend result "$name [join $nodes] $cell"
            set kept [llength $result]
        } elseif {$same_draws} {
            lappend result "$name [join [lrepeat [llength $nodes] 0]] $cell"
        }
    }
    return [lrange $result 0 [expr {$kept - 1}]]
}

# Deck head shared by every run
proc blocks::prefix {title supply} {
    return [list "* $title" \
        ".include [setting header]" \
        ".include [setting netlist]" \
        ".param supply=$supply"]
}

# Divider supply and the dummy of the divider's input on the buffers
# The whole divider would cost every run about 2.7 times as much, so the
# buffers drive its dummy here.
proc blocks::divider_load {} {
    return [list "vvdd_div vdd_div 0 [setting vdd_div]" "xdivload oip oin oqp oqn vdd_div 0 tnull_div_load"]
}

proc blocks::write_deck {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    puts $handle ".end"
    close $handle
    return $path
}

# Working folder for ngspice
proc blocks::in_folder {script} {
    set here [pwd]
    cd [file join [setting dir] blocks]
    set code [catch {uplevel 1 $script} result options]
    cd $here
    return -options $options $result
}

# Tank alone
proc blocks::tank {temperatures {supply ""}} {
    if {$supply eq ""} {
        set supply [setting vdd]
    }
    set frequency 2.4e9

    # Drive the nodes once in common mode and once differentially, because the
    # inductor's halves are coupled and each mode sees its own inductance.
    set lines [prefix "tank block run" $supply]
    lappend lines \
        "vcentre centre 0 {supply}" \
        "vground ground 0 0" \
        "vp p 0 dc {supply} ac 1" \
        "vn n 0 dc {supply} ac 1"
    lappend lines {*}[instances {xtanki {p n centre ground}}]
    lappend lines \
        ".control" \
        "set num_threads=1"
    foreach t $temperatures {
        lappend lines "option temp=$t" \
            "alter @vn\[acphase\]=0" \
            "ac lin 1 $frequency $frequency" \
            "wrdata tank_common_$t.txt i(vcentre) i(vground)" \
            "alter @vn\[acphase\]=180" \
            "ac lin 1 $frequency $frequency" \
            "wrdata tank_diff_$t.txt i(vp)"
    }
    lappend lines "echo run_complete" ".endc"
    set deck [write_deck [path tank.sp] $lines]
    in_folder {jobs::run [list $deck]}

    set omega [expr {2 * $measure::pi * $frequency}]
    set result {}
    # In common mode both halves feed the tap and both MIMs the ground; in the
    # differential run the source at p carries one half and one MIM.
    foreach t $temperatures {
        lassign [measure::read_table [path tank_common_$t.txt] 6 1] - common_re common_im - cap_re cap_im
        lassign [measure::read_table [path tank_diff_$t.txt] 3 1] - drive_re drive_im
        set y_cap [list [expr {[lindex $cap_re 0] / 2.0}] [expr {[lindex $cap_im 0] / 2.0}]]
        set z_common [measure::inverse [list [expr {[lindex $common_re 0] / 2.0}] [expr {[lindex $common_im 0] / 2.0}]]]
        set z_ind [measure::inverse [list [expr {-[lindex $drive_re 0] - [lindex $y_cap 0]}] \
            [expr {-[lindex $drive_im 0] - [lindex $y_cap 1]}]]]
        set z_cap [measure::inverse $y_cap]
        dict set result $t [dict create \
            r_half [lindex $z_ind 0] \
            l_half [expr {[lindex $z_ind 1] / $omega}] \
            r_common [lindex $z_common 0] \
            l_common [expr {[lindex $z_common 1] / $omega}] \
            r_cap [lindex $z_cap 0] \
            c_node [expr {-1.0 / ($omega * [lindex $z_cap 1])}]]
    }
    return $result
}

# Tank's block-run values at a temperature, linear between its runs
proc blocks::tank_at {params temperature} {
    set tank [dict get $params tank]
    set temps [sorted_keys $tank]
    set result {}
    foreach field {l_half r_half l_common r_common c_node r_cap} {
        set ys [lmap t $temps {dict get $tank $t $field}]
        dict set result $field [measure::linear $temps $ys $temperature]
    }
    return $result
}

# Parallel loss conductance of the tank, differential
# Differential drive puts both inductor halves and both MIMs in series.
proc blocks::tank_loss {params temperature omega} {
    set tank [tank_at $params $temperature]
    set y_cap [measure::inverse [list [dict get $tank r_cap] [expr {-1.0 / ($omega * [dict get $tank c_node])}]]]
    set y_ind [measure::inverse [list [dict get $tank r_half] [expr {$omega * [dict get $tank l_half]}]]]
    return [expr {([lindex $y_cap 0] + [lindex $y_ind 0]) / 2.0}]
}

# Core's device capacitance at a temperature, from its lowest code
proc blocks::core_capacitance {params temperature} {
    set core [dict get $params core]
    set lowest [dict get $core [lindex [sorted_keys $core] 0]]
    set temps [sorted_keys $lowest]
    return [measure::linear $temps [lmap t $temps {dict get $lowest $t capacitance}] $temperature]
}

# Code bits of a driven run, each from a source at the supply or ground
proc blocks::bit_sources {code} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "vb$bit b$bit 0 [expr {($code >> $bit) & 1 ? "{supply}" : 0}]"
    }
    return $lines
}

# Model entry from a balanced core run
# The entry keeps the raw admittance and adds the core's capacitance at code 0
# and the coupling current's share of the susceptance.
proc blocks::model_entry {core vtail slope drive c_devices} {
    set omega [expr {2 * $measure::pi * $drive}]
    return [dict merge $core [dict create vtail $vtail loss_per_vtail $slope drive $drive \
        capacitance $c_devices coupling [expr {[dict get $core b] - $omega * $c_devices}]]]
}

# Deck head with every cell held at its DC state
# The four tank nodes sit at the supply on sources and vtail on its own
# source, so a small-signal run sees the cells at the balance's bias.
proc blocks::held_lines {title supply vtail_source code live} {
    variable ibias
    set lines [prefix $title $supply]
    lappend lines "vvdd vdd 0 {supply}" "vvss vss 0 0" "ven en 0 {supply}" \
        "vip ip 0 {supply}" "vin in 0 {supply}" "vqp qp 0 {supply}" "vqn qn 0 {supply}" \
        "vtl vtail 0 $vtail_source" "iib vdd ibias $ibias"
    lappend lines {*}[bit_sources $code] {*}[instances $live] {*}[top_loads] {*}[divider_load]
    return $lines
}

# Values that a run echoed as "name = value"
proc blocks::echoed {log names} {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set result {}
    foreach name $names {
        if {![regexp "(?n)^$name = (\\S+)" $text -> value] || ![measure::finite $value]} {
            error "no $name in [file tail $log]"
        }
        dict set result $name $value
    }
    return $result
}

# Driven block run deck
# The four tank nodes follow sources in quadrature (Q leads I by 90 degrees)
# around the supply, and vtail is held by a source. The core deck carries the
# core, the amplitude loop and the top's wire loads, so the admittance seen by
# the tank includes all of them.
proc blocks::drive_deck {name kind run} {
    variable step
    variable ibias
    variable loop_ready
    variable core_settle_cycles
    variable core_cycles
    variable aac_settle
    variable aac_cycles
    set supply [dict get $run supply]
    set frequency [dict get $run frequency]
    set amplitude [dict get $run amplitude]
    set lines [prefix "$kind block run" $supply]
    lappend lines \
        "vvdd vdd 0 {supply}" \
        "vvss vss 0 0" \
        "ven en 0 {supply}" \
        "vip ip 0 sin({supply} [expr {$amplitude / 2.0}] $frequency 0 0 0)" \
        "vin in 0 sin({supply} [expr {-$amplitude / 2.0}] $frequency 0 0 0)" \
        "vqp qp 0 sin({supply} [expr {$amplitude / 2.0}] $frequency 0 0 90)" \
        "vqn qn 0 sin({supply} [expr {-$amplitude / 2.0}] $frequency 0 0 90)" \
        "vtl vtail 0 [dict get $run vtail]"
    set live {}
    if {$loop_ready} {
        lappend lines "iib vdd ibias $ibias"
        lappend live xaac top xbias top
    }
    if {$kind eq "core"} {
        lappend lines {*}[bit_sources [dict get $run code]]
        lappend live xcore top
    }
    lappend lines {*}[instances $live]
    if {$kind eq "core"} {
        lappend lines {*}[top_loads] {*}[divider_load]
        set stop [expr {($core_settle_cycles + $core_cycles) / $frequency}]
        set saves "v(ip) v(in) v(qp) v(qn) i(vip) i(vin) i(vqp) i(vqn) v(xcore.[core_probe sp])"
    } else {
        set stop [expr {$aac_settle + $aac_cycles / $frequency}]
        set saves "i(vtl) v(xaac.hold)"
    }
    lappend lines ".control" \
        "set num_threads=1" \
        "option temp=[dict get $run temperature]"
    if {$kind eq "core"} {
        # read the core tail's saturation voltage at this vtail from the kit's model
        lappend lines "op" \
            "let tail_vdss = @n.xcore.[core_probe tail].nsg13_lv_nmos\[vdss\]" \
            "echo tail_vdss = \$&tail_vdss" \
            "let tail_delvto = @n.xcore.[core_probe tail].nsg13_lv_nmos\[delvto\]" \
            "echo tail_delvto = \$&tail_delvto" \
            {*}[draw_probe_lines ""]
    }
    lappend lines \
        "save $saves" \
        "tran $step $stop 0 $step" \
        "let steps = length(time)" \
        "echo steps_run = \$&steps" \
        "wrdata $name.txt $saves" \
        "echo run_complete" \
        ".endc"
    return [write_deck [path $name.sp] $lines]
}

# Large-signal admittance and harmonic currents of the core
# Currents are taken into the core, so a core that feeds the tank has a
# negative conductance. Odd harmonics are read differential, even ones
# common mode.
proc blocks::core_result {record frequency} {
    variable core_settle_cycles
    set columns [measure::read_table $record 18]
    lassign $columns t vip - vin - vqp - vqn - iip - iin - iqp - iqn - tail_drain
    set start [expr {$core_settle_cycles / $frequency}]
    set result {}
    set sum_g 0.0
    set sum_b 0.0
    set sum_amplitude 0.0
    foreach n {2 3} {
        dict set result d$n 0.0
        dict set result c$n 0.0
    }
    foreach side {i q} vp [list $vip $vqp] vn [list $vin $vqn] ip [list $iip $iqp] in [list $iin $iqn] {
        set v_diff {}
        set i_diff {}
        set i_common {}
        foreach a $vp b $vn c $ip d $in {
            lappend v_diff [expr {$a - $b}]
            lappend i_diff [expr {($d - $c) / 2.0}]
            lappend i_common [expr {-($c + $d) / 2.0}]
        }
        set v1 [measure::fourier $t $v_diff $frequency 1 $start]
        set sum_amplitude [expr {$sum_amplitude + hypot([lindex $v1 0], [lindex $v1 1]) / 2.0}]
        set i1 [measure::fourier $t $i_diff $frequency 1 $start]
        set y [measure::inverse $v1]
        set y [list [expr {[lindex $i1 0] * [lindex $y 0] - [lindex $i1 1] * [lindex $y 1]}] \
                    [expr {[lindex $i1 0] * [lindex $y 1] + [lindex $i1 1] * [lindex $y 0]}]]
        dict set result y_$side $y
        set sum_g [expr {$sum_g + [lindex $y 0] / 2.0}]
        set sum_b [expr {$sum_b + [lindex $y 1] / 2.0}]
        set v1_squared [expr {[lindex $v1 0] ** 2 + [lindex $v1 1] ** 2}]
        foreach n {2 3} {
            set id [measure::fourier $t $i_diff $frequency $n $start]
            set ic [measure::fourier $t $i_common $frequency $n $start]
            dict set result d$n [expr {[dict get $result d$n] + ([lindex $id 0] ** 2 + [lindex $id 1] ** 2) / $v1_squared / 2.0}]
            dict set result c$n [expr {[dict get $result c$n] + ([lindex $ic 0] ** 2 + [lindex $ic 1] ** 2) / $v1_squared / 2.0}]
        }
        set phase_$side [expr {atan2([lindex $v1 1], [lindex $v1 0])}]
    }
    dict set result g $sum_g
    dict set result b $sum_b
    dict set result amplitude $sum_amplitude
    dict set result drive_phase [expr {fmod(($phase_q - $phase_i) * 180.0 / $measure::pi + 540.0, 360.0) - 180.0}]
    dict set result supply_current [expr {-[measure::mean $t [lmap a $iip b $iin c $iqp d $iqn {expr {$a + $b + $c + $d}}] $frequency $start]}]

    # tail margin, the drain's lowest voltage over the read cycles against the
    # saturation voltage that the run's log gives
    set lowest ""
    foreach time $t v $tail_drain {
        if {$time >= $start && ($lowest eq "" || $v < $lowest)} {
            set lowest $v
        }
    }
    dict set result tail_drain_min $lowest
    dict set result tail_vdss ""
    set log [file rootname $record].log
    if {[file readable $log]} {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        if {[regexp {tail_vdss = (\S+)} $text -> vdss] && [measure::finite $vdss]} {
            dict set result tail_vdss $vdss
        }
    }
    return $result
}

# Output current of the amplitude loop and its hold node
proc blocks::aac_result {record frequency} {
    variable aac_settle
    set columns [measure::read_table $record 4]
    lassign $columns t current - hold
    return [dict create \
        current [measure::mean $t $current $frequency $aac_settle] \
        hold [measure::mean $t $hold $frequency $aac_settle]]
}

# Secant search, one unknown a task, all tasks in step
# Each round runs one deck per open task in parallel. The search keeps the
# last two points, and falls back to false position once the root is
# bracketed, which stays safe on the bends of a compressing stage.
proc blocks::solve {label tasks starts evaluate tolerance} {
    variable iterations
    set points {}
    set open {}
    foreach key $tasks {
        dict set points $key {}
        lappend open $key
    }

    # evaluate the second starting point only where the first one missed
    foreach index {0 1} {
        set batch {}
        foreach key $open {
            set history [dict get $points $key]
            if {[llength $history] && abs([lindex $history 0 1]) <= $tolerance} continue
            lappend batch $key [lindex [dict get $starts $key] $index]
        }
        if {![llength $batch]} continue
        foreach {key x y result} [evaluate_batch $label $batch $evaluate] {
            dict lappend points $key [list $x $y $result]
        }
    }

    set solved {}
    for {set round 0} {$round <= $iterations} {incr round} {
        set next {}
        foreach key $open {
            set history [dict get $points $key]
            set best [lindex $history 0]
            foreach point $history {
                if {abs([lindex $point 1]) < abs([lindex $best 1])} {
                    set best $point
                }
            }
            if {abs([lindex $best 1]) <= $tolerance} {
                dict set solved $key [list {*}$best [local_slope $history $best]]
                continue
            }
            lappend next $key [next_point $history]
        }
        set open [lmap {key x} $next {set key}]
        if {![llength $open]} {
            break
        }
        if {$round == $iterations} {
            error "$label: no solution within $iterations rounds for [join $open {, }]"
        }
        foreach {key x y result} [evaluate_batch $label $next $evaluate] {
            dict lappend points $key [list $x $y $result]
        }
    }
    return $solved
}

# Slope of the residual at the solution, from its nearest neighbour
proc blocks::local_slope {history best} {
    if {[llength $history] < 2} {
        return ""
    }
    set nearest ""
    foreach point $history {
        if {[lindex $point 0] == [lindex $best 0]} continue
        if {$nearest eq "" || abs([lindex $point 0] - [lindex $best 0]) < abs([lindex $nearest 0] - [lindex $best 0])} {
            set nearest $point
        }
    }
    return [expr {([lindex $best 1] - [lindex $nearest 1]) / ([lindex $best 0] - [lindex $nearest 0])}]
}

# Next trial from the points so far
# A secant through the last two points is taken when it stays inside the
# tightest bracket, and false position on that bracket otherwise.
proc blocks::next_point {history} {
    lassign [lindex $history end-1] x0 y0
    lassign [lindex $history end] x1 y1
    if {$y1 == $y0} {
        error "flat response at [format %.4g $x1]"
    }
    set x [expr {$x1 - $y1 * ($x1 - $x0) / ($y1 - $y0)}]

    # find the tightest bracket
    set sorted [lsort -real -index 0 $history]
    set below ""
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {[lindex $a 1] * [lindex $b 1] < 0} {
            set below $a
            set above $b
        }
    }
    if {$below ne ""} {
        lassign $below low y_low
        lassign $above high y_high
        set span [expr {$high - $low}]
        if {$x <= $low || $x >= $high} {
            set x [expr {$low - $y_low * $span / ($y_high - $y_low)}]
        }
        return [expr {max($low + 0.02 * $span, min($high - 0.02 * $span, $x))}]
    }

    # limit an extrapolation to four times the last step
    set limit [expr {4.0 * abs($x1 - $x0)}]
    if {abs($x - $x1) > $limit} {
        set x [expr {$x1 + ($x > $x1 ? $limit : -$limit)}]
    }
    return $x
}

proc blocks::evaluate_batch {label batch evaluate} {
    set decks {}
    set readers {}
    foreach {key x} $batch {
        lassign [{*}$evaluate deck $key $x] deck reader
        lappend decks $deck
        lappend readers $key $x $reader
    }
    in_folder {jobs::run $decks}
    set result {}
    foreach {key x reader} $readers {
        set data [{*}$reader]
        lappend result $key $x [{*}$evaluate residual $key $data] $data
    }
    return $result
}

# Regulated amplitude of the loop
# With vtail held, the loop's output current is zero at the amplitude that it
# regulates to. The current is close to a plane in amplitude and vtail, so
# three runs at each temperature give the regulated amplitude at any vtail.
proc blocks::amplitude_planes {temperatures frequency supply} {
    variable loop_ready
    variable fixed_amplitude
    if {!$loop_ready} {
        set result {}
        foreach t $temperatures {
            dict set result $t [dict create amplitude $fixed_amplitude vtail 0.0 current 0.0 \
                per_amplitude -1.0 per_vtail 0.0]
        }
        return $result
    }
    set amplitude 0.4
    set low [expr {0.4 * $supply}]
    set high [expr {0.5 * $supply}]
    set corners [list [list $amplitude $low] [list [expr {1.05 * $amplitude}] $low] [list $amplitude $high]]
    set decks {}
    foreach t $temperatures {
        set index 0
        foreach point $corners {
            lassign $point a v
            set name [format "aac_t%s_plane%d" $t [incr index]]
            lappend decks [drive_deck $name aac [dict create supply $supply temperature $t \
                frequency $frequency amplitude $a vtail $v]]
        }
    }
    in_folder {jobs::run $decks}
    set result {}
    foreach t $temperatures {
        set currents {}
        foreach index {1 2 3} {
            lappend currents [dict get [aac_result [path [format "aac_t%s_plane%d.txt" $t $index]] $frequency] current]
        }
        lassign $currents i1 i2 i3
        set per_amplitude [expr {($i2 - $i1) / (0.05 * $amplitude)}]
        set per_vtail [expr {($i3 - $i1) / ($high - $low)}]
        if {$per_amplitude == 0} {
            error "amplitude loop at $t C: output current does not follow the amplitude"
        }
        dict set result $t [dict create amplitude $amplitude vtail $low current $i1 \
            per_amplitude $per_amplitude per_vtail $per_vtail]
    }
    return $result
}

# Amplitude at which the loop's output current is zero, at a given vtail
proc blocks::regulated {plane vtail} {
    set offset [expr {[dict get $plane current] + [dict get $plane per_vtail] * ($vtail - [dict get $plane vtail])}]
    return [expr {[dict get $plane amplitude] - $offset / [dict get $plane per_amplitude]}]
}

# Check planes at given vtails and move each onto its checked point
# The points are pairs of temperature and vtail, and the runs are named by
# the label.
proc blocks::check_planes {planes points frequency supply label} {
    set decks {}
    foreach {t vtail} $points {
        set amplitude [regulated [dict get $planes $t] $vtail]
        lappend decks [drive_deck "aac_t${t}_$label" aac [dict create supply $supply temperature $t \
            frequency $frequency amplitude $amplitude vtail $vtail]]
    }
    in_folder {jobs::run $decks}
    foreach {t vtail} $points {
        set plane [dict get $planes $t]
        set check [aac_result [path "aac_t${t}_$label.txt"] $frequency]
        dict set plane amplitude [regulated $plane $vtail]
        dict set plane vtail $vtail
        dict set plane current [dict get $check current]
        dict set plane hold [dict get $check hold]
        dict set planes $t $plane
    }
    return $planes
}

# Tail voltage that balances the tank's loss
# Tasks are keyed by code and temperature. The core is driven at the amplitude
# that the loop regulates to at the trial vtail. The residual is the core's
# in-phase conductance plus the tank's, relative to the tank's, unless a run
# brings its own loss.
proc blocks::balance_task {runs params action key value} {
    variable round_names
    set run [dict get $runs $key]
    switch -- $action {
        deck {
            lassign $key code temperature
            set name [format "core_c%d_t%s_%s" $code $temperature [incr round_names(core_$code,$temperature)]]
            dict set run vtail $value
            if {[dict exists $run plane]} {
                set plane [dict get $run plane]
            } else {
                set plane [dict get $params plane $temperature]
            }
            dict set run amplitude [regulated $plane $value]
            set deck [drive_deck $name core $run]
            return [list $deck [list blocks::core_result [path $name.txt] [dict get $run frequency]]]
        }
        residual {
            if {[dict exists $run loss]} {
                set loss [dict get $run loss]
            } else {
                set omega [expr {2 * $measure::pi * [dict get $run frequency]}]
                set loss [tank_loss $params [lindex $key 1] $omega]
            }
            return [expr {([dict get $value g] + $loss) / $loss}]
        }
    }
}

proc blocks::balances {runs params {tolerance ""}} {
    variable tolerance_loss
    if {$tolerance eq ""} {
        set tolerance $tolerance_loss
    }
    set starts {}
    foreach key [dict keys $runs] {
        dict set starts $key [dict get $runs $key vtail_starts]
    }
    return [solve "core balance" [dict keys $runs] $starts [list blocks::balance_task $runs $params] $tolerance]
}

# Model entries from the balanced core runs of one temperature
# The lowest code's susceptance gives the devices' capacitance for every code.
proc blocks::core_entries {balanced drives} {
    set codes [lsort -integer [dict keys $balanced]]
    set lowest [lindex $codes 0]
    set b_lowest [dict get [lindex [dict get $balanced $lowest] 2] b]
    set c_devices [expr {$b_lowest / (2 * $measure::pi * [dict get $drives $lowest])}]
    set result {}
    foreach code $codes {
        lassign [dict get $balanced $code] vtail - core slope
        dict set result $code [model_entry $core $vtail $slope [dict get $drives $code] $c_devices]
    }
    return $result
}

# Keep the model's parameters beside the runs, for the record
proc blocks::write_params {params} {
    set handle [open [file join [setting dir] model_params.tcl] w]
    puts $handle "# Model parameters of corner [setting corner], from its block runs"
    puts $handle [list set params $params]
    close $handle
}

# Check the loop's plane at each balance and redo those that moved
# The middle code is checked at every temperature, and another code only
# where its vtail lies far from every vtail checked so far (15 mV unless the
# options say otherwise), because the loop's output current bends away from
# a plane at high vtail. Returns the balances, with those redone, and the checked planes.
proc blocks::plane_checked {params runs second middle frequency supply options} {
    variable residuals
    set codes [lsort -integer -unique [lmap key [dict keys $runs] {lindex $key 0}]]
    set temperatures [lsort -real -unique [lmap key [dict keys $runs] {lindex $key 1}]]
    set points {}
    foreach t $temperatures {
        lappend points $t [lindex [dict get $second [list $middle $t]] 0]
    }
    set planes [check_planes [dict get $params plane] $points $frequency $supply "c${middle}_check"]

    # each code takes the nearest plane checked within the distance, so that
    # codes whose vtails lie together share one check
    set checks {}
    foreach {t middle_vtail} $points {
        dict set checks $t [list [list $middle_vtail [dict get $planes $t]]]
    }
    set own {}
    foreach code $codes {
        set far {}
        foreach {t -} $points {
            set vtail [lindex [dict get $second [list $code $t]] 0]
            set nearest ""
            foreach check [dict get $checks $t] {
                set distance [expr {abs($vtail - [lindex $check 0])}]
                if {$distance <= [dict get $options far] && ($nearest eq "" || $distance < [lindex $nearest 0])} {
                    set nearest [list $distance [lindex $check 1]]
                }
            }
            if {$nearest eq ""} {
                lappend far $t $vtail
            } else {
                dict set own [list $code $t] [lindex $nearest 1]
            }
        }
        if {[llength $far]} {
            set checked [check_planes $planes $far $frequency $supply "c${code}_check"]
            foreach {t vtail} $far {
                dict set own [list $code $t] [dict get $checked $t]
                dict lappend checks $t [list $vtail [dict get $checked $t]]
            }
        }
    }

    # redo the balances that lie off their checked plane
    set again {}
    set report {}
    dict for {key plane} $own {
        lassign [dict get $second $key] vtail - result
        set residual [expr {[regulated $plane $vtail] / [dict get $result amplitude] - 1.0}]
        lappend report [format "code %d %s C %+.2f %%" {*}$key [expr {100 * $residual}]]
        if {abs($residual) > [dict get $options amplitude]} {
            dict set again $key [dict merge [dict get $runs $key] [dict create plane $plane \
                vtail_starts [list $vtail [expr {$vtail + 0.005 * $supply}]]]]
        }
    }
    say "amplitude loop check, off the plane: [join $report {, }]"
    if {[dict size $again]} {
        set second [dict merge $second [balances $again $params [dict get $options loss]]]
    }

    # keep what is left off the plane after the redo
    dict for {key plane} $own {
        lassign [dict get $second $key] vtail - result
        dict set residuals $key [expr {[regulated $plane $vtail] / [dict get $result amplitude] - 1.0}]
    }
    return [list $second $planes]
}

# Every block run the model needs
# A first pass at 27 C finds each code's frequency on the model, to a coarse
# balance. The second pass drives each code at that frequency at every
# temperature, so the core's susceptance is read where the tank will run.
# The options can loosen the balance (loss) and the amplitude check
# (amplitude), both relative, and move the distance in vtail beyond which a
# code gets its own check of the loop (far).
proc blocks::characterize {temperatures codes {supply ""} {options {}}} {
    variable tolerance_amplitude
    variable tolerance_first
    variable tolerance_loss
    variable loop_ready
    if {$supply eq ""} {
        set supply [setting vdd]
    }
    set options [dict merge [dict create loss $tolerance_loss amplitude $tolerance_amplitude far 0.015] $options]
    set params [dict create supply $supply]
    set room 27
    set all_temperatures [lsort -real -unique [concat $temperatures $room]]

    # tank alone
    dict set params tank [tank [lsort -real -unique [concat $all_temperatures 0 70]] $supply]
    set tank_room [tank_at $params $room]
    set f_tank [expr {1.0 / (2 * $measure::pi * sqrt(2.0 * [dict get $tank_room l_half] * [dict get $tank_room c_node] / 2.0))}]
    say "tank at $room C: L [format %.4g [expr {2 * [dict get $tank_room l_half]}]] H,\
        r [format %.4g [expr {2 * [dict get $tank_room r_half]}]] ohm,\
        C [format %.4g [expr {[dict get $tank_room c_node] / 2}]] F differential (block run)"

    # amplitude loop planes
    dict set params plane [amplitude_planes $all_temperatures $f_tank $supply]

    # first pass at room temperature
    set starts [list [expr {0.4 * $supply}] [expr {0.5 * $supply}]]
    set runs {}
    foreach code $codes {
        dict set runs [list $code $room] [dict create supply $supply temperature $room code $code \
            frequency $f_tank vtail_starts $starts]
    }
    set first [balances $runs $params $tolerance_first]
    set partial $params
    set balanced {}
    set drives {}
    foreach code $codes {
        dict set balanced $code [dict get $first [list $code $room]]
        dict set drives $code $f_tank
    }
    dict for {code entry} [core_entries $balanced $drives] {
        dict set partial core $code $room $entry
    }
    set drive {}
    set at_room [model::frequencies [model::compile $partial] $codes [list $room]]
    foreach code $codes {
        dict set drive $code [dict get $at_room $code $room]
    }
    say "first pass at $room C: code frequencies [join [lmap c $codes {format %.5g [dict get $drive $c]}] {, }] Hz (model)"

    # second pass at every code and temperature
    # Each temperature starts from the room balance, moved along the room
    # slope by the change of the tank's loss.
    set runs {}
    foreach code $codes {
        lassign [dict get $first [list $code $room]] vtail - - slope
        set omega [expr {2 * $measure::pi * [dict get $drive $code]}]
        set loss_room [tank_loss $params $room $omega]
        foreach t $all_temperatures {
            set guess $vtail
            if {$slope ne "" && $slope < 0} {
                set guess [expr {$vtail - ([tank_loss $params $t $omega] / $loss_room - 1.0) / $slope}]
            }
            dict set runs [list $code $t] [dict create supply $supply temperature $t code $code \
                frequency [dict get $drive $code] vtail_starts [list $guess [expr {$guess + 0.01 * $supply}]]]
        }
    }
    set second [balances $runs $params [dict get $options loss]]
    set middle_of_codes [lindex $codes 0]
    foreach code $codes {
        if {abs($code - 32) < abs($middle_of_codes - 32)} {
            set middle_of_codes $code
        }
    }

    if {$loop_ready} {
        lassign [plane_checked $params $runs $second $middle_of_codes [dict get $drive $middle_of_codes] $supply $options] \
            second planes
        dict set params plane $planes
    }

    # assemble
    foreach t $all_temperatures {
        set balanced {}
        foreach code $codes {
            dict set balanced $code [dict get $second [list $code $t]]
        }
        dict for {code entry} [core_entries $balanced $drive] {
            dict set params core $code $t [with_residual $entry $code $t]
        }
    }
    if {$loop_ready} {
        foreach t $all_temperatures {
            dict set params hold $t [dict get $params plane $t hold]
        }
    }
    return $params
}

# Add the loop's plane check to a core entry, where it was made
proc blocks::with_residual {entry code temperature} {
    variable residuals
    set key [list $code $temperature]
    dict set entry plane_residual [expr {[dict exists $residuals $key] ? [dict get $residuals $key] : ""}]
    return $entry
}

# Block runs of one more code at every temperature of the model
# Each temperature is driven at the model's frequency for the code, balanced
# under the loop and checked against the loop's plane, and the entries join
# the model's samples.
proc blocks::at_code {params code {options {}}} {
    variable tolerance_amplitude
    variable tolerance_loss
    variable loop_ready
    set options [dict merge [dict create loss $tolerance_loss amplitude $tolerance_amplitude far 0.015] $options]
    set supply [dict get $params supply]
    set lowest [lindex [blocks::sorted_keys [dict get $params core]] 0]
    set temperatures [blocks::sorted_keys [dict get $params core $lowest]]
    set runs {}
    set drive {}
    set frequencies [model::frequencies [model::compile $params] [list $code] $temperatures]
    foreach t $temperatures {
        dict set drive $t [dict get $frequencies $code $t]
        set vtail [table::core_value $params $code $t vtail]
        dict set runs [list $code $t] [dict create supply $supply temperature $t code $code \
            frequency [dict get $drive $t] vtail_starts [list $vtail [expr {$vtail + 0.005 * $supply}]]]
    }
    set balanced [balances $runs $params [dict get $options loss]]
    if {$loop_ready} {
        lassign [plane_checked $params $runs $balanced $code [dict get $drive 27] $supply $options] balanced -
    }
    foreach t $temperatures {
        lassign [dict get $balanced [list $code $t]] vtail - core slope
        set entry [model_entry $core $vtail $slope [dict get $drive $t] [dict get $params core $lowest $t capacitance]]
        dict set params core $code $t [with_residual $entry $code $t]
    }
    return $params
}
