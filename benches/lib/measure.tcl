# Waveform measurements
package require math::complexnumbers

namespace eval measure {
    namespace import ::math::complexnumbers::complex
    variable pi [expr {acos(-1)}]
    variable counter_modulus [expr {1 << 24}]
}

# Mean and sample standard deviation
proc measure::statistics {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($n - 1))}]]
}

# Inverse of a complex number held as {re im}
proc measure::inverse {a} {
    lassign $a re im
    set norm [expr {$re * $re + $im * $im}]
    if {$norm == 0} {
        error "inverse of zero"
    }
    return [list [expr {$re / $norm}] [expr {-$im / $norm}]]
}

# Piecewise-linear interpolation with straight extension past both ends
proc measure::linear {xs ys x} {
    set n [llength $xs]
    if {$n == 0 || $n != [llength $ys]} {
        error "interpolation needs matching points"
    }
    if {$n == 1} {
        return [lindex $ys 0]
    }
    set i 0
    while {$i < $n - 2 && $x > [lindex $xs [expr {$i + 1}]]} {
        incr i
    }
    lassign [lrange $xs $i [expr {$i + 1}]] x0 x1
    lassign [lrange $ys $i [expr {$i + 1}]] y0 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

proc measure::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Read a table of numbers
# Every row must hold the same number of numeric fields, so that a half-written
# file from a stopped simulator never passes as data.
proc measure::read_table {path {columns 0} {least_rows 2}} {
    if {![file readable $path]} {
        error "table $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        foreach field $fields {
            if {![finite $field]} {
                error "table $path line $number: '$field' is not a number"
            }
        }
        if {$columns == 0} {
            set columns [llength $fields]
        }
        if {[llength $fields] != $columns} {
            error "table $path line $number: [llength $fields] fields, expected $columns"
        }
        lappend rows $fields
    }
    if {[llength $rows] < $least_rows} {
        error "table $path holds [llength $rows] rows"
    }

    # transpose into columns
    set result {}
    for {set c 0} {$c < $columns} {incr c} {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $c]
        }
        lappend result $column
    }
    return $result
}

