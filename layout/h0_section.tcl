# ------------------------------------------------------------------------------
# h0_section.tcl: Magic layout of the compensated H0 section
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------ device sizes
# total width, length and finger count, as in the schematic

set tg_n   {w 4.5   l 0.15 nf 1}
set tg_p   {w 9     l 0.35 nf 1}
set tgd_n  {w 1.3   l 0.53 nf 1}
set tgd_p  {w 3.5   l 0.35 nf 1}
set tgw_n  {w 13.5  l 0.15 nf 3}
set tgw_p  {w 27    l 0.35 nf 3}
set pair   {w 27    l 0.5  nf 6}
set mirror {w 240   l 1.5  nf 24}
set tail   {w 240   l 0.5  nf 30}
set cu_w   22.2
set cfe2_w 20.0

# ------------------------------------------------------------------ floorplan

set out_dir      [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set device_gap   3.0
set lane_pitch   0.8
set track_pitch  1.2
set track_width  0.5
set cap_pitch_x  36.0
set cap_lane     1.8
set cap_pitch_y  28.0

# channel tracks, bottom up. sum, x and the OTA nets sit next to the row, so
# their many lanes stay short; vcm parts x from amp, whose coupling would add
# to Cf_o. Phase lanes then cross sum and x only near their own switches.
# out runs the whole row from its port to the output switch, so it lies
# between the supply tracks: above the phase tracks, where vin and vd end
# early, it coupled 12 fF to 2BE's complement, and the kick that it left on
# the floating pin before each 1A did not settle out within 1A.
set tracks {
  sum x vcm amp mirror tail vdd out vss vbn
  p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b
  vin vd even_est even_out odd_est odd_out fb_est fb_out
  even_est_top even_out_top odd_est_top odd_out_top fb_est_top
}

# switch row, left to right: name type a b on onb (tgd has no b)
set switches {
  even_est_in     tg   vin          even_est  p1b   p1b_b
  even_out_in     tg   vin          even_out  p1b   p1b_b
  odd_est_in      tg   vd           odd_est   p1b   p1b_b
  odd_out_in      tg   vd           odd_out   p1b   p1b_b
  fb_est_cm       tg   fb_est       vcm       p1b   p1b_b
  even_est_cm2    tg   even_est     vcm       p2b   p2b_b
  odd_est_vcm     tg   odd_est      vcm       p2b   p2b_b
  even_out_cm2    tg   even_out     vcm       p1a   p1a_b
  odd_out_vcm     tg   odd_out      vcm       p1a   p1a_b
  fb_out_cm       tg   fb_out       vcm       p2b   p2b_b
  even_est_cm     tg   even_est_top vcm       p1be  p1be_b
  even_est_cm_d   tgd  even_est_top -         p1be  p1be_b
  even_out_cm     tg   even_out_top vcm       p1be  p1be_b
  even_out_cm_d   tgd  even_out_top -         p1be  p1be_b
  odd_est_cm      tg   odd_est_top  vcm       p1be  p1be_b
  odd_est_cm_d    tgd  odd_est_top  -         p1be  p1be_b
  odd_out_cm      tg   odd_out_top  vcm       p1be  p1be_b
  odd_out_cm_d    tgd  odd_out_top  -         p1be  p1be_b
  fb_est_top_cm   tg   fb_est_top   vcm       p1b   p1b_b
  even_est_sum    tg   even_est_top sum       p2be  p2be_b
  odd_est_sum     tg   odd_est_top  sum       p2be  p2be_b
  fb_est_sum      tg   fb_est_top   sum       p2be  p2be_b
  sum_even_d      tgd  sum          -         p2be  p2be_b
  sum_odd_d       tgd  sum          -         p2be  p2be_b
  sum_fb_d        tgd  sum          -         p2be  p2be_b
  reset_2a        tgw  amp          sum       p2a   p2a_b
  reset_1b        tgw  amp          sum       p1b   p1b_b
  OTA             -    -            -         -     -
  x_cm            tg   x            vcm       p2be  p2be_b
  x_cm_d          tgd  x            -         p2be  p2be_b
  x_cm_2a         tg   x            vcm       p2a   p2a_b
  x_cm_1b         tg   x            vcm       p1b   p1b_b
  even_out_x      tg   even_out_top x         p1a   p1a_b
  odd_out_x       tg   odd_out_top  x         p1a   p1a_b
  fb_est_out      tg   fb_est       amp       p2b   p2b_b
  fb_out_out      tg   fb_out       amp       p2b_b p2b
  output          tg   amp          out       p1a   p1a_b
}

# OTA: the pair and the mirror are drawn in units of a few fingers,
# interdigitated ABBA about the tail
set pair_unit   1
set mirror_unit 2

proc abba {a b units} {
  set order {}
  for {set i 0} {$i < $units / 2} {incr i} { lappend order $a $b $b $a }
  return $order
}
set pair_order   [abba 1 2 [expr {[dict get $pair nf] / $pair_unit}]]
set mirror_order [abba 3 4 [expr {[dict get $mirror nf] / $mirror_unit}]]
array set ota_gate  {1 vcm    2 sum 3 mirror 4 mirror}
array set ota_drain {1 mirror 2 amp 3 mirror 4 amp}

# capacitor array, top row first: name top bottom; dummies are D
set cap_rows {
  {D D        D            D           D            D}
  {D D        even_est_top odd_est_top D            D}
  {D even_out_top x        x           odd_out_top  D}
  {D sum      fb_est_top   fb_est_top  D            D}
  {D D        D            D           D            D}
}
set cap_bottoms {
  {D D        D            D           D            D}
  {D D        even_est     odd_est     D            D}
  {D even_out fb_out       fb_out      odd_out      D}
  {D x        fb_est       fb_est      D            D}
  {D D        D            D           D            D}
}

# ------------------------------------------------------------------ drawing helpers

proc on_grid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
  set xa [on_grid [expr {min($x1, $x2)}]]
  set xb [on_grid [expr {max($x1, $x2)}]]
  set ya [on_grid [expr {min($y1, $y2)}]]
  set yb [on_grid [expr {max($y1, $y2)}]]
  box values ${xa}um ${ya}um ${xb}um ${yb}um
  paint $layer
}

