# TNULL core layout

# The I half is drawn above the horizontal axis and the Q half below it as its
# mirror image. Inside each half the p side (ip, its sources and gbp) lies left
# of the vertical axis and the n side right of it as its mirror image, so that
# the coupling's rotation (ip to qp to in to qn) maps every line onto one of the
# same shape. Coordinates are written as a distance v from the vertical axis
# and u from the horizontal one, and mapped by the side's and the half's sign.
# Layers: M2 for pads, gate bars and the top gate lines, M3 for straps and
# spines, M4 for the tank and coupling gate lines, M5 for the core's crossovers.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
drc off
crashbackups stop
load tnull_core
select top cell

# geometry helpers
set sign 1
set side 1
proc fmt {v} { return [format %.3fum [expr {round($v*200.0)/200.0}]] }
proc rect {layer x0 y0 x1 y1} {
  if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
  if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
  box values [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
  paint $layer
}
# rectangle in (v, u) of the present side and half
proc lrect {layer v0 u0 v1 u1} {
  global sign side
  rect $layer [expr {$side*$v0}] [expr {$sign*$u0}] [expr {$side*$v1}] [expr {$sign*$u1}]
}
# one via, 0.2 um square around (v, u)
proc lvia {layer v u} {
  lrect $layer [expr {$v-0.1}] [expr {$u-0.1}] [expr {$v+0.1}] [expr {$u+0.1}]
}
proc llabel {name layer v0 u0 v1 u1} {
  global sign side
  set x0 [expr {$side*$v0}]
  set x1 [expr {$side*$v1}]
  set y0 [expr {$sign*$u0}]
  set y1 [expr {$sign*$u1}]
  if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
  if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
  box values [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
  label $name c $layer
  port make
}

# place one device from the kit's generator with its corner nearest the axes at
# (v, u), turned when asked, and mirrored into the present side and half
set devices 0
proc device {gen v u turn args} {
  global sign side devices
  incr devices
  set name d$devices
  box 0um 0um 0um 0um
  magic::gencell sg13g2::$gen $name {*}$args
  select cell $name
  if {$turn} { clockwise 90 }
  lassign [box size] w h
  set x [expr {$side > 0 ? $v : -$v - $w}]
  set y [expr {$sign > 0 ? $u : -$u - $h}]
  if {$side < 0} { sideways }
  if {$sign < 0} { upsidedown }
  move to [fmt $x] [fmt $y]
  select clear
  return [list $w $h]
}

# via stack, its pads grown to the metals' area rules
proc stack {v u from to} {
  set layers {m1 m2 m3 m4 m5}
  set vias {via1 via2 via3 via4}
  for {set i [expr {$from - 1}]} {$i < $to - 1} {incr i} {
    lvia [lindex $vias $i] $v $u
  }
  for {set i [expr {$from - 1}]} {$i < $to} {incr i} {
    lrect [lindex $layers $i] [expr {$v-0.15}] [expr {$u-0.26}] [expr {$v+0.15}] [expr {$u+0.26}]
  }
}

# stages: name, units, rhigh length and width (um), as in the schematic
set stages {
  {core 157 2.03 12}
  {b5 32 0.704 1}
  {b4 16 1.518 1}
  {b3 8 3.144 1}
  {b2 4 6.397 1}
  {b1 2 12.90 1}
  {b0 1 25.91 1}
}
set bits {b5 b4 b3 b2 b1 b0}
set gate_nets {vtail b5 b4 b3 b2 b1 b0}
set rppd_l 2.1

# unit fingers: tails 0.4/0.75 um (pitch 1.13), pairs 0.15/0.13 um (pitch 0.57)
proc tail_width {nf} { return [expr {0.3 + 1.13*$nf}] }
proc pair_width {nf} { return [expr {0.3 + 0.57*$nf}] }
set core_pair_rows {40 39 39 39}
set core_tail_rows {26 26 26 26 26 27}

# inner edge of the pair column; the gap inside it holds the degeneration resistors
set gap 14.0
set v_tank [expr {$gap + 0.5}]
set v_gate [expr {$gap + 1.5}]
# The core's band holds no bit resistor, so its pair and tails sit nearer the axis.
set gap_core 2.3
set v_spine_sp [expr {$gap_core - 0.4}]
set v_cross [expr {$gap_core - 1.3}]

# heights from the horizontal axis (um): the feed channel, the bits' bands,
# the core's crossovers and pair, then the core's tail rows
set t_feed 2.2
set t_out_b 3.4
set t_out_a 4.6
set shields {1.6 2.8 4.0 5.2}
set u_bits 6.6
set band_pitch 2.5
# a bit of more than 16 units takes two rows
set bit_rows 0
foreach stage [lrange $stages 1 end] {
  incr bit_rows [expr {[lindex $stage 1] > 16 ? 2 : 1}]
}
set u_core_pair [expr {$u_bits + ($bit_rows - 1)*$band_pitch + 4.8}]
set row_pitch 2.0
set u_core [expr {$u_core_pair + $row_pitch*[llength $core_pair_rows] + 0.2}]

# gate spines at the outer end and gate lines over the top
set v_spines 46.0
proc spine_v {net} {
  global v_spines gate_nets
  return [expr {$v_spines + 0.8*[lsearch $gate_nets $net]}]
}
set u_gate_lines [expr {$u_core + $row_pitch*[llength $core_tail_rows] + 0.5}]
proc gate_line_u {net} {
  global u_gate_lines gate_nets
  return [expr {$u_gate_lines + 0.8*[lsearch $gate_nets $net]}]
}

# lowest u that each spine reaches in a half
array set spine_low {}
proc to_spine {net v u} {
  global spine_low
  set vs [spine_v $net]
  lrect m2 $v [expr {$u-0.2}] [expr {$vs+0.15}] [expr {$u+0.2}]
  lvia via2 $vs $u
  if {![info exists spine_low($net)] || $u < $spine_low($net)} { set spine_low($net) $u }
}

# substrate strips of the tail rows: half, side, lower edge and outer end
set strips {}

# tail block of nf unit fingers at (v, u): even columns vss, odd columns drains.
# The drains join an M3 strap at u + 1.1, past the gates' ends so that it
# adds little capacitance to vtail, the sources rise on M1 to a
# substrate strip above the row, and the gates join an M2 bar below it that
# runs out to the gate's spine.
proc tail_block {v u nf gate} {
  device sg13_lv_nmos $v $u 0 w 0.4 l 0.75 nf $nf topc 0 botc 1
  for {set i 0} {$i <= $nf} {incr i} {
    set vc [expr {$v + 0.15 + 1.13*$i}]
    if {$i % 2 == 0} {
      lrect m2 [expr {$vc - 0.1}] [expr {$u + 0.375}] [expr {$vc + 0.1}] [expr {$u + 1.125}]
      lrect m1 [expr {$vc - 0.15}] [expr {$u + 0.44}] [expr {$vc + 0.15}] [expr {$u + 1.6}]
    } else {
      lrect m2 [expr {$vc - 0.1}] [expr {$u + 0.375}] [expr {$vc + 0.1}] [expr {$u + 1.25}]
      lrect m1 [expr {$vc - 0.15}] [expr {$u + 0.415}] [expr {$vc + 0.15}] [expr {$u + 0.725}]
      lvia via2 $vc [expr {$u + 1.1}]
    }
  }
  set w [tail_width $nf]
  global sign side strips
  lappend strips [list $sign $side [expr {$u + 1.3}] [expr {$v + $w + 0.3}]]
  lrect ptap [expr {$v - 0.3}] [expr {$u + 1.3}] [expr {$v + $w + 0.3}] [expr {$u + 1.6}]
  lrect m1 [expr {$v - 0.3}] [expr {$u + 1.3}] [expr {$v + $w + 0.3}] [expr {$u + 1.6}]
  lrect ptapc [expr {$v}] [expr {$u + 1.37}] [expr {$v + $w}] [expr {$u + 1.53}]
  lrect m2 [expr {$v + 0.45}] [expr {$u - 0.3}] [expr {$v + 0.98 + 1.13*($nf-1)}] [expr {$u + 0.1}]
  to_spine $gate [expr {$v + 0.98 + 1.13*($nf-1) - 0.3}] [expr {$u - 0.1}]
  return $w
}

# strap on M3 at height u from v0 to v1
proc strap {v0 v1 u} {
  lrect m3 [expr {min($v0,$v1) - 0.15}] [expr {$u - 0.15}] [expr {max($v0,$v1) + 0.15}] [expr {$u + 0.15}]
}

# degeneration resistor across the vertical axis, lying along it, lower edge at u
proc degeneration {u rl rw} {
  global side
  set side 1
  set total [expr {$rl + 0.86}]
  device rhigh [expr {-$total/2.0}] $u 1 w $rw l $rl bar 0 guard 0
  return [expr {$total/2.0 - 0.19}]
}

# pair row of nf unit fingers at (v, u): even columns sources on the caller's
# strap at u + 0.215, odd columns drains on a strap at u - 0.55 to the tank line,
# the gates on a strip above out to a via stack at v_gate
proc pair_row {v u nf v_gate} {
  global v_tank
  device sg13_lv_nmos $v $u 0 w 0.15 l 0.13 nf $nf topc 0 botc 0
  for {set i 0} {$i <= $nf} {incr i} {
    set vc [expr {$v + 0.15 + 0.57*$i}]
    lrect m1 [expr {$vc - 0.15}] [expr {$u + 0.05}] [expr {$vc + 0.15}] [expr {$u + 0.36}]
    if {$i % 2 == 0} {
      lrect m2 [expr {$vc - 0.1}] [expr {$u + 0.0}] [expr {$vc + 0.1}] [expr {$u + 0.72}]
      lvia via2 $vc [expr {$u + 0.215}]
    } else {
      lrect m2 [expr {$vc - 0.1}] [expr {$u - 0.75}] [expr {$vc + 0.1}] [expr {$u + 0.40}]
      lvia via2 $vc [expr {$u - 0.55}]
    }
  }

  # drain strap below the pair to the tank line, apart from the source strap
  # and with the source pads grown upwards, because the two nets' pads run
  # side by side at every finger
  set last [expr {$v + 0.15 + 0.57*($nf - ($nf % 2 ? 0 : 1))}]
  strap [expr {min($v_tank, $v + 0.72)}] [expr {max($v_tank, $last)}] [expr {$u - 0.55}]
  lvia via3 $v_tank [expr {$u - 0.55}]

  # gate strip with a contact over each finger, out to the coupling gate line
  lrect poly [expr {$v + 0.25}] [expr {$u + 0.51}] [expr {$v + 0.62 + 0.57*($nf-1)}] [expr {$u + 0.87}]
  for {set j 0} {$j < $nf} {incr j} {
    set vg [expr {$v + 0.435 + 0.57*$j}]
    lrect pc [expr {$vg - 0.08}] [expr {$u + 0.6}] [expr {$vg + 0.08}] [expr {$u + 0.76}]
  }
  lrect m1 [expr {min($v + 0.3, $v_gate - 0.15)}] [expr {$u + 0.58}] [expr {max($v + 0.62 + 0.57*($nf-1), $v_gate + 0.15)}] [expr {$u + 0.87}]
  lrect m1 [expr {$v_gate - 0.15}] [expr {$u + 0.58}] [expr {$v_gate + 0.15}] [expr {$u + 1.46}]
  stack $v_gate [expr {$u + 1.2}] 1 4
  return [pair_width $nf]
}

# bit band: pair and tail of one bit side by side, their sources and the
# resistor's terminal on one strap
proc bit_band {u stage nf} {
  global gap v_gate
  set w [pair_row $gap $u $nf $v_gate]
  set v_tail [expr {max($gap + $w + 1.0, $v_gate + 0.8)}]
  tail_block $v_tail [expr {$u - 0.885}] $nf $stage
  return [expr {$v_tail + 0.15 + 1.13*($nf - ($nf % 2 ? 0 : 1))}]
}

# core: four pair rows, six tail rows above them, the resistor beside the
# tails across the axis
proc core_side {} {
  global gap_core u_core row_pitch core_tail_rows u_core_pair core_pair_rows v_spine_sp v_cross
  set u $u_core_pair
  foreach nf $core_pair_rows {
    pair_row $gap_core $u $nf $v_cross
    strap $v_spine_sp [expr {$gap_core + 0.15 + 0.57*($nf - ($nf % 2))}] [expr {$u + 0.215}]
    lvia via3 $v_spine_sp [expr {$u + 0.215}]
    set u [expr {$u + $row_pitch}]
  }
  lrect m4 [expr {$v_cross - 0.15}] [expr {$u_core_pair + 0.94}] [expr {$v_cross + 0.15}] [expr {$u - $row_pitch + 1.46}]

  set u $u_core
  foreach nf $core_tail_rows {
    tail_block $gap_core $u $nf vtail
    strap $v_spine_sp [expr {$gap_core + 0.15 + 1.13*($nf - ($nf % 2 ? 0 : 1))}] [expr {$u + 1.1}]
    lvia via3 $v_spine_sp [expr {$u + 1.1}]
    set u [expr {$u + $row_pitch}]
  }

  # source spine on M4
  lrect m4 [expr {$v_spine_sp - 0.15}] [expr {$u_core_pair + 0.065}] [expr {$v_spine_sp + 0.15}] [expr {$u - $row_pitch + 1.25}]
}

# one half: both sides of the core and of every bit, the resistors across the axis
proc draw_half {half} {
  global sign side stages gap u_core u_core_pair u_bits band_pitch v_spine_sp v_tank v_gate gate_nets spine_low
  set sign $half
  array unset spine_low

  puts "core, half $half"
  foreach s {-1 1} {
    set side $s
    core_side
  }
  lassign [lindex $stages 0] name units rl rw
  set v_term [degeneration [expr {$u_core - 0.5}] $rl $rw]
  set u_jog [expr {$u_core - 0.5 + $rw/2.0}]
  foreach s {-1 1} {
    set side $s
    lrect m4 [expr {$v_term - 0.15}] [expr {$u_jog - 0.15}] [expr {$v_spine_sp + 0.15}] [expr {$u_jog + 0.15}]
    stack $v_term $u_jog 2 4
  }

  # crossovers on M5: each tank line to the other side's core gate, between
  # grounded lines, so that both see the same neighbours
  set u_cross_a [expr {$u_core_pair - 1.4}]
  set u_cross_b [expr {$u_core_pair - 2.2}]
  global v_cross
  foreach s {-1 1} u_cross [list $u_cross_a $u_cross_b] {
    set side $s
    lrect m4 [expr {$v_cross - 0.15}] [expr {$u_cross - 0.2}] [expr {$v_cross + 0.15}] [expr {$u_core_pair + 1.46}]
    lvia via4 $v_cross $u_cross
    lrect m5 [expr {$v_cross + 0.2}] [expr {$u_cross - 0.2}] [expr {-$v_tank - 0.2}] [expr {$u_cross + 0.2}]
    lvia via4 [expr {-$v_tank}] $u_cross
  }
  set side 1
  foreach u [list [expr {$u_cross_a + 0.8}] [expr {$u_cross_b - 0.8}]] {
    lrect m5 [expr {-$v_tank - 1.0}] [expr {$u - 0.2}] [expr {$v_tank + 1.0}] [expr {$u + 0.2}]
    stack 0 $u 1 5
    lrect ptap -0.3 [expr {$u - 0.3}] 0.3 [expr {$u + 0.3}]
    lrect m1 -0.3 [expr {$u - 0.3}] 0.3 [expr {$u + 0.3}]
    lrect ptapc -0.08 [expr {$u - 0.08}] 0.08 [expr {$u + 0.08}]
  }

  puts "bits, half $half"
  set u $u_bits
  set rows {}
  foreach stage [lrange $stages 1 end] {
    lassign $stage name units rl
    if {$units > 16} {
      lappend rows [list $name 16 $rl 1] [list $name 16 $rl 0]
    } else {
      lappend rows [list $name $units $rl 1]
    }
  }
  set link {}
  foreach row $rows {
    lassign $row name nf rl with_resistor
    set v_near [expr {$gap - 0.6}]
    if {$with_resistor} {
      set v_near [degeneration [expr {$u + 0.215 - 0.5}] $rl 1]
    }
    foreach s {-1 1} {
      set side $s
      strap $v_near [bit_band $u $name $nf] [expr {$u + 0.215}]
      if {$with_resistor} {
        lvia via2 $v_near [expr {$u + 0.215}]
      }
    }
    # the second row of bit 5 joins the first on M4 in the gap
    if {!$with_resistor} {
      foreach s {-1 1} {
        set side $s
        set vl [expr {$gap - 0.6}]
        lrect m4 [expr {$vl - 0.15}] [expr {$u - $band_pitch + 0.065}] [expr {$vl + 0.15}] [expr {$u + 0.365}]
        lvia via3 $vl [expr {$u - $band_pitch + 0.215}]
        lvia via3 $vl [expr {$u + 0.215}]
      }
    }
    set u [expr {$u + $band_pitch}]
  }
  set u_top [expr {$u - $band_pitch + 1.46}]

  # tank lines up to the core pair and coupling gate lines up to the last
  # bit, both down into the channel. The gate lines start at the same height
  # on both sides, so that each runs as far along its tank line.
  global t_feed t_out_a t_out_b core_pair_rows row_pitch
  foreach s {-1 1} {
    set side $s
    lrect m4 [expr {$v_tank - 0.2}] [expr {$t_feed - 0.2}] [expr {$v_tank + 0.2}] [expr {$u_core_pair + $row_pitch*([llength $core_pair_rows] - 1) - 0.4}]
    lrect m4 [expr {$v_gate - 0.15}] [expr {$t_out_b - 0.15}] [expr {$v_gate + 0.15}] $u_top
  }

  # gate spines up to the gate lines over the top
  foreach s {-1 1} {
    set side $s
    foreach net $gate_nets {
      set vs [spine_v $net]
      set ul [gate_line_u $net]
      lrect m3 [expr {$vs - 0.15}] [expr {$spine_low($net) - 0.15}] [expr {$vs + 0.15}] [expr {$ul + 0.15}]
      lvia via2 $vs $ul
    }
  }
}

# feed channel between the halves: the four gate resistors stand across the
# axis, each between a tank node's feed and another tank's coupling gate line,
# with grounded M3 lines between the tracks
proc draw_channel {} {
  global sign side gap v_tank v_gate t_feed t_out_a t_out_b shields rppd_l
  set height [expr {$rppd_l + 0.86}]
  set u0 [expr {-$height/2.0}]

  # resistors: v of the centre, node at the top terminal, node at the bottom
  set resistors {
    {-2.7 ip gdp}
    {-0.9 gbn qp}
    {0.9 gbp qn}
    {2.7 in gdn}
  }
  set sign 1
  set side 1
  foreach r $resistors {
    lassign $r vc top bottom
    device rppd [expr {$vc - 0.5}] $u0 0 w 1 l $rppd_l bar 0 guard 0
  }

  # tracks: v from, v to, u, and the resistor that it serves
  set tracks [list \
    [list -$v_tank -0.9 $t_feed -2.7] [list 0.9 $v_tank $t_feed 2.7] \
    [list -1.65 $v_gate $t_out_b -0.9] [list -$v_gate 1.65 $t_out_a 0.9] \
    [list -$v_tank -0.9 -$t_feed -0.9] [list 0.9 $v_tank -$t_feed 0.9] \
    [list -1.65 $v_gate -$t_out_b 2.7] [list -$v_gate 1.65 -$t_out_a -2.7]]
  foreach track $tracks {
    lassign $track v0 v1 u vr
    rect m3 [expr {$v0 - 0.15}] [expr {$u - 0.15}] [expr {$v1 + 0.15}] [expr {$u + 0.15}]
    set terminal [expr {$u > 0 ? -$u0 - 0.19 : $u0 + 0.19}]
    rect m2 [expr {$vr - 0.15}] [expr {min($u, $terminal) - 0.15}] [expr {$vr + 0.15}] [expr {max($u, $terminal) + 0.15}]
    rect via2 [expr {$vr - 0.1}] [expr {$u - 0.1}] [expr {$vr + 0.1}] [expr {$u + 0.1}]
  }

  # stubs of the gate lines under the feeds, so that each gate line crosses a
  # feed of the same rotation group as often as the resistors' own legs do
  foreach {x u0 u1} [list -1.65 $t_out_a 1.9 1.65 $t_out_b 1.9 -1.65 -$t_out_b -1.9 1.65 -$t_out_a -1.9] {
    rect m2 [expr {$x - 0.15}] [expr {min($u0, $u1) - 0.15}] [expr {$x + 0.15}] [expr {max($u0, $u1) + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$u0 - 0.1}] [expr {$x + 0.1}] [expr {$u0 + 0.1}]
  }

  # tank and gate lines meet their tracks
  foreach {x u} [list -$v_tank $t_feed $v_tank $t_feed -$v_tank -$t_feed $v_tank -$t_feed \
      $v_gate $t_out_b -$v_gate $t_out_a $v_gate -$t_out_b -$v_gate -$t_out_a] {
    rect via3 [expr {$x - 0.1}] [expr {$u - 0.1}] [expr {$x + 0.1}] [expr {$u + 0.1}]
  }

  # grounded lines between the tracks, tied down to the substrate at both ends
  set reach [expr {$v_gate + 1.2}]
  foreach u $shields {
    foreach y [list $u -$u] {
      rect m3 -$reach [expr {$y - 0.15}] $reach [expr {$y + 0.15}]
      foreach x [list [expr {-$reach + 0.2}] [expr {$reach - 0.2}]] {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect m2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        rect m1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect ptap [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect ptapc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
      }
    }
  }
}

# switch of one coupling bit, drawn flat with its left edge at x0 and its
# device column from y0 upward. Pads reach M4 columns through M2 tabs and M3
# jogs: vss, vtail and en on the left, the switched gate, bitb and the bit on the right.
proc switch_cell {x0 y0} {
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
    global sign side
    set sign 1
    set side 1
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

# both halves and the channel between them
draw_half 1
draw_half -1
puts "channel"
draw_channel
set sign 1
set side 1

# gate lines over the top of each half, out to the risers at the right end
set x_left [expr {-[spine_v b0] - 1.0}]
set x_riser0 [expr {[spine_v b0] + 3.0}]
set x_riser [dict create]
foreach net $gate_nets i {0 1 2 3 4 5 6} {
  dict set x_riser $net [expr {$x_riser0 + 0.8*$i}]
}
puts "gate lines"
foreach y_sign {1 -1} {
  foreach net $gate_nets {
    set y [expr {$y_sign*[gate_line_u $net]}]
    set xr [dict get $x_riser $net]
    rect m2 [expr {-[spine_v $net] - 0.3}] [expr {$y - 0.15}] [expr {$xr + 0.2}] [expr {$y + 0.15}]
    rect via2 [expr {$xr - 0.1}] [expr {$y - 0.1}] [expr {$xr + 0.1}] [expr {$y + 0.1}]
  }
}

# risers joining the halves' gate lines, then the switches
set x_switch0 [expr {[dict get $x_riser b0] + 3.5}]
set y_switch -5.6
set y_bus [dict create vtail 7.0 b5 7.8 b4 8.6 b3 9.4 b2 10.2 b1 11.0 b0 11.8 en -8.0]
puts "switches"
foreach net $gate_nets {
  set xr [dict get $x_riser $net]
  set u [gate_line_u $net]
  set yb [dict get $y_bus $net]
  rect m3 [expr {$xr - 0.15}] [expr {-$u - 0.15}] [expr {$xr + 0.15}] [expr {$u + 0.15}]
  rect via3 [expr {$xr - 0.1}] [expr {$yb - 0.1}] [expr {$xr + 0.1}] [expr {$yb + 0.1}]
  rect via4 [expr {$xr - 0.1}] [expr {$yb - 0.1}] [expr {$xr + 0.1}] [expr {$yb + 0.1}]
  rect m4 [expr {$xr - 0.15}] [expr {$yb - 0.25}] [expr {$xr + 0.15}] [expr {$yb + 0.25}]
}
set ring_u [expr {[gate_line_u b0] + 1.2}]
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

# tail rows' substrate strips out to the ring on Metal1, because a source that
# reaches vss only through the substrate counts as open
foreach strip $strips {
  lassign $strip half s u v
  set x_ring [expr {$s < 0 ? $ring_x0 + 0.3 : $ring_x1 - 0.3}]
  rect m1 [expr {$s*$v}] [expr {$half*$u}] $x_ring [expr {$half*($u + 0.3)}]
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
set u_port [expr {$u_bits + 0.8}]
foreach {name half s} {ip 1 -1 in 1 1 qp -1 -1 qn -1 1} {
  set sign $half
  set side $s
  llabel $name m4 [expr {$v_tank - 0.2}] $u_port [expr {$v_tank + 0.2}] [expr {$u_port + 0.6}]
}
set sign 1
set side 1
set xv [dict get $x_riser vtail]
llabel vtail m3 [expr {$xv - 0.15}] 1.0 [expr {$xv + 0.15}] 2.0
set xe [expr {$x_last_switch + [dict get $columns en]}]
llabel en m5 [expr {$xe - 0.15}] [expr {[dict get $y_bus en] - 0.15}] [expr {$xe + 0.15}] [expr {[dict get $y_bus en] + 0.15}]
foreach bit $bits {
  set k [lsearch $bits $bit]
  set xb [expr {$x_switch0 + 7.0*$k + [dict get $columns bit]}]
  set yb [expr {[dict get $y_bus b0] + 1.5}]
  llabel $bit m4 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
}
llabel vss m1 [expr {$ring_x0 + 5.0}] [expr {-$ring_y}] [expr {$ring_x0 + 6.0}] [expr {-$ring_y + 0.6}]

puts "writing $out_dir/tnull_core.gds"
select top cell
puts "size [box size] um, $devices devices"
gds write $out_dir/tnull_core.gds
quit -noprompt
