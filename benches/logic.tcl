# Trim logic bench
source [file join [file dirname [info script]] lib blocks.tcl]
source [file join [file dirname [info script]] lib report.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set gate_periods 4400

# Cases: the model's table of a corner, and where the count starts
# A start of "wrap" puts the count's wrap in the middle of the first warm
# gate; 0 keeps every gate clear of it. The three run side by side.
set cases {
    typ_clear typ 0
    slow_wrap slow wrap
    fast_wrap fast wrap
}

set blocks::bench logic
set folder [file normalize $::env(SIGNOFF_DIR)]
set blocks::settings [dict create dir $folder corner logic]
file mkdir [file join $folder blocks]
set failures {}

# reset test in Icarus
# Any unknown output after reset fails it.
blocks::say "reset test: logic/reset_test.sv in Icarus"
set vvp [file join $folder reset_test.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root logic reset_test.sv] [file join $root logic tnull_trim.sv] 2>@1} message]} {
    report::fail "reset test: Icarus did not compile it: $message"
} else {
    catch {exec vvp -n $vvp 2>@1} output
    puts $output
    if {![regexp {reset test: (\d+) failures} $output -> count]} {
        report::fail "reset test: no result line"
    } elseif {$count > 0} {
        lappend failures "reset test: $count failures"
    }
}

# search cases against the model
# Each case's model is swept directly for its code of smallest slope, and the
# searches then run side by side.
set decks {}
foreach {name corner start} $cases {
    set table [file join $root tests cases model_table_$corner.vams]
    if {![file readable $table]} {
        report::missing "$name: no table $table"
        continue
    }
    if {[catch {
        set osdi [model::compile_table $table]
        set count_start [expr {$start eq "wrap" ? [model::wrap_start $osdi] : $start}]
        set codes {}
        for {set code 0} {$code < 64} {incr code} {
            lappend codes $code
        }
        set frequencies [model::frequencies $osdi $codes {27 37} sweep]
        set best 0
        set slopes {}
        foreach code $codes {
            dict set slopes $code [expr {[dict get $frequencies $code 37] - [dict get $frequencies $code 27]}]
            if {abs([dict get $slopes $code]) < abs([dict get $slopes $best])} {
                set best $code
            }
        }
        set f32 [dict get $frequencies 32 27]
        blocks::say [format "%s: model of the %s corner, %.4f GHz at code 32, a count of a %d-period gate is %.2f ppm,\
            count starts at %d" $name $corner [expr {$f32 / 1e9}] $gate_periods \
            [expr {$model::clock_hz / $gate_periods / $f32 * 1e6}] $count_start]
        dict set decks $name [dict create deck [model::search_deck $osdi $count_start search_$name] best $best slopes $slopes]
    } message]} {
        report::fail "$name: $message"
    }
}
set problems [jobs::run_each [lmap {name case} $decks {dict get $case deck}]]

# A neighbour of the best code passes when its slope is within two counts of
# a 4,400-period gate of the best one, as a count on each gate allows.
set tolerance [expr {2 * $model::clock_hz / $gate_periods}]
dict for {name case} $decks {
    set deck [dict get $case deck]
    if {[dict get $problems $deck] ne ""} {
        report::fail "$name: [dict get $problems $deck]"
        continue
    }
    if {[catch {model::search_code $deck} code]} {
        report::fail "$name: $code"
        continue
    }
    set best [dict get $case best]
    set slopes [dict get $case slopes]
    set excess [expr {abs([dict get $slopes $code]) - abs([dict get $slopes $best])}]
    set counts [lmap c [list $code $best] {format %+.1f [expr {[dict get $slopes $c] * $gate_periods / $model::clock_hz}]}]
    blocks::say [format "%s: logic returned code %d, smallest slope at code %d, slopes %s counts of a %d-period gate" \
        $name $code $best [join $counts " and "] $gate_periods]
    if {$code != $best && (abs($code - $best) > 1 || $excess > $tolerance)} {
        lappend failures "$name: code $code against code $best of smallest slope"
    }
}

# A case that returns another code is a failed case; a run that fails or
# reads nothing stops the bench.
foreach failure $failures {
    blocks::say "failed case: $failure"
}
report::figure failures [llength $failures] %d
report::finish