proc centered {layer x y w h} {
  rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y} {
  centered metal1 $x $y 0.26 0.38
  centered metal2 $x $y 0.38 0.26
  centered via1   $x $y 0.26 0.26
}

proc via2 {x y} {
  centered metal2 $x $y 0.42 0.5
  centered metal3 $x $y 0.42 0.42
  centered via2   $x $y 0.32 0.32
}

proc via3 {x y} {
  centered metal3 $x $y 0.5 0.5
  centered metal4 $x $y 0.5 0.5
  centered via3   $x $y 0.32 0.32
}

# Place a kit device with its lower-left corner at (x, y); returns its box in um
proc place {device name x y params} {
  box values ${x}um ${y}um ${x}um ${y}um
  magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
  select cell $name
  set bb [box values]
  select clear
  set um {}
  foreach v $bb { lappend um [expr {$v * 0.005}] }
  return $um
}

# pins waiting for their channel track: net -> list of {x y layer}
set pins [dict create]
proc pin {net x y layer} {
  global pins
  dict lappend pins $net [list $x $y $layer]
}

# ------------------------------------------------------------------ MOSFET with lanes
# Even strips join on a metal2 bar above the centre line, odd strips on one
# below it; both run left to their lanes. The gate contacts of a narrow-pitch
# device alternate between top and bottom, so both gate bars are drawn and
# joined on the right, where the gate lane starts.

set row_y   0.0
set row_x   0.0
set devices {}
set rail_ties {}
set shields {}

