# TNULL core layout

# The I half is drawn above the axis (y > 0) and the Q half below it as its mirror
# image, so that both tanks see the same parasitics. Every routing coordinate is
# written as a distance u from the axis and mapped to y by the half's sign.
# Layers: M2 for pads and gate lines, M3 for vertical stubs, M4 for lines along
# the rows, M5 for the pair and resistor sources that reach down into the source lines.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
drc off
crashbackups stop
load tnull_core
select top cell

# geometry helpers
set sign 1
proc fmt {v} { return [format %.3fum [expr {round($v*200.0)/200.0}]] }
proc rect {layer x0 y0 x1 y1} {
  if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
  if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
  box values [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
  paint $layer
}
proc hrect {layer x0 u0 x1 u1} {
  global sign
  rect $layer $x0 [expr {$sign*$u0}] $x1 [expr {$sign*$u1}]
}
# cut of one via, 0.2 um square around (x, u)
proc hvia {layer x u} {
  hrect $layer [expr {$x-0.1}] [expr {$u-0.1}] [expr {$x+0.1}] [expr {$u+0.1}]
}
proc hlabel {name layer x0 u0 x1 u1} {
  global sign
  set y0 [expr {$sign*$u0}]
  set y1 [expr {$sign*$u1}]
  if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
  box values [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
  label $name c $layer
  port make
}

# place one device from the kit's generator with its lower left corner at (x, u),
# turned when asked and flipped in the Q half so that it faces the same way
set devices 0
proc device {gen x u turn args} {
  global sign devices
  incr devices
  set name d$devices
  box 0um 0um 0um 0um
  magic::gencell sg13g2::$gen $name {*}$args
  select cell $name
  if {$turn} { clockwise 90 }
  set size [box size]
  set h [expr {[lindex $size 1]}]
  if {$sign < 0} {
    upsidedown
    move to [fmt $x] [fmt [expr {-$u-$h}]]
  } else {
    move to [fmt $x] [fmt $u]
  }
  select clear
  return $h
}

# widths of the generator's multi-finger devices (um): tails 0.3/1, pairs 0.15/0.13
proc tail_width {nf} { return [expr {0.3 + 1.38*$nf}] }
proc pair_width {nf} { return [expr {0.3 + 0.57*$nf}] }

# stages: name, units, rhigh length and width (um), as in the schematic
set stages {
  {core 157 0.590 4}
  {b5 32 0.704 1}
  {b4 16 1.518 1}
  {b3 8 3.144 1}
  {b2 4 6.397 1}
  {b1 2 12.90 1}
  {b0 1 25.91 1}
}
set bits {b5 b4 b3 b2 b1 b0}
set rppd_l 1.55

# tank nodes of each half: its ip-side drain line and the nodes that feed its coupling gates
set half_nets {
  1  {da ip feed_a qn feed_b qp}
  -1 {da qp feed_a ip feed_b in}
}

# heights above the axis (um): gate lines, the core's sp line, the tail row with its
# substrate strip, the core's sn line, then the outer pair rows of the core and the
# centre pair row of the coupling bits, each below its drain and gate lines
set u_gate_line 0.5
set u_tail 6.5
set u_strip 7.75
set u_pair_outer 9.6
set u_pair_centre 19.3

# gate lines along the tail row, vtail nearest the axis
set gate_order [concat vtail $bits]
proc gate_line_u {net} {
  global gate_order u_gate_line
  return [expr {$u_gate_line + 0.8*[lsearch $gate_order $net] + 0.2}]
}

# source lines: the core's sp line runs under the tail row and its sn line over it,
# because a capacitance between them shunts the degeneration; the bits' lines lie
# above them in the centre, sp and sn groups parted by a gap, and a grounded line
# shields them from the core's sn line, because the arrays are wired in opposite
# senses and a coupling to the core would unbalance I and Q. The coupling gate
# lines are thin and 1.3 um from the drain lines: their capacitance sets the lag.
# The drain and gate lines of ip and in swap places between the left and right
# outer rows and lie symmetrically about the centre row's pair (ga, in, ip, gb),
# because the quadrature holds only when all four tank nodes see the same load.
set line_u [dict create sp_core 6.0 sn_core 8.65 \
  sp_b5 10.15 sp_b4 10.85 sp_b3 11.55 sp_b2 12.25 sp_b1 12.95 sp_b0 13.65 \
  sn_b0 15.05 sn_b1 15.75 sn_b2 16.45 sn_b3 17.15 sn_b4 17.85 sn_b5 18.55 \
  db_outerL 11.3 da_outerL 13.3 da_outerR 11.3 db_outerR 13.3 \
  ga 20.9 db_centre 22.6 da_centre 24.6 gb 26.3 shield 9.4]
proc line_at {net} {
  global line_u
  return [dict get $line_u $net]
}
proc line_half {net} {
  if {[string match d?_* $net]} { return 0.3 }
  if {[string match g? $net]} { return 0.1 }
  return 0.15
}

# extent of every line, grown as stubs land on it
array set line_x {}
proc touch {net x} {
  global line_x sign
  set key $sign,$net
  if {![info exists line_x($key)]} {
    set line_x($key) [list $x $x]
  } else {
    lassign $line_x($key) a b
    set line_x($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
  }
}

# stub from a pad on M2 up or down on M3 to a line on M4 (source and top lines) or M2 (gate lines)
proc stub_m3 {x u_pad u_line to} {
  set lo [expr {min($u_pad, $u_line) - 0.15}]
  set hi [expr {max($u_pad, $u_line) + 0.15}]
  hrect m3 [expr {$x-0.1}] $lo [expr {$x+0.1}] $hi
  hvia via2 $x $u_pad
  if {$to eq "m4"} { hvia via3 $x $u_line } else { hvia via2 $x $u_line }
}

# stack from a pad on M2 to M5, then down on M5 to a source line on M4
proc stub_m5 {x u_pad u_line {pad_w 0.2}} {
  set hw [expr {$pad_w/2.0}]
  hrect m3 [expr {$x-$hw}] [expr {$u_pad-0.6}] [expr {$x+$hw}] [expr {$u_pad+0.15}]
  hrect m4 [expr {$x-$hw}] [expr {$u_pad-0.6}] [expr {$x+$hw}] [expr {$u_pad+0.15}]
  hvia via2 $x $u_pad
  hvia via3 $x $u_pad
  hvia via4 $x $u_pad
  hrect m5 [expr {$x-0.1}] [expr {$u_line-0.15}] [expr {$x+0.1}] [expr {$u_pad+0.15}]
  hvia via4 $x $u_line
}

# tail row: one block of 2 x units fingers per stage and side, drains alternating
# sp and sn between shared vss sources, so that both sides of a stage share one centroid.
# The vss sources rise on Metal1 to the substrate strip along the row.
proc tail_block {x stage units gate mirror} {
  global u_tail u_strip
  set nf [expr {2*$units}]
  device sg13_lv_nmos $x $u_tail 0 w 0.3 l 1.0 nf $nf topc 0 botc 1
  for {set i 0} {$i <= $nf} {incr i} {
    set xc [expr {$x + 0.15 + 1.38*$i}]
    hrect m2 [expr {$xc - 0.1}] [expr {$u_tail + 0.375}] [expr {$xc + 0.1}] [expr {$u_tail + 1.125}]
    if {$gate eq "vss" || $i % 2} {
      hrect m1 [expr {$xc - 0.15}] [expr {$u_tail + 0.415}] [expr {$xc + 0.15}] [expr {$u_strip + 0.3}]
      continue
    }
    set j [expr {$mirror ? $nf - $i : $i}]
    set net [expr {$j % 4 ? "sn_$stage" : "sp_$stage"}]
    hrect m1 [expr {$xc - 0.15}] [expr {$u_tail + 0.415}] [expr {$xc + 0.15}] [expr {$u_tail + 0.725}]
    stub_m3 $xc [expr {$u_tail + 0.52}] [line_at $net] m4
    touch $net $xc
  }

  # gate bar under the fingers, one stub to the gate line (a dummy's up to the strip)
  hrect m2 [expr {$x + 0.45}] [expr {$u_tail - 0.3}] [expr {$x + 1.23 + 1.38*($nf-1)}] [expr {$u_tail + 0.1}]
  set xg [expr {$x + 0.84 + 1.38*(($nf-1)/2)}]
  if {$gate eq "vss"} {
    set top [expr {$u_strip + 0.15}]
    hrect m3 [expr {$xg - 0.1}] [expr {$u_tail - 0.25}] [expr {$xg + 0.1}] [expr {$top + 0.15}]
    hvia via2 $xg [expr {$u_tail - 0.1}]
    hvia via2 $xg $top
    hvia via1 $xg $top
    hrect m2 [expr {$xg - 0.15}] [expr {$top - 0.25}] [expr {$xg + 0.15}] [expr {$top + 0.25}]
  } else {
    stub_m3 $xg [expr {$u_tail - 0.1}] [gate_line_u $gate] m2
    touch $gate $xg
  }
  return [tail_width $nf]
}

# pair block of one device at height u: even pads are drains, odd pads sources.
# The kit's gate contacts at this finger pitch break the Metal1 spacing, so the
# fingers are drawn without them and joined by a poly strip above the diffusion.
proc pair_block {x u stage nf drain gate} {
  set side [expr {[string match da* $drain] ? "sp" : "sn"}]
  device sg13_lv_nmos $x $u 0 w 0.15 l 0.13 nf $nf topc 0 botc 0
  for {set i 0} {$i <= $nf} {incr i} {
    set xc [expr {$x + 0.15 + 0.57*$i}]
    hrect m1 [expr {$xc - 0.15}] [expr {$u + 0.05}] [expr {$xc + 0.15}] [expr {$u + 0.36}]
    hrect m2 [expr {$xc - 0.1}] [expr {$u - 0.35}] [expr {$xc + 0.1}] [expr {$u + 0.40}]
    if {$i % 2} {
      stub_m5 $xc [expr {$u + 0.255}] [line_at ${side}_$stage]
      touch ${side}_$stage $xc
    } else {
      stub_m3 $xc [expr {$u + 0.255}] [line_at $drain] m4
      touch $drain $xc
    }
  }

  # gate strip, one contact over each finger, Metal1 to the stub past the block's end
  set w [pair_width $nf]
  hrect poly [expr {$x + 0.25}] [expr {$u + 0.51}] [expr {$x + 0.62 + 0.57*($nf-1)}] [expr {$u + 0.87}]
  for {set j 0} {$j < $nf} {incr j} {
    set xg [expr {$x + 0.435 + 0.57*$j}]
    hrect pc [expr {$xg - 0.08}] [expr {$u + 0.6}] [expr {$xg + 0.08}] [expr {$u + 0.76}]
  }
  set xg [expr {$x + $w + 0.5}]
  hrect m1 [expr {$x + 0.3}] [expr {$u + 0.58}] [expr {$xg + 0.15}] [expr {$u + 0.87}]
  hrect m2 [expr {$xg - 0.15}] [expr {$u + 0.475}] [expr {$xg + 0.15}] [expr {$u + 0.975}]
  hvia via1 $xg [expr {$u + 0.725}]
  stub_m3 $xg [expr {$u + 0.725}] [line_at $gate] m4
  touch $gate $xg
  return [expr {$w + 1.0}]
}

# degeneration resistor of one stage; a bit's lies along the row, the core's wide one across it
proc degeneration {x u stage rl rw} {
  if {$rw > 1} {
    set u [expr {$u + 0.1}]
    device rhigh $x $u 0 w $rw l $rl bar 0 guard 0
    set top [expr {$u + $rl + 0.86}]
    foreach xp [list [expr {$x + 1.0}] [expr {$x + $rw - 1.0}]] up [list [expr {$u + 0.19}] [expr {$top - 0.19}]] net [list sp_$stage sn_$stage] {
      stub_m5 $xp $up [line_at $net] 0.37
      touch $net $xp
    }
    return [expr {$rw + 1.0}]
  }
  device rhigh $x $u 1 w $rw l $rl bar 0 guard 0
  set w [expr {$rl + 0.86}]
  set uc [expr {$u + $rw/2.0}]
  stub_m5 [expr {$x + 0.19}] $uc [line_at sp_$stage] 0.37
  stub_m5 [expr {$x + $w - 0.19}] $uc [line_at sn_$stage] 0.37
  touch sp_$stage [expr {$x + 0.19}]
  touch sn_$stage [expr {$x + $w - 0.19}]
  return [expr {$w + 1.0}]
}

# finger counts of one device's blocks in the pair row, in ABBA groups
proc pair_blocks {units} {
  if {$units == 1} { return {1} }
  if {$units <= 4} { set size [expr {$units/2}] } elseif {$units <= 8} { set size 2 } elseif {$units <= 32} { set size 4 } else { set size 8 }
  set blocks {}
  set left $units
  set count [expr {int(ceil(double($units)/$size))}]
  if {$count % 2} { incr count }
  for {set i 0} {$i < $count} {incr i} {
    set n [expr {int(ceil(double($left)/($count - $i)))}]
    lappend blocks $n
    set left [expr {$left - $n}]
  }
  return $blocks
}

# ABBA groups of a pair: a list of groups, each a list of {device fingers}
proc abba {name units} {
  set blocks [pair_blocks $units]
  if {[llength $blocks] == 1} { return [list [list [list $name a 1] [list $name b 1]]] }
  set groups {}
  for {set g 0} {$g < [llength $blocks]} {incr g 2} {
    set n0 [lindex $blocks $g]
    set n1 [lindex $blocks [expr {$g+1}]]
    lappend groups [list [list $name a $n0] [list $name b $n0] [list $name b $n1] [list $name a $n1]]
  }
  return $groups
}

# tail row plan: {stage units mirror x}. Each stage's units are split between two
# blocks at equal distances from the axis x = 0, the bits nested inside the core
# and bit 0 on the axis, so that every stage shares the row's centroid and a
# gradient along the row leaves the ratio of the bits to the core unchanged. A
# dummy block at each end gives the outer fingers the same neighbours as the rest.
proc plan_tail_row {} {
  global stages
  set left {}
  set right {}
  foreach stage $stages {
    lassign $stage name units
    set half [expr {$units/2}]
    if {$half > 0} {
      lappend left [list $name $half 0]
      set right [linsert $right 0 [list $name [expr {$units - $half}] 1]]
    } else {
      set centre [list $name $units 0]
    }
  }
  set row [concat [list {dummy 1 0}] $left [list $centre] $right [list {dummy 1 0}]]
  set x 0.0
  set placed {}
  foreach element $row {
    lappend placed [concat $element $x]
    set x [expr {$x + [tail_width [expr {2*[lindex $element 1]}]] + 0.62}]
  }
  set shift [expr {-($x - 0.62)/2.0}]
  set out {}
  foreach element $placed {
    lappend out [lreplace $element end end [expr {[lindex $element end] + $shift}]]
  }
  return $out
}

# width of one pair row element: {pair stage device fingers} or {res stage rl rw} or {gap width}
proc element_width {element} {
  switch -- [lindex $element 0] {
    pair { return [expr {[pair_width [lindex $element 3]] + 1.0}] }
    res { return [expr {[lindex $element 3] > 1 ? [lindex $element 3] + 1.0 : [lindex $element 2] + 1.86}] }
    gap { return [lindex $element 1] }
  }
}

# centre pair row of the bits, small bits and their resistors near the axis,
# with the channel of the coupling gate resistors at its left end
proc plan_centre_row {} {
  global stages
  set left {}
  set middle {}
  set right {}
  set resistors_left {}
  set resistors_middle {}
  foreach stage [lrange $stages 1 end] {
    lassign $stage name units rl
    set groups [abba $name $units]
    set half [expr {[llength $groups]/2}]
    if {$half > 0} {
      lappend left {*}[lrange $groups 0 $half-1]
      set right [concat [lrange $groups $half end] $right]
      lappend resistors_left [list res $name $rl 1]
    } else {
      lappend middle {*}$groups
      lappend resistors_middle [list res $name $rl 1]
    }
  }
  set row [list {gap 22.0}]
  foreach group $left { foreach block $group { lappend row [concat pair $block] } }
  lappend row {*}$resistors_left
  foreach group $middle { foreach block $group { lappend row [concat pair $block] } }
  lappend row {*}[lreverse $resistors_middle]
  foreach group $right { foreach block $group { lappend row [concat pair $block] } }
  return [place_row $row 0.0]
}

# outer pair rows of the core, five ABBA groups on each side, the resistor past the right's outer end
# where no drain line runs over it
proc plan_outer_rows {x_left_end x_right_start} {
  global stages
  lassign [lindex $stages 0] name units rl rw
  set groups [abba $name $units]
  set half [expr {[llength $groups]/2}]
  set left {}
  foreach group [lrange $groups 0 $half-1] { foreach block $group { lappend left [concat pair $block] } }
  set right {}
  foreach group [lrange $groups $half end] { foreach block $group { lappend right [concat pair $block] } }
  lappend right [list res $name $rl $rw]
  set width 0.0
  foreach element $left { set width [expr {$width + [element_width $element]}] }
  return [concat [place_row $left [expr {$x_left_end - $width}]] [place_row $right $x_right_start]]
}

# x of each element, from x0, or centred on the axis when x0 is 0
proc place_row {row x0} {
  set x 0.0
  set placed {}
  foreach element $row {
    lappend placed [concat $element $x]
    set x [expr {$x + [element_width $element]}]
  }
  set shift [expr {$x0 == 0.0 ? -$x/2.0 : $x0}]
  set out {}
  foreach element $placed {
    lappend out [lreplace $element end end [expr {[lindex $element end] + $shift}]]
  }
  return $out
}

proc draw_row {row u} {
  foreach element $row {
    set x [lindex $element end]
    switch -- [lindex $element 0] {
      pair {
        lassign $element kind stage device nf
        set where [expr {$stage eq "core" ? ($x < 0 ? "outerL" : "outerR") : "centre"}]
        if {$stage eq "core"} {
          set gate [expr {$device eq "a" ? "db_$where" : "da_$where"}]
        } else {
          set gate [expr {$device eq "a" ? "ga" : "gb"}]
        }
        pair_block $x $u $stage $nf d${device}_$where $gate
      }
      res {
        lassign $element kind stage rl rw
        degeneration $x $u $stage $rl $rw
      }
    }
  }
}

# one half: tail row, pair rows, coupling gate resistors
proc draw_half {half} {
  global sign half_nets u_pair_outer u_pair_centre x_join
  set sign $half
  set nets [dict get $half_nets $half]

  puts "tail row, half $half"
  foreach element [plan_tail_row] {
    lassign $element stage units mirror x
    if {$stage eq "dummy"} {
      tail_block $x dummy 1 vss 0
    } else {
      tail_block $x $stage $units [expr {$stage eq "core" ? "vtail" : $stage}] $mirror
    }
  }

  puts "pair rows, half $half"
  set centre [plan_centre_row]
  draw_row $centre $u_pair_centre
  draw_row [plan_outer_rows [expr {-$x_join - 2.0}] [expr {$x_join + 2.0}]] $u_pair_outer

  # drain lines of the outer rows join those of the centre row on both sides
  foreach side {-1 1} {
    foreach net {da db} dx {0.0 1.0} {
      set xj [expr {$side*($x_join + $dx)}]
      set outer ${net}_outer[expr {$side < 0 ? "L" : "R"}]
      set a [expr {min([line_at $outer], [line_at ${net}_centre])}]
      set b [expr {max([line_at $outer], [line_at ${net}_centre])}]
      hrect m3 [expr {$xj - 0.15}] [expr {$a - 0.2}] [expr {$xj + 0.15}] [expr {$b + 0.2}]
      hvia via3 $xj [line_at $outer]
      hvia via3 $xj [line_at ${net}_centre]
      touch $outer $xj
      touch ${net}_centre $xj
    }
  }

  # coupling gate resistors in the channel at the centre row's left end, fed on M5
  # from the other tank's drain lines through the gap between them
  set x_r [expr {[lindex $centre 0 end] + 0.5}]
  global rppd_l
  set rw [expr {$rppd_l + 0.86}]
  set other [dict get $half_nets [expr {-$half}]]
  foreach feed {ga gb} x [list $x_r [expr {$x_r + $rw + 4.0}]] {
    device rppd $x $u_pair_centre 1 w 1 l $rppd_l bar 0 guard 0
    set uc [expr {$u_pair_centre + 0.5}]
    set x_gate [expr {$feed eq "ga" ? $x + 0.19 : $x + $rw - 0.19}]
    set x_feed [expr {$feed eq "ga" ? $x + $rw - 0.19 : $x + 0.19}]
    stub_m3 $x_gate $uc [line_at $feed] m4
    touch $feed $x_gate

    set node [dict get $nets feed_[string index $feed 1]]
    set line [expr {[dict get $other da] eq $node ? "da_centre" : "db_centre"}]
    set xv [expr {$x_r + $rw + 0.8 + ($feed eq "gb" ? 0.8 : 0.0) + ($half < 0 ? 1.6 : 0.0)}]
    hrect m3 [expr {$x_feed - 0.185}] [expr {$uc - 0.25}] [expr {$x_feed + 0.185}] [expr {$uc + 0.25}]
    hvia via2 $x_feed $uc
    hvia via3 $x_feed $uc
    hrect m4 [expr {min($xv, $x_feed) - 0.185}] [expr {$uc - 0.25}] [expr {max($xv, $x_feed) + 0.185}] [expr {$uc + 0.25}]
    hvia via4 $xv $uc
    set ut [expr {-[line_at $line]}]
    hrect m5 [expr {$xv - 0.15}] [expr {$ut - 0.25}] [expr {$xv + 0.15}] [expr {$uc + 0.25}]
    hvia via4 $xv $ut
    set sign [expr {-$half}]
    touch $line $xv
    set sign $half
  }
}

# switch of one coupling bit, drawn flat with its left edge at x0 and its
# device column from y0 upward. Pads reach M4 columns through M2 tabs and M3
# jogs: vss, vtail and en on the left, the switched gate, bitb and the bit on the right.
proc switch_cell {x0 y0} {
  global sign
  set sign 1
  set col [dict create vss -1.6 vtail -1.0 en -0.4 gate 3.0 bitb 3.6 bit 4.2]

  # devices: kind, y, width, then the nets of the left pad, right pad and gate
  # (source and drain are interchangeable, so each side takes the net of its column)
  set rows {
    {sg13_lv_nmos 0.0 0.5 vss gate bitb}
    {sg13_lv_nmos 2.2 0.15 vss bitb bit}
    {sg13_lv_nmos 4.0 1.0 vtail gate bit}
    {sg13_lv_pmos 6.6 1.0 vtail gate bitb}
    {sg13_lv_pmos 9.6 0.3 en bitb bit}
  }
  set jogs {}
  foreach row $rows {
    lassign $row kind dy w left right gate
    set y [expr {$y0 + $dy}]
    device $kind $x0 $y 0 w $w l 0.13 nf 1 topc 1 botc 0 viagate 0

    # pads from the generator: S/D rows, gate row, and the x of the left, right and gate pads
    switch -- $kind,[format %.2f $w] {
      sg13_lv_nmos,0.15 { set sd {0.11 0.40} ; set g {0.48 0.77} ; set xs {0.15 0.72 0.435} }
      sg13_lv_nmos,0.50 { set sd {0.21 0.65} ; set g {0.755 1.045} ; set xs {0.15 0.66 0.405} }
      sg13_lv_nmos,1.00 { set sd {0.315 1.045} ; set g {1.255 1.545} ; set xs {0.15 0.66 0.405} }
      sg13_lv_pmos,1.00 { set sd {0.445 1.175} ; set g {1.385 1.675} ; set xs {0.46 0.97 0.715} }
      sg13_lv_pmos,0.30 { set sd {0.315 0.605} ; set g {0.685 0.975} ; set xs {0.46 0.97 0.715} }
    }

    # tabs grow the pads to the metal area rules: S/D down, gate up, each with its via
    set sd0 [expr {$y + [lindex $sd 0]}]
    set sd1 [expr {$y + [lindex $sd 1]}]
    set g1 [expr {$y + [lindex $g 1]}]
    foreach net [list $left $right $gate] xp $xs kind_pad {sd sd g} {
      set xa [expr {$x0 + $xp}]
      if {$kind_pad eq "sd"} {
        if {$w < 0.5} {
          rect m1 [expr {$xa - 0.15}] [expr {$sd0 - 0.3}] [expr {$xa + 0.15}] [expr {$sd0 + 0.2}]
        }
        rect m2 [expr {$xa - 0.1}] [expr {$sd0 - 0.45}] [expr {$xa + 0.1}] $sd1
        set yp [expr {$sd0 - 0.3}]
      } else {
        rect m1 [expr {$xa - 0.15}] [expr {$g1 - 0.2}] [expr {$xa + 0.15}] [expr {$g1 + 0.45}]
        rect m2 [expr {$xa - 0.15}] [expr {$g1 + 0.05}] [expr {$xa + 0.15}] [expr {$g1 + 0.55}]
        set yp [expr {$g1 + 0.3}]
        rect via1 [expr {$xa-0.1}] [expr {$yp-0.1}] [expr {$xa+0.1}] [expr {$yp+0.1}]
      }
      set xc [expr {$x0 + [dict get $col $net]}]
      rect via2 [expr {$xa-0.1}] [expr {$yp-0.1}] [expr {$xa+0.1}] [expr {$yp+0.1}]
      rect m3 [expr {min($xa,$xc)-0.15}] [expr {$yp-0.1}] [expr {max($xa,$xc)+0.15}] [expr {$yp+0.1}]
      rect via3 [expr {$xc-0.1}] [expr {$yp-0.1}] [expr {$xc+0.1}] [expr {$yp+0.1}]
      lappend jogs $net $yp
    }
  }

  # one well for both PMOS, tied to en through a tap on its left joined to the en pad
  rect nwell [expr {$x0 - 0.75}] [expr {$y0 + 6.3}] [expr {$x0 + 1.73}] [expr {$y0 + 10.9}]
  rect ntap [expr {$x0 - 0.5}] [expr {$y0 + 6.6}] [expr {$x0 - 0.2}] [expr {$y0 + 10.6}]
  rect ntapc [expr {$x0 - 0.43}] [expr {$y0 + 6.7}] [expr {$x0 - 0.27}] [expr {$y0 + 10.5}]
  rect m1 [expr {$x0 - 0.5}] [expr {$y0 + 6.6}] [expr {$x0 - 0.2}] [expr {$y0 + 10.6}]
  rect m1 [expr {$x0 - 0.5}] [expr {$y0 + 9.955}] [expr {$x0 + 0.61}] [expr {$y0 + 10.165}]
  return $jogs
}

# the drain lines join where neither the bits' tail blocks nor the centre row reach
set x_join 0.0
foreach element [plan_tail_row] {
  lassign $element stage units mirror x
  if {[string match b? $stage]} { set x_join [expr {max($x_join, abs($x), abs($x + [tail_width [expr {2*$units}]]))}] }
}
set centre_row [plan_centre_row]
set x_join [expr {max($x_join, abs([lindex $centre_row 0 end]), abs([lindex $centre_row end end] + [element_width [lindex $centre_row end]])) + 2.5}]

puts "drain lines join at x = +-[format %.2f $x_join] um"
# x midway between two tail pads, where a stub down to the strip meets no tail stub
proc shield_x {x} {
  foreach element [plan_tail_row] {
    lassign $element stage units mirror x0
    set x1 [expr {$x0 + [tail_width [expr {2*$units}]]}]
    if {$x >= $x0 && $x <= $x1} {
      set i [expr {floor(($x - $x0 - 0.15)/1.38)}]
      return [expr {$x0 + 0.15 + 1.38*$i + 0.69}]
    }
  }
  return $x
}

# both halves
draw_half 1
draw_half -1

# extents
set tail_row [plan_tail_row]
lassign [lindex $tail_row end] stage units mirror x_last
set x_row_end [expr {$x_last + [tail_width 2]}]
set x_row_start [lindex $tail_row 0 3]
set x_left [expr {$x_row_start - 2.0}]
set ring_u [expr {[line_at gb] + 2.2}]

# risers joining the two halves' gate lines, then the switches
set x_riser [dict create]
foreach net $gate_order i {0 1 2 3 4 5 6} {
  dict set x_riser $net [expr {$x_row_end + 2.0 + 0.8*$i}]
}
set x_switch0 [expr {[dict get $x_riser b0] + 3.5}]
set y_switch -5.6
set y_bus [dict create vtail 7.0 b5 7.8 b4 8.6 b3 9.4 b2 10.2 b1 11.0 b0 11.8 en -8.0]

puts "lines"
foreach half {1 -1} {
  set sign $half
  foreach net $gate_order {
    set u [gate_line_u $net]
    lassign $line_x($half,$net) a b
    set xr [dict get $x_riser $net]
    hrect m2 [expr {$a - 0.3}] [expr {$u - 0.2}] [expr {$xr + 0.2}] [expr {$u + 0.2}]
    hvia via2 $xr $u
  }
  foreach key [array names line_x $half,*] {
    set net [lindex [split $key ,] 1]
    if {[lsearch $gate_order $net] >= 0} { continue }
    set u [line_at $net]
    set h [line_half $net]
    lassign $line_x($key) a b
    hrect m4 [expr {$a - 0.3}] [expr {$u - $h}] [expr {$b + 0.3}] [expr {$u + $h}]
  }

  # shield over the bits' lines, grounded at both ends on the strip between tail pads
  set a [expr {$x_join - 3.0}]
  hrect m4 [expr {-$a}] [expr {[line_at shield] - 0.15}] $a [expr {[line_at shield] + 0.15}]
  foreach side {-1 1} {
    set xs [expr {$side*($a - 0.5)}]
    set xs [shield_x $xs]
    hrect m3 [expr {$xs - 0.1}] [expr {$u_strip}] [expr {$xs + 0.1}] [expr {[line_at shield] + 0.15}]
    hvia via3 $xs [line_at shield]
    hvia via2 $xs [expr {$u_strip + 0.15}]
    hvia via1 $xs [expr {$u_strip + 0.15}]
    hrect m2 [expr {$xs - 0.15}] [expr {$u_strip - 0.1}] [expr {$xs + 0.15}] [expr {$u_strip + 0.4}]
  }

  # substrate strip along the tail row, joined to the ring
  hrect ptap [expr {$x_left - 1.0}] $u_strip [expr {$x_row_end + 1.0}] [expr {$u_strip + 0.3}]
  hrect m1 [expr {$x_left - 1.0}] $u_strip [expr {$x_row_end + 1.0}] [expr {$u_strip + 0.3}]
  hrect ptapc $x_left [expr {$u_strip + 0.07}] [expr {$x_row_end + 0.5}] [expr {$u_strip + 0.23}]
}
set sign 1

puts "switches"
foreach net $gate_order {
  set xr [dict get $x_riser $net]
  set u [gate_line_u $net]
  set yb [dict get $y_bus $net]
  rect m3 [expr {$xr - 0.1}] [expr {-$u - 0.15}] [expr {$xr + 0.1}] [expr {$yb + 0.15}]
  rect via3 [expr {$xr - 0.1}] [expr {$yb - 0.1}] [expr {$xr + 0.1}] [expr {$yb + 0.1}]
  rect via4 [expr {$xr - 0.1}] [expr {$yb - 0.1}] [expr {$xr + 0.1}] [expr {$yb + 0.1}]
  rect m4 [expr {$xr - 0.15}] [expr {$yb - 0.25}] [expr {$xr + 0.15}] [expr {$yb + 0.25}]
}
set columns [dict create vss -1.6 vtail -1.0 en -0.4 gate 3.0 bitb 3.6 bit 4.2]
foreach bit $bits k {0 1 2 3 4 5} {
  set x0 [expr {$x_switch0 + 7.0*$k}]
  set jogs [switch_cell $x0 $y_switch]
  dict for {net dx} $columns {
    set ys {}
    foreach {n y} $jogs { if {$n eq $net} { lappend ys $y } }
    switch -- $net {
      vss { lappend ys [expr {-$ring_u - 0.2}] }
      vtail { lappend ys [dict get $y_bus vtail] }
      en { lappend ys [dict get $y_bus en] }
      gate { lappend ys [dict get $y_bus $bit] }
      bit { lappend ys [expr {[dict get $y_bus b0] + 1.5}] }
    }
    set xc [expr {$x0 + $dx}]
    rect m4 [expr {$xc - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$xc + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
  }
  foreach {net yb} [list vtail [dict get $y_bus vtail] en [dict get $y_bus en] gate [dict get $y_bus $bit]] {
    set xc [expr {$x0 + [dict get $columns $net]}]
    rect via4 [expr {$xc - 0.1}] [expr {$yb - 0.1}] [expr {$xc + 0.1}] [expr {$yb + 0.1}]
  }
  set xg [expr {$x0 + [dict get $columns gate]}]
  set xr [dict get $x_riser $bit]
  set yb [dict get $y_bus $bit]
  rect m5 [expr {$xr - 0.15}] [expr {$yb - 0.15}] [expr {$xg + 0.15}] [expr {$yb + 0.15}]
}
set x_last_switch [expr {$x_switch0 + 7.0*5}]
foreach net {vtail en} {
  set yb [dict get $y_bus $net]
  set xa [expr {$net eq "vtail" ? [dict get $x_riser vtail] : $x_switch0 + [dict get $columns en]}]
  rect m5 [expr {$xa - 0.15}] [expr {$yb - 0.15}] [expr {$x_last_switch + [dict get $columns $net] + 0.15}] [expr {$yb + 0.15}]
}
set x_right [expr {$x_last_switch + 7.0}]

# ptap guard ring around the block, which ties the substrate under every device
# to vss and keeps the currents of the blocks around it out
puts "guard ring"
set ring_x0 [expr {$x_left - 1.0}]
set ring_x1 $x_right
set ring_y [expr {$ring_u + 0.5}]
foreach {x0 y0 x1 y1} [list $ring_x0 -$ring_y $ring_x1 [expr {-$ring_y + 0.6}] \
    $ring_x0 [expr {$ring_y - 0.6}] $ring_x1 $ring_y \
    $ring_x0 -$ring_y [expr {$ring_x0 + 0.6}] $ring_y \
    [expr {$ring_x1 - 0.6}] -$ring_y $ring_x1 $ring_y] {
  rect ptap $x0 $y0 $x1 $y1
  rect m1 $x0 $y0 $x1 $y1
  rect ptapc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

# switch columns down to the ring and to the switches' substrate strip
proc to_ring {x y} {
  rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
  rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
  rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}
foreach k {0 1 2 3 4 5} {
  set xs [expr {$x_switch0 + 7.0*$k + [dict get $columns vss]}]
  to_ring $xs [expr {-$ring_u - 0.2}]
  to_ring $xs [expr {$y_switch - 0.85}]
}
foreach {x0 y0 x1 y1} [list [expr {$x_switch0 - 2.0}] [expr {$y_switch - 1.0}] [expr {$x_right - 1.0}] [expr {$y_switch - 0.7}]] {
  rect ptap $x0 $y0 $x1 $y1
  rect m1 $x0 $y0 $x1 $y1
  rect ptapc [expr {$x0 + 0.5}] [expr {$y0 + 0.07}] [expr {$x1 - 0.5}] [expr {$y1 - 0.07}]
}

puts "ports"
foreach {name half net} {ip 1 da_centre in 1 db_centre qp -1 da_centre qn -1 db_centre} {
  set sign $half
  set u [line_at $net]
  set a [lindex $line_x($half,$net) 0]
  hlabel $name m4 [expr {$a - 0.3}] [expr {$u - 0.3}] [expr {$a + 0.7}] [expr {$u + 0.3}]
}
set sign 1
set xv [dict get $x_riser vtail]
hlabel vtail m3 [expr {$xv - 0.1}] 1.0 [expr {$xv + 0.1}] 2.0
set xe [expr {$x_last_switch + [dict get $columns en]}]
hlabel en m5 [expr {$xe - 0.15}] [expr {[dict get $y_bus en] - 0.15}] [expr {$xe + 0.15}] [expr {[dict get $y_bus en] + 0.15}]
foreach bit {b0 b1 b2 b3 b4 b5} {
  set k [lsearch $bits $bit]
  set xb [expr {$x_switch0 + 7.0*$k + [dict get $columns bit]}]
  set yb [expr {[dict get $y_bus b0] + 1.5}]
  hlabel $bit m4 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
}
hlabel vss m1 [expr {$ring_x0 + 5.0}] [expr {-$ring_y}] [expr {$ring_x0 + 6.0}] [expr {-$ring_y + 0.6}]

puts "writing $out_dir/tnull_core.gds"
select top cell
puts "size [box size] um, $devices devices"
gds write $out_dir/tnull_core.gds
quit -noprompt
