# Datasheet plots of a sign-off run

source [file join [file dirname [info script]] .. benches lib records.tcl]

set generator doc/plots.tcl
set folder [expr {$argc ? [lindex $argv 0] : "build/signoff/tnull_osc"}]
set output [file dirname [info script]]
set corners {typ slow fast}
set colours {typ #1f4e9c slow #2e8b3e fast #c8402c}
set drift_limit 200
set sigma_limit 1.5

# Size the image, with the plot area on the left and the legend on the right
set width 800
set height 500
set area {80 50 575 440}

# Helpers
proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# Read a row of values.csv as a dictionary from its place to its value
proc table_row {row} {
    global table table_path
    set values {}
    foreach record $table {
        lassign $record name where value
        if {$name eq $row} {
            if {![measure::finite $value]} {
                fail "$table_path: row $row at $where has no number ($value)"
            }
            dict set values $where $value
        }
    }
    if {![dict size $values]} {
        fail "$table_path: no row $row"
    }
    return $values
}

# Map a point of the data to the image
proc pixel {frame x y} {
    global area
    lassign $area left top right bottom
    lassign $frame x0 x1 y0 y1
    return [format %.1f,%.1f [expr {$left + double($x - $x0) / ($x1 - $x0) * ($right - $left)}] \
        [expr {$bottom - double($y - $y0) / ($y1 - $y0) * ($bottom - $top)}]]
}

# Draw the frame, grid, ticks, axis labels and title
proc axes {frame title xlabel ylabel xstep ystep} {
    global area
    lassign $area left top right bottom
    lassign $frame x0 x1 y0 y1
    set mvg "font DejaVu-Sans\nfont-size 13\nstroke-width 1\n"
    for {set i [expr {int(ceil($x0 / $xstep - 1e-9))}]} {$i * $xstep <= $x1 + 1e-9} {incr i} {
        set x [expr {$i * $xstep}]
        lassign [split [pixel $frame $x $y0] ,] column
        append mvg "stroke #dddddd\nfill none\nline $column,$top $column,$bottom\n"
        append mvg "stroke none\nfill black\ntext-anchor middle\ntext $column,[expr {$bottom + 18}] '[format %g $x]'\n"
    }
    for {set i [expr {int(ceil($y0 / $ystep - 1e-9))}]} {$i * $ystep <= $y1 + 1e-9} {incr i} {
        set y [expr {$i * $ystep}]
        lassign [split [pixel $frame $x0 $y] ,] - row
        append mvg "stroke #dddddd\nfill none\nline $left,$row $right,$row\n"
        append mvg "stroke none\nfill black\ntext-anchor end\ntext [expr {$left - 6}],[expr {$row + 4}] '[format %g $y]'\n"
    }
    append mvg "stroke black\nfill none\nrectangle $left,$top $right,$bottom\nstroke none\nfill black\n"
    append mvg "text-anchor middle\ntext [expr {($left + $right) / 2}],[expr {$bottom + 42}] '$xlabel'\n"
    append mvg "push graphic-context\ntranslate 22,[expr {($top + $bottom) / 2}]\nrotate -90\n"
    append mvg "text 0,0 '$ylabel'\npop graphic-context\n"
    append mvg "font-size 16\ntext-anchor start\ntext $left,32 '$title'\nfont-size 13\n"
    return $mvg
}

# Draw one series as a line, a dashed line or markers
# An empty frame takes the points as pixels, for the legend.
proc series {frame points colour style} {
    set coordinates [lmap {x y} $points {
        expr {[llength $frame] ? [pixel $frame $x $y] : "$x,$y"}
    }]
    set mvg "push graphic-context\nstroke $colour\n"
    if {$style eq "markers"} {
        append mvg "stroke-width 1\nfill $colour\n"
        foreach coordinate $coordinates {
            lassign [split $coordinate ,] column row
            append mvg "circle $coordinate [expr {$column + 4.5}],$row\n"
        }
    } else {
        append mvg "stroke-width 2\nfill none\n"
        if {$style eq "dashed"} {
            append mvg "stroke-dasharray 7 4\n"
        }
        append mvg "polyline [join $coordinates]\n"
    }
    return "${mvg}pop graphic-context\n"
}

# List the legend's entries to the right of the plot area
proc legend {entries} {
    global area
    set column [expr {[lindex $area 2] + 18}]
    set row [expr {[lindex $area 1] + 10}]
    set mvg ""
    foreach {colour style label} $entries {
        set indent 34
        switch $style {
            markers { append mvg [series {} [list [expr {$column + 13}] $row] $colour markers] }
            bar {
                append mvg "push graphic-context\nstroke black\nfill $colour\n"
                append mvg "rectangle $column,[expr {$row - 6}] [expr {$column + 26}],[expr {$row + 6}]\npop graphic-context\n"
            }
            text { set indent 0 }
            default { append mvg [series {} [list $column $row [expr {$column + 26}] $row] $colour $style] }
        }
        append mvg "push graphic-context\nstroke none\nfill black\ntext-anchor start\n"
        append mvg "text [expr {$column + $indent}],[expr {$row + 5}] '$label'\npop graphic-context\n"
        incr row 22
    }
    return $mvg
}

# Write one image with its generator and input folder in the comment
proc write_plot {mvg name} {
    global width height output generator folder
    set path [file join $output $name]
    exec magick -size ${width}x$height xc:white -draw $mvg -depth 8 \
        -set comment "Generated by $generator from $folder" -define png:exclude-chunks=date,time $path
    puts "wrote $path ([file size $path] bytes)"
}

# Read the records and draw the plots
# A record that cannot be read stops the script with its reason.
if {[catch {
    # Read the sign-off table
    set table_path [file join $folder spec values.csv]
    set table [records::values $table_path]
    puts "read $table_path ([llength $table] values)"

    # Read the trim bench at each corner
    set codes [table_row code_window_low]
    set drift_table [list [table_row drift_min] [table_row drift_max]]
    set drift_legend {}
    set drift_low 0.0
    set drift_high 0.0
    foreach corner $corners {
        set path [file join $folder spec trim $corner command.log]
        set text [records::read_text $path]
        if {![regexp -line {^trim: model drift at code (\d+): (.*) ppm$} $text -> code sweep]} {
            fail "$path: no line 'model drift at code N: ... ppm'"
        }
        if {![dict exists $codes $corner]} {
            fail "$table_path: no row code_window_low at $corner"
        }
        if {[dict get $codes $corner] != $code} {
            fail "$path: model sweep at code $code, against code [dict get $codes $corner] in values.csv"
        }
        set model {}
        foreach step [split $sweep ,] {
            if {![regexp {^\s*(\d+) C ([-+][0-9.]+)$} $step -> temperature change]} {
                fail "$path: cannot read '$step' of the model sweep"
            }
            lappend model $temperature $change
        }

        # Turn the transistor points into changes from 27 C
        foreach temperature {0 27 70} {
            set frequency($temperature) [records::printed $text point_${temperature}c_freq_ghz $path]
        }
        set points {}
        foreach temperature {0 27 70} {
            lappend points $temperature [expr {($frequency($temperature) / $frequency(27) - 1) * 1e6}]
        }
        set changes [list [lindex $points 1] [lindex $points 5]]
        lassign [lsort -real $changes] low high
        foreach value [list $low $high] bound $drift_table {
            if {![dict exists $bound $corner] || abs([dict get $bound $corner] - $value) > 0.006} {
                fail "$path: drift [format %.3f $value] ppm does not match drift_min and drift_max in values.csv"
            }
        }
        puts [format "read %s: code %d, transistors %+.1f %+.1f %+.1f ppm at 0 27 70 C, model %s" \
            $path $code {*}[lmap {t d} $points {set d}] [join [lmap {t d} $model {format "%d C %+.1f" $t $d}] {, }]]

        dict set drift_series $corner [list $model $points]
        foreach {t d} [concat $model $points] {
            set drift_low [expr {min($drift_low, $d)}]
            set drift_high [expr {max($drift_high, $d)}]
        }
        lappend drift_legend [dict get $colours $corner] line "$corner, code $code"
    }

    # Plot the drift
    # Show a limit line only on the side where the data reaches half of it.
    set bottom [expr {50 * floor(($drift_low - 10) / 50)}]
    set top [expr {50 * ceil(($drift_high + 10) / 50)}]
    set limits {}
    if {$drift_low < -$drift_limit / 2} {
        set bottom [expr {min($bottom, -$drift_limit - 50)}]
        lappend limits -$drift_limit
    }
    if {$drift_high > $drift_limit / 2} {
        set top [expr {max($top, $drift_limit + 50)}]
        lappend limits $drift_limit
    }
    set frame [list 0 70 $bottom $top]
    set mvg [axes $frame "Frequency drift after trim at the searched code" "temperature (C)" "change from 27 C (ppm)" 10 50]
    foreach limit $limits {
        append mvg [series $frame [list 0 $limit 70 $limit] #888888 dashed]
    }
    dict for {corner pair} $drift_series {
        lassign $pair model points
        append mvg [series $frame $model [dict get $colours $corner] line]
        append mvg [series $frame $points [dict get $colours $corner] markers]
    }
    if {[llength $limits]} {
        lappend drift_legend black line "model" black markers "transistors" #888888 dashed "limit ±$drift_limit ppm"
    } else {
        lappend drift_legend black line "model" black markers "transistors" black text "limit ±$drift_limit ppm, off scale"
    }
    append mvg [legend $drift_legend]
    write_plot $mvg drift.png

    # Read the osc bench's envelope at each corner
    # The deck measures peak_i and peak_q in 150 windows of 20 ns from enable at
    # 20 ns, and ngspice prints each measure as "name = value at= time".
    set windows 150
    set amplitude_i [table_row amplitude_i]
    set amplitude_q [table_row amplitude_q]
    set startup_high 0.0
    foreach corner $corners {
        set path [file join $folder spec osc $corner run.log]
        set text [records::read_text $path]
        foreach tank {i q} {
            set found [regexp -all -inline -line "^peak_$tank\\s*=\\s*(\\S+)\\s+at=" $text]
            set peaks [lmap {line value} $found {set value}]
            if {[llength $peaks] != $windows} {
                fail "$path: [llength $peaks] values of peak_$tank, against $windows windows"
            }
            set points {}
            set k 0
            foreach peak $peaks {
                if {![measure::finite $peak]} {
                    fail "$path: window $k of peak_$tank has no number ($peak)"
                }
                lappend points [expr {0.02 * $k + 0.01}] [expr {1e3 * $peak}]
                set startup_high [expr {max($startup_high, 1e3 * $peak)}]
                incr k
            }
            set final [lindex $points end]
            set row [set amplitude_$tank]
            if {[dict exists $row $corner] && abs([dict get $row $corner] - $final) > 0.01} {
                fail "$path: last window of peak_$tank [format %.2f $final] mV,\
                    against amplitude_$tank [dict get $row $corner] mV in values.csv"
            }
            dict set startup_series $corner $tank $points
            dict set finals $corner $tank $final
        }
        puts [format "read %s: %d windows, final amplitude I %.1f mV Q %.1f mV" $path $windows \
            [dict get $finals $corner i] [dict get $finals $corner q]]
    }

    # Plot the envelope
    set frame [list 0 3 0 [expr {100 * ceil($startup_high / 100 + 0.1)}]]
    set mvg [axes $frame "Start-up envelope of tanks I and Q from enable" "time after enable (us)" \
        "peak differential voltage (mV)" 0.5 100]
    set startup_legend {}
    foreach corner $corners {
        set colour [dict get $colours $corner]
        append mvg [series $frame [dict get $startup_series $corner i] $colour line]
        append mvg [series $frame [dict get $startup_series $corner q] $colour dashed]
        lappend startup_legend $colour line $corner
    }
    lappend startup_legend black line "tank I" black dashed "tank Q" black text "peak in 20 ns windows"
    append mvg [legend $startup_legend]
    write_plot $mvg startup.png

    # Read the quad bench's samples at the typical corner
    set sigma_row [table_row quadrature]
    if {[dict size $sigma_row] != 1 || ![regexp {^typ, sigma of (\d+) samples$} [lindex $sigma_row 0] -> count]} {
        fail "$table_path: row quadrature is not one sigma over samples at typ ([dict keys $sigma_row])"
    }
    set errors [records::quad_errors [file join $folder spec] $count]
    lassign [measure::statistics $errors] mean sigma
    puts [format "read %s: %d samples, error %s deg, mean %+.3f deg, sigma %.3f deg" \
        [file join $folder spec quad typ_sample_*] $count [join $errors { }] $mean $sigma]

    # Plot the histogram
    # Take the bin width that gives about eight bins across the samples.
    set spread [expr {max([tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors], 0.1)}]
    foreach bin {0.02 0.05 0.1 0.2 0.25 0.5 1.0} {
        if {$spread / $bin <= 8} {
            break
        }
    }
    set first [expr {floor([tcl::mathfunc::min {*}$errors] / $bin) - 1}]
    set last [expr {floor([tcl::mathfunc::max {*}$errors] / $bin) + 1}]
    set counts {}
    foreach value $errors {
        dict incr counts [expr {int(floor($value / $bin))}]
    }
    set highest [tcl::mathfunc::max {*}[dict values $counts]]
    set frame [list [expr {$first * $bin}] [expr {($last + 1) * $bin}] 0 [expr {$highest + 1}]]
    set xstep [expr {$bin * max(1, int(ceil(($last - $first + 1) / 8.0)))}]
    set mvg [axes $frame "Quadrature error over $count mismatch samples (typ)" "error from 90 degrees (deg)" \
        "samples in bin" $xstep 1]
    append mvg "push graphic-context\nstroke [dict get $colours typ]\nfill #aac4ea\nstroke-width 1\n"
    dict for {index number} $counts {
        append mvg "rectangle [pixel $frame [expr {$index * $bin}] $number] [pixel $frame [expr {($index + 1) * $bin}] 0]\n"
    }
    append mvg "stroke-width 2\n"
    foreach value $errors {
        append mvg "line [pixel $frame $value 0] [pixel $frame $value 0.4]\n"
    }
    append mvg "pop graphic-context\n"
    append mvg [series $frame [list $mean 0 $mean [expr {$highest + 1}]] black line]
    foreach side {-1 1} {
        set edge [expr {$mean + $side * $sigma}]
        append mvg [series $frame [list $edge 0 $edge [expr {$highest + 1}]] black dashed]
    }
    append mvg [legend [list #aac4ea bar "samples, bin [format %g $bin] deg" [dict get $colours typ] line "each sample, tick" \
        black line "mean" black dashed "mean ± sigma" \
        black text [format "mean %+.3f deg" $mean] black text [format "sigma %.3f deg" $sigma] \
        black text "limit: sigma ≤ $sigma_limit deg"]]
    write_plot $mvg quadrature.png
} message]} {
    fail $message
}