proc mosfet {name device params gate even odd} {
  global row_x row_y device_gap lane_pitch devices rail_ties
  set p [dict create {*}$params]
  set nf [dict get $p nf]
  set w  [expr {[dict get $p w] / double($nf)}]
  set l  [dict get $p l]
  dict set p w $w
  set params $p
  set pitch [expr {max($l + 0.29, 0.48)}]
  set gate_offset [expr {[string match p* $device] ? 0.32 : 0.275}]
  lappend params topc 1 botc 1 viagb 100 viagt 0 viagl 0 viagr 0

  set x0 [expr {$row_x + 2 * $lane_pitch + 0.6}]
  set bb [place $device $name $x0 $row_y $params]
  lassign $bb left bottom right top
  set cx [expr {($left + $right) / 2.0}]
  set cy [expr {($bottom + $top) / 2.0}]
  lappend devices [list $name $device $left $bottom $right $top]

  # source and drain bars
  set even_x {}
  set odd_x {}
  for {set i 0} {$i <= $nf} {incr i} {
    set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    if {$i % 2 == 0} { lappend even_x $sx } else { lappend odd_x $sx }
  }
  set even_lane [expr {$left - 0.6}]
  set odd_lane  [expr {$left - 0.6 - $lane_pitch}]
  # narrow devices pull the bars in, clear of the gate bars
  set bar_offset [expr {min(0.5, $w / 2.0 - 0.35)}]
  set even_y [expr {$cy + $bar_offset}]
  set odd_y  [expr {$cy - $bar_offset}]
  foreach sx $even_x { via1 $sx $even_y }
  foreach sx $odd_x  { via1 $sx $odd_y }
  rect metal2 [expr {$even_lane - 0.15}] [expr {$even_y - 0.15}] [lindex $even_x end] [expr {$even_y + 0.15}]
  rect metal2 [expr {$odd_lane - 0.15}]  [expr {$odd_y - 0.15}]  [lindex $odd_x end]  [expr {$odd_y + 0.15}]
  pin $even $even_lane $even_y metal2
  pin $odd  $odd_lane  $odd_y  metal2

  # gate bars and gate lane
  set gate_lane [expr {$right + 0.5}]
  set first [expr {$cx - $nf * $pitch / 2.0}]
  foreach sign {1 -1} {
    set gy [expr {$cy + $sign * ($w / 2.0 + $gate_offset)}]
    rect metal1 $first [expr {$gy - 0.115}] [expr {$gate_lane + 0.15}] [expr {$gy + 0.115}]
  }
  set gate_top [expr {$cy + $w / 2.0 + $gate_offset}]
  rect metal1 [expr {$gate_lane - 0.15}] [expr {$cy - $w / 2.0 - $gate_offset - 0.115}] \
              [expr {$gate_lane + 0.15}] [expr {$gate_top + 0.115}]
  via1 $gate_lane $gate_top
  pin $gate $gate_lane $gate_top metal2

  # a vss shield lane parts this gate lane from the next device's lanes;
  # without it each top plate coupled 2.3 fF to 1BE and 4.9 fF to its
  # complement over the lanes' rise to the channel (extraction)
  global shields
  lappend shields [list [expr {$gate_lane + 0.7}] $bottom]

  # well tie to its rail
  set rail [expr {[string match p* $device] ? "vdd" : "vss"}]
  lappend rail_ties [list $rail $cx [expr {$bottom + 0.3}]]

  set row_x [expr {$gate_lane + $device_gap - 2 * $lane_pitch - 0.6}]
}

# ------------------------------------------------------------------ switch row

# a unit of a multi-finger device, with the same total-width convention
proc unit_of {size fingers} {
  set p [dict create {*}$size]
  dict set p w [expr {[dict get $p w] * $fingers / double([dict get $p nf])}]
  dict set p nf $fingers
  return $p
}

load h0_section

foreach {name type a b on onb} $switches {
  switch $type {
    tg {
      mosfet ${name}_n nfet_01v8_lvt $tg_n $on  $a $b
      mosfet ${name}_p pfet_01v8_lvt $tg_p $onb $a $b
    }
    tgw {
      mosfet ${name}_n nfet_01v8_lvt $tgw_n $on  $a $b
      mosfet ${name}_p pfet_01v8_lvt $tgw_p $onb $a $b
    }
    tgd {
      # gates swapped against tg
      mosfet ${name}_n nfet_01v8_lvt $tgd_n $onb $a $a
      mosfet ${name}_p pfet_01v8_lvt $tgd_p $on  $a $a
    }
    - {
      set finger 0
      set half_mirror [expr {[llength $mirror_order] / 2}]
      set half_pair   [expr {[llength $pair_order] / 2}]
      foreach dev [lrange $mirror_order 0 [expr {$half_mirror - 1}]] {
        mosfet ota_m${dev}_[incr finger] pfet_01v8_lvt [unit_of $mirror $mirror_unit] $ota_gate($dev) vdd $ota_drain($dev)
      }
      foreach dev [lrange $pair_order 0 [expr {$half_pair - 1}]] {
        mosfet ota_m${dev}_[incr finger] nfet_01v8 [unit_of $pair $pair_unit] $ota_gate($dev) tail $ota_drain($dev)
      }
      mosfet ota_m5 nfet_01v8 $tail vbn vss tail
      foreach dev [lrange $pair_order $half_pair end] {
        mosfet ota_m${dev}_[incr finger] nfet_01v8 [unit_of $pair $pair_unit] $ota_gate($dev) tail $ota_drain($dev)
      }
      foreach dev [lrange $mirror_order $half_mirror end] {
        mosfet ota_m${dev}_[incr finger] pfet_01v8_lvt [unit_of $mirror $mirror_unit] $ota_gate($dev) vdd $ota_drain($dev)
      }
    }
  }
}
set row_right $row_x