# Interpolated level crossings
proc measure::crossings {times values {edge rise} {level 0.0}} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not '$edge'"
    }
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [expr {[lindex $values 0] - $level}]
    foreach t1 [lrange $times 1 end] v [lrange $values 1 end] {
        set v1 [expr {$v - $level}]
        if {$edge eq "rise"} {
            set hit [expr {$v0 < 0 && $v1 >= 0}]
        } else {
            set hit [expr {$v0 > 0 && $v1 <= 0}]
        }
        if {$hit} {
            lappend result [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Least-squares period of a crossing train
proc measure::period {crossings} {
    set n [llength $crossings]
    if {$n < 3} {
        error "$n crossings are too few for a period"
    }
    set mean_k [expr {($n - 1) / 2.0}]
    set mean_t 0.0
    foreach t $crossings {
        set mean_t [expr {$mean_t + $t}]
    }
    set mean_t [expr {$mean_t / $n}]
    set sum_kt 0.0
    set sum_kk 0.0
    set k 0
    foreach t $crossings {
        set dk [expr {$k - $mean_k}]
        set sum_kt [expr {$sum_kt + $dk * ($t - $mean_t)}]
        set sum_kk [expr {$sum_kk + $dk * $dk}]
        incr k
    }
    set result [expr {$sum_kt / $sum_kk}]
    if {$result <= 0} {
        error "crossings do not advance in time"
    }
    return $result
}

proc measure::frequency {crossings} {
    return [expr {1.0 / [period $crossings]}]
}

# Frequency over a window of whole cycles
# The window opens at the first crossing after the start and spans the given
# number of periods, as ngspice's trig and targ measures count them.
proc measure::window_frequency {crossings start cycles} {
    if {$cycles < 1} {
        error "a window needs at least one cycle"
    }
    set first [expr {[lsearch -real -bisect $crossings $start] + 1}]
    set span [lrange $crossings $first [expr {$first + $cycles}]]
    if {[llength $span] != $cycles + 1} {
        error "the window from [format %.4g $start] s holds fewer than $cycles cycles"
    }
    return [expr {$cycles / ([lindex $span end] - [lindex $span 0])}]
}

# Phase of Q against I in degrees
# Positive when Q leads I. The mean is taken on the circle so that a phase near
# 180 degrees does not average to zero.
proc measure::phase {crossings_i crossings_q} {
    variable pi
    set period [period $crossings_i]
    set sum_sin 0.0
    set sum_cos 0.0
    set count 0
    foreach tq $crossings_q {
        # nearest I crossing
        set best ""
        foreach ti $crossings_i {
            if {$best eq "" || abs($ti - $tq) < abs($best - $tq)} {
                set best $ti
            }
        }
        if {abs($best - $tq) > $period} continue
        set angle [expr {2 * $pi * ($best - $tq) / $period}]
        set sum_sin [expr {$sum_sin + sin($angle)}]
        set sum_cos [expr {$sum_cos + cos($angle)}]
        incr count
    }
    if {$count == 0} {
        error "no Q crossing lies within a period of an I crossing"
    }
    return [expr {atan2($sum_sin, $sum_cos) * 180.0 / $pi}]
}

# Fourier coefficient of one harmonic
# Returns the phasor C with v(t) = Re(C exp(j n w t)) over the last whole number
# of periods after the start time. The samples are joined by straight lines and
# each segment is integrated exactly, so an uneven time step costs no accuracy.
proc measure::fourier {times values frequency harmonic {start 0.0}} {
    variable pi
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "fourier needs matching times and values"
    }
    set end [lindex $times end]
    if {$start < [lindex $times 0]} {
        set start [lindex $times 0]
    }
    set period [expr {1.0 / $frequency}]
    set cycles [expr {int(floor(($end - $start) / $period * (1 + 1e-12)))}]
    if {$cycles < 1} {
        error "record after [format %g $start] s is shorter than one period"
    }
    set begin [expr {$end - $cycles * $period}]
    set k [expr {2 * $pi * $frequency * $harmonic}]

    set sum_re 0.0
    set sum_im 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 <= $begin} {
            set t0 $t1
            set v0 $v1
            continue
        }
        if {$t0 < $begin} {
            set v0 [expr {$v0 + ($v1 - $v0) * ($begin - $t0) / ($t1 - $t0)}]
            set t0 $begin
        }
        if {$t1 > $t0 && $k == 0} {
            set sum_re [expr {$sum_re + ($v0 + $v1) / 2.0 * ($t1 - $t0)}]
        } elseif {$t1 > $t0} {
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            # antiderivative of (v0 + s (t - t0)) exp(-j k t) is
            # exp(-j k t) (j (v0 + s (t - t0)) / k + s / k^2)
            foreach {t v sign} [list $t1 $v1 1.0 $t0 $v0 -1.0] {
                set c [expr {cos($k * $t)}]
                set s [expr {-sin($k * $t)}]
                set a_re [expr {$slope / ($k * $k)}]
                set a_im [expr {$v / $k}]
                set sum_re [expr {$sum_re + $sign * ($c * $a_re - $s * $a_im)}]
                set sum_im [expr {$sum_im + $sign * ($c * $a_im + $s * $a_re)}]
            }
        }
        set t0 $t1
        set v0 $v1
    }
    set scale [expr {2.0 / ($cycles * $period)}]
    return [complex [expr {$sum_re * $scale}] [expr {$sum_im * $scale}]]
}

# Mean over the last whole number of periods
proc measure::mean {times values frequency {start 0.0}} {
    set c [fourier $times $values $frequency 0 $start]
    return [expr {[lindex $c 0] / 2.0}]
}

proc measure::ppm {value reference} {
    if {$reference == 0} {
        error "ppm against a zero reference"
    }
    return [expr {($value - $reference) / $reference * 1e6}]
}

# Drift of each frequency against the reference, in ppm
proc measure::drift {frequencies reference} {
    set result {}
    foreach f $frequencies {
        lappend result [ppm $f $reference]
    }
    return $result
}

# Highest and lowest value
proc measure::extremes {values} {
    if {[llength $values] == 0} {
        error "no values to take extremes of"
    }
    set high [lindex $values 0]
    set low $high
    foreach v $values {
        if {![finite $v]} {
            error "'$v' is not a number"
        }
        if {$v > $high} {set high $v}
        if {$v < $low} {set low $v}
    }
    return [list $high $low]
}

# Largest distance between model and transistor changes
proc measure::model_error {model_changes transistor_changes} {
    if {[llength $model_changes] == 0 || [llength $model_changes] != [llength $transistor_changes]} {
        error "model and transistor changes do not pair up"
    }
    set worst 0.0
    foreach m $model_changes t $transistor_changes {
        if {![finite $m] || ![finite $t]} {
            error "'$m' against '$t' is not a pair of numbers"
        }
        set distance [expr {abs($m - $t)}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

# Counter value after a number of accumulated cycles
proc measure::counter {cycles} {
    variable counter_modulus
    if {$cycles < 0} {
        error "negative cycle count"
    }
    return [expr {wide(floor($cycles)) % $counter_modulus}]
}

# Cycles counted in a gate from two counter samples
proc measure::gate_count {first last} {
    variable counter_modulus
    return [expr {($last - $first) % $counter_modulus}]
}
