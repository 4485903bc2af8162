# Runs of the Verilog-A model
source [file join [file dirname [info script]] table.tcl]

namespace eval model {
    variable source [file normalize [file join [file dirname [info script]] .. .. model tnull_osc.va]]
    variable compiled 0

    variable clock_hz 20e6

    # Clock periods from the start of a search to the middle of its first
    # warm gate: start, settling, room gate, settling, half a gate.
    variable first_warm_gate 8616
}

# Compile the model on a table of the block runs
# Each table gets its own folder in the bench's run folder.
proc model::compile {params {own ""}} {
    variable compiled
    set path [blocks::path table_[expr {$compiled + 1}].vams]
    table::write $params $path $own
    return [compile_table $path]
}

# Compile the model on a table written before
proc model::compile_table {path} {
    variable source
    variable compiled
    set folder [blocks::path model_[incr compiled]]
    file mkdir $folder
    file copy -force $path [file join $folder tnull_osc_table.vams]
    set osdi [file join $folder tnull_osc.osdi]
    if {[catch {exec openvaf -I $folder $source -o $osdi 2>@1} message] || ![file exists $osdi]} {
        error "OpenVAF did not compile the model on $path: $message"
    }
    return $osdi
}

# Frequencies of a compiled model at codes and temperatures, in Hz
# One instance a code, its bits tied to vdd or ground, each temperature an
# operating point.
proc model::frequencies {osdi codes temperatures {name model_frequencies}} {
    set folder [file dirname $osdi]
    set lines [list "* model frequencies" "vt t 0 27" "vhigh high 0 1.2" "vsample sample 0 0"]
    foreach code $codes {
        set bits [lmap k {0 1 2 3 4 5} {expr {($code >> $k) & 1 ? "high" : "0"}}]
        set counts {}
        for {set k 0} {$k < 24} {incr k} {
            lappend counts q${code}_$k
        }
        lappend lines "nc$code t $bits sample f$code $counts tnull_osc"
    }
    lappend lines ".model tnull_osc tnull_osc" ".control" "pre_osdi [file tail $osdi]" "option numdgt=15"
    set index 0
    foreach t $temperatures {
        lappend lines "alter vt dc=$t" "op" "wrdata ${name}_[incr index].txt [lmap code $codes {format v(f%d) $code}]"
    }
    lappend lines "echo run_complete" ".endc"
    set deck [blocks::write_deck [file join $folder $name.sp] $lines]
    if {[catch {jobs::run [list $deck]} message]} {
        error "model run: $message"
    }

    # wrdata gives a scale column before each vector
    set result {}
    set index 0
    foreach t $temperatures {
        set columns [measure::read_table [file join $folder ${name}_[incr index].txt] [expr {2 * [llength $codes]}] 1]
        foreach code $codes {- column} $columns {
            dict set result $code $t [expr {1e9 * [lindex $column 0]}]
        }
    }
    return $result
}

# Frequency of the model on a table, in Hz
proc model::frequency {params code temperature} {
    return [dict get [frequencies [compile $params] [list $code] [list $temperature]] $code $temperature]
}

# Frequency change against the reference temperature, in ppm
proc model::drift {osdi code temperatures {reference 27}} {
    set all [lsort -real -unique [concat $temperatures $reference]]
    set frequencies [dict get [frequencies $osdi [list $code] $all model_drift_$code] $code]
    set f_reference [dict get $frequencies $reference]
    return [lmap t $temperatures {measure::ppm [dict get $frequencies $t] $f_reference}]
}

# Count start that puts the wrap in the middle of the first warm gate
# The first trial is code 32, and 27 C gives its frequency near enough.
proc model::wrap_start {osdi} {
    variable clock_hz
    variable first_warm_gate
    set frequency [dict get [frequencies $osdi 32 27 model_wrap] 32 27]
    return [expr {(1 << 24) - round($frequency * $first_warm_gate / $clock_hz)}]
}

# Deck of a production search of the trim logic on a compiled model
# The logic runs in Icarus under d_cosim, against the model in ngspice, from
# the plain deck benches/search_logic.sp with the count started at
# count_start, and the deck's files named by their paths in the model's
# folder.
proc model::search_deck {osdi {count_start 0} {name search}} {
    variable source
    set root [file dirname [file dirname $source]]
    set folder [file dirname $osdi]
    set vvp [file join $folder tnull_trim.vvp]
    if {![file exists $vvp] && [catch {exec iverilog -g2012 -o $vvp \
            [file join $root logic tnull_trim_cosim.sv] [file join $root logic tnull_trim.sv] 2>@1} message]} {
        error "Icarus did not compile the trim logic: $message"
    }
    set handle [open [file join $root benches search_logic.sp] r]
    set text [read $handle]
    close $handle
    foreach {pattern replacement} [list {^\.param count_start=0$} ".param count_start=$count_start" \
            {^pre_osdi tnull_osc\.osdi$} "pre_osdi $osdi" {sim_args=\["\./tnull_trim\.vvp"\]} "sim_args=\[\"$vvp\"\]"] {
        if {![regsub -line $pattern $text $replacement text]} {
            error "benches/search_logic.sp has no line that matches $pattern"
        }
    }
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    return $deck
}

# Code that the logic left when it raised done, from a search's log
proc model::search_code {deck} {
    set handle [open [file rootname $deck].log r]
    set log [read $handle]
    close $handle
    set levels {}
    foreach {- signal value} [regexp -all -inline {(\w+)_level\s*=\s*(\S+)} $log] {
        dict set levels $signal $value
    }
    foreach signal {done b0 b1 b2 b3 b4 b5} {
        if {![dict exists $levels $signal] || ![measure::finite [dict get $levels $signal]]} {
            error "search run: no level of $signal at the end"
        }
    }
    if {[dict get $levels done] < 0.6} {
        error "search run: the logic did not raise done"
    }
    set code 0
    foreach k {0 1 2 3 4 5} {
        if {[dict get $levels b$k] > 0.6} {
            incr code [expr {1 << $k}]
        }
    }
    return $code
}

# Production search on a compiled model, returning the code
proc model::search {osdi {count_start 0} {name search}} {
    set deck [search_deck $osdi $count_start $name]
    if {[catch {jobs::run [list $deck]} message]} {
        error "search run: $message"
    }
    return [search_code $deck]
}