# ------------------------------------------------------------------ supply rails
# metal2 rails under the row, vss above vdd; the taps reach them in metal1

set row_bottom 1e9
set row_top   -1e9
foreach d $devices {
  set row_bottom [expr {min($row_bottom, [lindex $d 3])}]
  set row_top    [expr {max($row_top,    [lindex $d 5])}]
}
set rail_vss [expr {$row_bottom - 1.5}]
set rail_vdd [expr {$row_bottom - 3.0}]
set row_left -4.0
rect metal2 [expr {$row_left + 1.0}] [expr {$rail_vss - 0.3}] $row_right [expr {$rail_vss + 0.3}]
rect metal2 $row_left                [expr {$rail_vdd - 0.3}] $row_right [expr {$rail_vdd + 0.3}]
foreach tie $rail_ties {
  lassign $tie net x y
  set ry [set rail_$net]
  rect metal1 [expr {$x - 0.3}] $ry [expr {$x + 0.3}] $y
  via1 $x $ry
}
pin vss [expr {$row_left + 1.3}] $rail_vss metal2
pin vdd [expr {$row_left + 0.3}] $rail_vdd metal2

# ------------------------------------------------------------------ capacitor array
# 6 x 5 sites with a ring of dummies. The output copies and Cf_o share the
# middle row, symmetric about its centre; every net leaves in metal4 down the
# gaps between columns.

set channel_y [expr {$row_top + 2.0}]
set channel_top [expr {$channel_y + [llength $tracks] * $track_pitch}]
set array_w [expr {6 * $cap_pitch_x}]
set array_x [expr {($row_right - $array_w) / 2.0}]
set array_y [expr {$channel_top + 4.0}]

for {set r 0} {$r < 5} {incr r} {
  set row_index [expr {4 - $r}]
  for {set c 0} {$c < 6} {incr c} {
    set top [lindex $cap_rows $r $c]
    set bot [lindex $cap_bottoms $r $c]
    set size $cu_w
    # Cf_e's second part
    if {$r == 3 && $c == 3} { set size $cfe2_w }
    set cx [expr {$array_x + ($c + 0.5) * $cap_pitch_x}]
    set cy [expr {$array_y + ($row_index + 0.5) * $cap_pitch_y}]
    # the generator's box reaches 0.93 um past the plate on the left, 0.2 um below
    set half [expr {$size / 2.0 + 0.93}]
    set bb [place cap_mim_m3_1 c_${r}_${c} [expr {$cx - $half}] [expr {$cy - $size / 2.0 - 0.2}] \
      [list w $size l $size]]
    lassign $bb left bottom right upper
    set cx [expr {($left + $right) / 2.0}]
    set cy [expr {($bottom + $upper) / 2.0}]
    set half_plate [expr {$size / 2.0}]
    if {$top eq "D"} {
      # dummy: plates shorted
      rect metal4 [expr {$cx + $half_plate - 2.0}] [expr {$cy - 1.0}] [expr {$cx + $half_plate + 0.8}] [expr {$cy + 1.0}]
      set dummy($r,$c) [list $left $bottom $right $upper]
      continue
    }
    # rows 1..3 from the bottom; the lowest row takes the lane nearest its plate
    set k [expr {$row_index - 1}]
    set gap_left_edge  [expr {$cx + $cu_w / 2.0 + 0.93}]
    set gap_right_edge [expr {$cx - $cu_w / 2.0 - 0.93}]
    set bot_lane [expr {$gap_left_edge + 0.8 + $k * $cap_lane}]
    set top_lane [expr {$gap_right_edge - 0.8 - $k * $cap_lane}]
    rect metal4 [expr {$cx + $half_plate + 0.5}] [expr {$cy - 0.5}] [expr {$bot_lane + 0.25}] [expr {$cy + 0.5}]
    rect metal4 [expr {$top_lane - 0.25}] [expr {$cy - 0.5}] [expr {$cx - $half_plate - 0.4}] [expr {$cy + 0.5}]
    pin $bot $bot_lane $cy metal4
    pin $top $top_lane $cy metal4
  }
}

