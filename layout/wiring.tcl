# Wiring capacitance of the extracted core

# Helpers
proc fail {message} {
    puts stderr "wiring: $message"
    exit 1
}

proc number {text} {
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    if {![regexp {^([-+0-9.e]+)([fpnum]?)$} [string tolower $text] -> value unit]} { return "" }
    if {![string is double -strict $value]} { return "" }
    return [expr {$value * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
}

proc add {name key value} {
    upvar 1 $name sums
    if {[dict exists $sums $key]} { set value [expr {[dict get $sums $key] + $value}] }
    dict set sums $key $value
}

proc femto {value} {
    return [format %.3f [expr {$value * 1e15}]]
}

# Read the netlist
if {[llength $argv] != 1} { fail "usage: tclsh layout/wiring.tcl NETLIST" }
set source [lindex $argv 0]
if {[catch {open $source r} handle]} { fail "cannot read $source" }
set lines [split [read $handle] \n]
close $handle

# Join continuation lines
set cards {}
set starts {}
set count 0
foreach line $lines {
    incr count
    if {[string match +* $line]} {
        if {![llength $cards]} { fail "line $count: continuation without a card" }
        lset cards end "[lindex $cards end] [string range $line 1 end]"
    } else {
        lappend cards $line
        lappend starts $count
    }
}

# Read the capacitors
set header 0
set ended 0
set ports {}
set caps {}
set floating {}
foreach card $cards start $starts {
    set words [regexp -all -inline {\S+} $card]
    set first [string tolower [lindex $words 0]]
    if {$first eq "" || [string index $first 0] eq "*"} { continue }
    if {$first eq ".subckt"} {
        if {$header} { fail "line $start: second .subckt: $card" }
        if {[string tolower [lindex $words 1]] ne "tnull_core"} { fail "line $start: not the tnull_core subcircuit: $card" }
        set header $start
        set ports [string tolower [lrange $words 2 end]]
        continue
    }
    if {$first eq ".ends"} {
        set ended 1
        continue
    }
    if {![regexp {^[cxr]} $first]} { fail "line $start: unparsed card: $card" }
    if {!$header || $ended} { fail "line $start: card outside .subckt tnull_core: $card" }
    if {[string match rfloat* $first]} {
        lappend floating [string tolower [lindex $words 1]]
        continue
    }
    if {[string index $first 0] ne "c"} { continue }
    if {[llength $words] != 4} { fail "line $start: garbled capacitor: $card" }
    set value [number [lindex $words 3]]
    if {$value eq ""} { fail "line $start: unparsed capacitance: $card" }
    lappend caps [list [string tolower [lindex $words 1]] [string tolower [lindex $words 2]] $value]
}
if {!$header} { fail "no .subckt tnull_core header in $source" }
if {!$ended} { fail "no .ends after the .subckt tnull_core header on line $header" }
puts "wiring: [llength $caps] capacitors in [llength $cards] cards of $source"

# Sum by net and by pair
set totals [dict create]
set pairs [dict create]
foreach cap $caps {
    lassign $cap a b value
    add totals $a $value
    if {$b ne $a} { add totals $b $value }
    add pairs [lsort [list $a $b]] $value
}

# Check the tank nodes
set tanks {ip in qp qn}
foreach node $tanks {
    if {$node ni $ports} { fail "tank node $node is not a port on line $header" }
    if {![dict exists $totals $node]} { fail "tank node $node has no wiring capacitor" }
}

# Aims of the sensitive nets
# A bit's split sources aim at the core's 40 fF scaled by the bit's 2^k of the
# core's 157 tail units, but never below 2 fF.
set aims {}
foreach net {xcorei_sp xcorei_sn xcoreq_sp xcoreq_sn} { lappend aims $net 40e-15 }
foreach net $tanks { lappend aims $net 80e-15 }
for {set k 0} {$k < 6} {incr k} {
    set aim [expr {max(40e-15 * 2**$k / 157, 2e-15)}]
    foreach cell {xcellb xcelld} {
        foreach side {sp sn} { lappend aims ${cell}_x${k}_$side $aim }
    }
}
foreach net {gbp gbn gdp gdn} { lappend aims $net "" }

# Print each sensitive net against its aim
puts [format "%-14s %9s %9s  %s" net "total fF" "aim fF" verdict]
set met 0
set missed 0
set absent 0
foreach {net aim} $aims {
    if {![dict exists $totals $net]} {
        puts [format "%-14s %9s %9s  %s" $net - [expr {$aim eq "" ? "-" : [femto $aim]}] absent]
        incr absent
        continue
    }
    set total [dict get $totals $net]
    if {$aim eq ""} {
        puts [format "%-14s %9.2f %9s" $net [expr {$total * 1e15}] -]
        continue
    }
    if {$total <= $aim} {
        set verdict met
        incr met
    } else {
        set verdict "not met"
        incr missed
    }
    puts [format "%-14s %9.2f %9s  %s" $net [expr {$total * 1e15}] [femto $aim] $verdict]
}
puts "wiring: budgets $met met, $missed not met, $absent absent"

# Rotation of the quadrature coupling
set rotation [dict create]
foreach cycle [list {ip qp in qn} {gbp gdp gbn gdn} {xcorei_sp xcoreq_sp xcorei_sn xcoreq_sn}] {
    foreach from $cycle to [concat [lrange $cycle 1 end] [lindex $cycle 0]] {
        dict set rotation $from $to
    }
}
for {set k 0} {$k < 6} {incr k} {
    set cycle [list xcellb_x${k}_sp xcelld_x${k}_sp xcellb_x${k}_sn xcelld_x${k}_sn]
    foreach from $cycle to [concat [lrange $cycle 1 end] [lindex $cycle 0]] {
        dict set rotation $from $to
    }
}

proc image {net} {
    if {[dict exists $::rotation $net]} { return [dict get $::rotation $net] }
    return $net
}

# Follow an ordered pair around until it returns
proc orbit {start} {
    set members [list $start]
    set pair $start
    while 1 {
        set pair [lmap net $pair {image $net}]
        if {[lsort $pair] eq [lsort $start]} { return $members }
        lappend members $pair
    }
}

proc value {pair} {
    set key [lsort $pair]
    if {[dict exists $::pairs $key]} { return [dict get $::pairs $key] }
    return 0.0
}

# Form the orbits of the pairs on a tank node
# Each orbit is printed from its largest member that holds ip.
set seen [dict create]
set orbits {}
set small 0
foreach key [lsort [dict keys $pairs]] {
    if {[dict exists $seen $key]} { continue }
    if {[lindex $key 0] ni $tanks && [lindex $key 1] ni $tanks} { continue }
    if {[lindex $key 0] in $floating || [lindex $key 1] in $floating} { continue }
    set members [orbit $key]
    set best {}
    foreach pair $members {
        dict set seen [lsort $pair] 1
        foreach net $pair other [lreverse $pair] {
            if {$net eq "ip" && ($best eq "" || [value [list ip $other]] > [value $best])} {
                set best [list ip $other]
            }
        }
    }
    set members [orbit $best]
    set values [lmap pair $members {value $pair}]
    set largest [tcl::mathfunc::max {*}$values]
    if {$largest < 0.05e-15} {
        incr small
        continue
    }
    set spread [expr {$largest - [tcl::mathfunc::min {*}$values]}]
    if {[lindex $best 1] in $tanks} {
        set tolerance 0.2e-15
    } else {
        set tolerance [expr {0.01 * $largest}]
    }
    lappend orbits [list $members $values $largest $spread $tolerance]
}

# Pieces that no device joins (a resistor's body, say) carry a leak to ground
# and differ in name between the halves, so each tank node's capacitance to
# them is summed and the four sums form one orbit.
set values {}
foreach node $tanks {
    set sum 0.0
    foreach net $floating { set sum [expr {$sum + [value [list $node $net]]}] }
    lappend values $sum
}
set largest [tcl::mathfunc::max {*}$values]
if {[llength $floating] && $largest >= 0.05e-15} {
    set members [lmap node {ip qp in qn} {list $node floating}]
    set values [lmap node {ip qp in qn} {lindex $values [lsearch $tanks $node]}]
    lappend orbits [list $members $values $largest [expr {$largest - [tcl::mathfunc::min {*}$values]}] [expr {0.01 * $largest}]]
}

# Print the orbits, largest first
# The worst orbit is the one whose spread exceeds its tolerance by the most fF,
# because a ratio to the tolerance would rank the smallest orbits first.
puts "orbits of the capacitance on the tank nodes (fF):"
set judged 0
set passed 0
set worst none
set worst_excess {}
foreach entry [lsort -real -decreasing -index 2 $orbits] {
    lassign $entry members values largest spread tolerance
    set line ""
    foreach pair $members value $values {
        append line [format "%-22s %7s  " [join $pair -] [femto $value]]
    }
    incr judged
    if {$spread <= $tolerance} {
        set verdict met
        incr passed
    } else {
        set verdict "not met"
    }
    puts "$line spread [femto $spread] tolerance [femto $tolerance] $verdict"
    set excess [expr {$spread - $tolerance}]
    if {$worst_excess eq "" || $excess > $worst_excess} {
        set worst_excess $excess
        set worst "[join [lindex $members 0] -] (spread [femto $spread] fF, tolerance [femto $tolerance] fF)"
    }
}
puts "wiring: [expr {$judged + $small}] orbits, $small under 0.05 fF not printed, $passed of $judged met, worst $worst"
