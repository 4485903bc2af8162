# Parallel fingers of the extracted core
#
# usage: tclsh layout/merge.tcl EXTRACTED.spice MERGED.spice
#
# Magic extracts every finger as a transistor of its own, which multiplies the
# core's devices by twenty and the benches' time with them. Fingers with the same
# model, length and nets are one device of the schematic: they are written back as
# one instance with their widths, finger count and junction areas summed, so that
# each device still draws one mismatch for its whole area. Every other card (the
# resistors, wiring capacitance, the leaks that signoff gives floating nets) is kept.

lassign $argv source target

proc number {text} {
  set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
  if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} [string tolower $text] -> value unit]} {
    return [expr {$value * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
  }
  error "unparsed number $text"
}
set in [open $source r]
set lines [split [read $in] \n]
close $in

# join continuation lines
set cards {}
foreach line $lines {
  if {[string match +* $line]} {
    lset cards end "[lindex $cards end] [string range $line 1 end]"
  } else {
    lappend cards $line
  }
}

set header {}
set ports {}
set devices [dict create]
set order {}
set others {}
set kept {}
set caps {}
foreach card $cards {
  set words [regexp -all -inline {\S+} $card]
  set first [string tolower [lindex $words 0]]
  if {$first eq ".subckt"} {
    set header $card
    set ports [lrange $words 2 end]
    continue
  }
  if {[string match c* $first]} {
    lappend caps $words
    continue
  }
  if {[string match r* $first]} {
    lappend kept $card
    continue
  }
  if {![string match x* $first]} {
    if {$first ni {.ends ""} && ![string match {\**} $first]} { error "unparsed line: $card" }
    continue
  }

  # instance: nets up to the model, then key=value parameters
  set names {}
  set params [dict create]
  foreach word [lrange $words 1 end] {
    if {[string first = $word] > 0} {
      lassign [split $word =] key value
      dict set params [string tolower $key] $value
    } else {
      lappend names $word
    }
  }
  set model [lindex $names end]
  set nets [lrange $names 0 end-1]
  if {![string match sg13_*mos $model]} {
    lappend others $card
    continue
  }

  # one key for drain and source taken in either order
  lassign $nets d g s b
  set flip [expr {[string compare $d $s] > 0}]
  if {$flip} { lassign [list $s $d] d s }
  set key [list $model [dict get $params l] $d $g $s $b]
  set ad [expr {$flip ? "as" : "ad"}]
  set as [expr {$flip ? "ad" : "as"}]
  set pd [expr {$flip ? "ps" : "pd"}]
  set ps [expr {$flip ? "pd" : "ps"}]
  if {![dict exists $devices $key]} {
    dict set devices $key [dict create w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0 rest $params]
    lappend order $key
  }
  set sum [dict get $devices $key]
  set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
  dict set sum w [expr {[dict get $sum w] + [number [dict get $params w]]}]
  dict set sum ng [expr {[dict get $sum ng] + $fingers}]
  foreach {out in} [list ad $ad as $as pd $pd ps $ps] {
    if {[dict exists $params $in]} {
      dict set sum $out [expr {[dict get $sum $out] + [number [dict get $params $in]]}]
    }
  }
  dict set devices $key $sum
}

# write the merged netlist
set out [open $target w]
puts $out "* tnull_core, extracted by Magic, parallel fingers merged by layout/merge.tcl (generated)"
puts $out $header
set count 0
foreach key $order {
  lassign $key model l d g s b
  set sum [dict get $devices $key]
  set line "X[incr count] $d $g $s $b $model w=[format %.4g [dict get $sum w]] l=$l ng=[dict get $sum ng]"
  foreach name {ad as pd ps} {
    append line " $name=[format %.4g [dict get $sum $name]]"
  }
  foreach {name value} [dict get $sum rest] {
    if {$name ni {w l ng ad as pd ps m}} { append line " $name=$value" }
  }
  puts $out $line
}
foreach card $others {
  set words [regexp -all -inline {\S+} $card]
  puts $out "X[incr count] [join [lrange $words 1 end]]"
}
foreach card $kept {
  puts $out $card
}
foreach words $caps {
  puts $out [join $words]
}
puts $out ".ends"
close $out
puts "merge: [llength $order] transistors from [llength $cards] cards, [llength $others] other devices, [llength $kept] resistors of signoff's and [llength $caps] capacitors kept"