# ------------------------------------------------------------------ channel
# one metal3 track a net; metal2 lanes rise from the row, metal4 lanes drop
# from the array

set ports {vin vd vcm out p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b vbn vdd vss}
set track_index 0
foreach net $tracks {
  set ty [expr {$channel_y + ($track_index + 0.5) * $track_pitch}]
  set track_y($net) $ty
  incr track_index
  if {![dict exists $pins $net]} { continue }
  set xs {}
  foreach p [dict get $pins $net] {
    lassign $p x y layer
    lappend xs $x
    if {$layer eq "metal2"} {
      rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
      via2 $x $ty
    } else {
      rect metal4 [expr {$x - 0.25}] $ty [expr {$x + 0.25}] $y
      via3 $x $ty
    }
  }
  set x_start [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
  if {$net in $ports} { set x_start [expr {min($x_start, $row_left - 0.5)}] }
  set x_end   [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
  rect metal3 $x_start [expr {$ty - $track_width / 2.0}] $x_end [expr {$ty + $track_width / 2.0}]
  set track_x($net) $x_start
}

# ------------------------------------------------------------------ shields
# each shield lane rises past the last phase track and meets the vss track,
# which runs on to the last shield

set shield_top [expr {$track_y(p2be_b) + 0.6}]
foreach s $shields {
  lassign $s x y
  rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $shield_top
  via2 $x $track_y(vss)
}
set shield_right [expr {[lindex $shields end 0] + 0.5}]
rect metal3 $track_x(vss) [expr {$track_y(vss) - $track_width / 2.0}] \
            $shield_right [expr {$track_y(vss) + $track_width / 2.0}]

# ------------------------------------------------------------------ dummy ties
# Dummy bottom plates are strapped in metal3 to the dummy beside them in the
# top and bottom rows and to the one below, and the bottom corners drop in
# metal4 to the vss track. The bottom row's straps pass under the lanes, so
# its middle gap, which holds six, is left open.

foreach key [array names dummy] {
  lassign [split $key ,] r c
  lassign $dummy($key) left bottom right upper
  set cx [expr {($left + $right) / 2.0}]
  set cy [expr {($bottom + $upper) / 2.0}]
  set beside $r,[expr {$c + 1}]
  if {$r in {0 4} && $beside ne "4,3" && [info exists dummy($beside)]} {
    rect metal3 $right [expr {$cy - 0.5}] [lindex $dummy($beside) 0] [expr {$cy + 0.5}]
  }
  set below [expr {$r + 1}],$c
  if {[info exists dummy($below)]} {
    rect metal3 [expr {$cx - 0.5}] [lindex $dummy($below) 3] [expr {$cx + 0.5}] $bottom
  }
  if {$r == 4 && $c in {0 5}} {
    rect metal4 [expr {$cx - 0.25}] $track_y(vss) [expr {$cx + 0.25}] $cy
    via3 $cx $track_y(vss)
  }
}

# ------------------------------------------------------------------ ports
# labelled on the channel tracks, in the subcircuit's order

set index 1
foreach net $ports {
  set x $track_x($net)
  set y $track_y($net)
  rect metal3 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
  label $net c metal3
  port make $index
  incr index
}

# ------------------------------------------------------------------ output

select top cell
file mkdir $out_dir
gds write $out_dir/h0_section.gds
puts "h0_section: [expr {[box width] * 0.005}] um x [expr {[box height] * 0.005}] um"
quit -noprompt
