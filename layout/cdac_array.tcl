set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file delete -force $out
file mkdir $out
cd $out

snap internal
drc off
load cdac_array -force

# GEOMETRY HELPERS (microns, 5 nm grid)
proc internal {um} { expr {int(round($um * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
  box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
             [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
  paint $layer
}

# Drawn contact squares include their own metal overlap
array set cut {via1 0.26 via2 0.28 via3 0.32 via4 1.18}
proc via {type x y} {
  set half [expr {$::cut($type) / 2.0}]
  rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y} {
  rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  box values [internal $x] [internal $y] [internal $x] [internal $y]
  label $name c $layer
  port make
}

# Generate a device cell, then place it by its origin
proc generate {generator args} {
  box values 0 0 0 0
  magic::gencell sky130::$generator scratch {*}$args
  select cell scratch
  set def [lindex [lindex [what -list] 2] 0 1]
  delete
  return $def
}
proc device {generator x y args} {
  set def [generate $generator {*}$args]
  box values [internal $x] [internal $y] [internal $x] [internal $y]
  getcell $def child 0 0 parent [internal $x] [internal $y]
  return $def
}

# ARRAY GRID
# Column 0 and 16 and rows 0 and 6 are the dummy ring. Columns 1 to 7 hold the lower array, column 8 the
# bridge between dummies, columns 9 to 15 the upper array.
set pitch_x 8.8
set pitch_y 12.7
proc cx {column} { expr {$column * $::pitch_x} }
proc cy {row} { expr {$row * $::pitch_y} }

# Maps read bottom row first; each bit's units sit in pairs mirrored through the centre unit. The pairs
# were placed by the extracted fringe of each position (higher beside the bridge and along the link,
# lower in the bottom row), so that the weights come out binary. Dummies sit at the row ends.
set upper_map {
  {9 9 9 6 9 8 r0}
  {r2 9 8 8 7 7 9}
  {9 8 9 5 9 8 9}
  {9 7 7 8 8 9 r1}
  {d 8 9 6 9 9 9}
}
set lower_map {
  {4 4 4 1 4 3 d}
  {d 4 3 3 2 2 4}
  {4 3 4 0 4 3 4}
  {4 2 2 3 3 4 d}
  {d 3 4 1 4 4 4}
}

# Slot contents by column and row: a bit, a range unit, "bridge" or "d" for a dummy
for {set column 0} {$column <= 16} {incr column} {
  for {set row 0} {$row <= 6} {incr row} { set slot($column,$row) d }
}
for {set row 1} {$row <= 5} {incr row} {
  for {set index 0} {$index < 7} {incr index} {
    set slot([expr {$index + 1}],$row) [lindex $lower_map [expr {$row - 1}] $index]
    set slot([expr {$index + 9}],$row) [lindex $upper_map [expr {$row - 1}] $index]
  }
}
set slot(8,3) bridge

# UNIT CAPACITORS
# The generator's cell spans 7.66 x 6.20 um about its origin, with the top plate (met4) left of centre
# and the bottom plate brought up to a met4 strip on the right edge. Even columns are mirrored, so that
# strips face strips and top plates face top plates across every gap. No unit's top plate then couples
# to a neighbour's bottom plate, and a unit's weight does not depend on whether its neighbours are active.
# The bridge column is not mirrored: its strip, on top, then faces the upper array's first top plate.
proc side {column} { expr {$column % 2 || $column == 8 ? 1 : -1} }
set unit_cell [generate sky130_fd_pr__cap_mim_m3_1 w 5.8 l 5.8]
for {set column 0} {$column <= 16} {incr column} {
  set orientation [expr {[side $column] > 0 ? 0 : "h"}]
  for {set row 0} {$row <= 6} {incr row} {
    box values [internal [cx $column]] [internal [cy $row]] [internal [cx $column]] [internal [cy $row]]
    getcell $unit_cell $orientation child 0 0 parent [internal [cx $column]] [internal [cy $row]]
  }
}
proc stub_x {column} { expr {[cx $column] + 2.75 * [side $column]} }

# Dummies: top plate joined to the bottom-plate strip
foreach key [array names slot] {
  if {$slot($key) ne "d"} continue
  lassign [split $key ,] column row
  set inner [expr {[cx $column] + 1.9 * [side $column]}]
  set outer [expr {[cx $column] + 3.45 * [side $column]}]
  rect metal4 $inner [expr {[cy $row] - 0.5}] $outer [expr {[cy $row] + 0.5}]
}

# BOTTOM-PLATE CHANNELS
# Each unit drops a met3 stub into the channel below its row, onto a met1 track of its own net. A vss
# met2 plane covers the tracks, with a hole at each drop, because a track left open couples to the top
# plates by its length, which does not follow the bit's weight. Stubs keep 1.34 um of met3 clear of the
# MIM layer of both rows.
proc track_y {row track} { expr {[cy $row] - 4.5 - 0.65 * $track} }

# Tracks from the highest bit down, range units last
proc track_rank {net} { expr {[string is integer $net] ? $net % 5 : -1} }
proc track_order {a b} { expr {[track_rank $b] - [track_rank $a]} }

set left_trunk_x  [expr {[cx 0] - 5.5}]
set right_trunk_x [expr {[cx 16] + 6.3}]
set lower_nets {vss 4 3 2 1 0}
set upper_nets {vss 9 8 7 6 5 r2 r1 r0}
proc trunk_x {net} {
  set index [lsearch -exact $::lower_nets $net]
  if {$index >= 0} { return [expr {$::left_trunk_x - $index}] }
  return [expr {$::right_trunk_x + [lsearch -exact $::upper_nets $net]}]
}

# From a met3 stub or trunk down to a met1 track: via2 and via1 side by side on a met2 pad
proc drop {x y} {
  rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.62}] [expr {$y + 0.2}]
  via via2 $x $y
  via via1 [expr {$x + 0.45}] $y
}
proc erase_box {layer x1 y1 x2 y2} {
  box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
  erase $layer
}

for {set row 0} {$row <= 6} {incr row} {
  set vss_y [track_y $row 4]
  rect metal2 [expr {[trunk_x vss] - 0.25}] [expr {$vss_y - 0.2}] [expr {$::right_trunk_x + 0.25}] [expr {$vss_y + 0.2}]
  rect metal2 [expr {[cx 0] - 3.2}] [expr {$vss_y - 0.2}] [expr {[cx 16] + 3.2}] [expr {[cy $row] - 4.2}]
  via via2 [trunk_x vss] $vss_y
  via via2 $::right_trunk_x $vss_y

  foreach half {lower upper} {
    if {$half eq "lower"} { set columns {1 2 3 4 5 6 7 8} } else { set columns {9 10 11 12 13 14 15} }
    if {$row == 0 || $row == 6} { set columns {} }
    set tracks {}
    foreach column $columns {
      set net $slot($column,$row)
      if {$net in {d bridge}} continue
      if {[lsearch -exact $tracks $net] < 0} { lappend tracks $net }
      set x [stub_x $column]
      lappend reach($net) $x
    }
    set tracks [lsort -command track_order $tracks]
    foreach net $tracks {
      set y [track_y $row [lsearch -exact $tracks $net]]
      set xs $reach($net)
      if {$half eq "lower"} {
        set x1 [trunk_x $net]; set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
      } else {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]; set x2 [trunk_x $net]
      }
      rect metal1 [expr {$x1 - 0.25}] [expr {$y - 0.2}] [expr {$x2 + 0.7}] [expr {$y + 0.2}]
      drop [trunk_x $net] $y
      foreach x $xs {
        rect metal3 [expr {$x - 0.25}] [expr {[cy $row] - 3.0}] [expr {$x + 0.25}] [expr {$y - 0.25}]
        erase_box metal2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.92}] [expr {$y + 0.5}]
        drop $x $y
      }
      unset reach($net)
    }
  }

  # Dummy stubs to vss
  for {set column 0} {$column <= 16} {incr column} {
    if {$slot($column,$row) ne "d"} continue
    set x [stub_x $column]
    rect metal3 [expr {$x - 0.25}] [expr {[cy $row] - 3.0}] [expr {$x + 0.25}] [expr {$vss_y - 0.25}]
    via via2 $x $vss_y
  }
}

# TOP PLATES
# Row lines on met5, joined by one vertical link in the centre column of each array. Magic refuses a
# via4 on the MIM contact, so each top plate takes its via4 on a met4 tab above it. A row line covers the
# whole pitch of every unit it serves, strip included, and 2 um more at its ends, so that the end units
# see nearly the fringe of the inner ones. Every unit has a met5 segment down across its plate, as far
# as the link reaches over the plates of the centre column. Where a link crosses a channel, a vss met3
# patch lies under it.
set tab_y 3.4
proc tab_x {column} { expr {[cx $column] - 0.73 * [side $column]} }
proc top_tab {column row {segment 1}} {
  set x [tab_x $column]
  set y [expr {[cy $row] + $::tab_y}]
  rect metal4 [expr {$x - 0.59}] [expr {[cy $row] + 2.6}] [expr {$x + 0.59}] [expr {$y + 0.59}]
  via via4 $x $y
  if {$segment} { rect metal5 [expr {$x - 0.8}] [expr {[cy $row] - 3.6}] [expr {$x + 0.8}] $y }
}
proc row_line {row x1 x2} {
  rect metal5 $x1 [expr {[cy $row] + $::tab_y - 0.8}] $x2 [expr {[cy $row] + $::tab_y + 0.8}]
}

foreach {half first centre} {lower 1 4 upper 9 12} {
  for {set row 1} {$row <= 5} {incr row} {
    set used {}
    for {set column $first} {$column < $first + 7} {incr column} {
      if {$slot($column,$row) eq "d"} continue
      top_tab $column $row
      lappend used [cx $column]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$used] - 6.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$used] + 6.4}]
    row_line $row $x1 $x2
  }
  set x [tab_x $centre]
  rect metal5 [expr {$x - 0.8}] [expr {[cy 1] + $tab_y}] [expr {$x + 0.8}] [expr {[cy 5] + $tab_y}]
  for {set row 2} {$row <= 5} {incr row} {
    rect metal3 [expr {$x - 1.35}] [expr {[cy $row] - 4.3}] [expr {$x + 1.35}] [expr {[track_y $row 4] - 0.25}]
    via via2 $x [track_y $row 4]
  }
}

# Bridge: top plate on the lower array's middle row, bottom-plate strip joined to the next top plate.
# The met5 plate over the bridge's top plate is the trim: it adds to the bridge what top_lsb loses to its
# parasitic, so that the bridge is Cu + Cp/31.
set trim_left -1.55
top_tab 8 3 0
row_line 3 [expr {[cx 7] + 4.4}] [expr {[tab_x 8] + 0.8}]
rect metal4 [expr {[cx 8] + 2.85}] [expr {[cy 3] - 0.59}] [expr {[cx 8] + 4.03}] [expr {[cy 3] + 0.59}]
via via4 [expr {[cx 8] + 3.44}] [cy 3]
rect metal5 [expr {[cx 8] + $trim_left}] [expr {[cy 3] - 2.7}] [expr {[cx 8] + 4.15}] [expr {[cy 3] + 0.95}]
rect metal5 [expr {[cx 8] + 2.55}] [expr {[cy 3] + 0.95}] [expr {[cx 8] + 4.15}] [expr {[cy 3] + $tab_y}]
row_line 3 [expr {[cx 8] + 2.55}] [expr {[cx 9] - 4.4}]

pin top metal5 [tab_x 12] [expr {[cy 3] + $tab_y}]
pin top_lsb metal5 [tab_x 4] [expr {[cy 3] + $tab_y}]

# BOTTOM-PLATE DRIVERS
# Inverters from VREF in a row below the array, the lower bits under the lower array. Fingers are 4 um
# (PMOS) and 2 um (NMOS) wide, so that each finger has room for a source and a drain via.
set driver_x {4 2 3 3 2 4 1 5 0 6 9 10 8 11 7 12 6 13 5 14}
set pmos_size {9 {4 8} 8 {4 4} 7 {4 2} 6 {4 1} 5 {2 1} 4 {4 8} 3 {4 4} 2 {4 2} 1 {4 1} 0 {2 1}}
set nmos_size {9 {2 4} 8 {2 2} 7 {2 1} 6 {1 1} 5 {0.5 1} 4 {2 4} 3 {2 2} 2 {2 1} 1 {1 1} 0 {0.5 1}}
proc distribution_y {bit} { expr {-9.0 - 0.8 * ($bit % 5)} }
set vref_y -13.5
set vss_rail_y -24.85
set jog_y -20.31

proc stripe {nf index} { expr {($index - $nf / 2.0) * 0.48} }

# Source and drain vias of one device, bars on met2
proc fingers {x y w nf source_y drain_y} {
  for {set index 0} {$index <= $nf} {incr index} {
    set sx [expr {$x + [stripe $nf $index]}]
    set sy [expr {$index % 2 ? $drain_y : $source_y}]
    rect metal1 [expr {$sx - 0.16}] [expr {$sy - 0.19}] [expr {$sx + 0.16}] [expr {$sy + 0.19}]
    via via1 $sx $sy
  }
  foreach parity {0 1} bar_y [list $source_y $drain_y] {
    set first [expr {$x + [stripe $nf $parity]}]
    set last [expr {$x + [stripe $nf [expr {$nf - ($nf - $parity) % 2}]]}]
    rect metal2 [expr {$first - 0.16}] [expr {$bar_y - 0.19}] [expr {$last + 0.16}] [expr {$bar_y + 0.19}]
  }
}

# Gate contacts: even fingers below the channel, odd fingers above, a single finger both
proc gate_bars {x y w nf offset strap_x} {
  set top_y [expr {$y + $w / 2.0 + $offset}]
  set bottom_y [expr {$y - $w / 2.0 - $offset}]
  if {$nf == 1} {
    set top_finger 0; set bottom_finger 0
  } else {
    set top_finger [expr {$nf - 1 - ($nf % 2)}]
    set bottom_finger [expr {$nf - 2 + ($nf % 2)}]
  }
  set last_top [expr {$x + [stripe $nf [expr {$top_finger + 0.5}]] + 0.145}]
  set last_bottom [expr {$x + [stripe $nf [expr {$bottom_finger + 0.5}]] + 0.145}]
  rect metal1 [expr {$strap_x - 0.15}] [expr {$top_y - 0.115}] $last_top [expr {$top_y + 0.115}]
  rect metal1 [expr {$strap_x - 0.15}] [expr {$bottom_y - 0.115}] $last_bottom [expr {$bottom_y + 0.115}]
}

foreach {bit column} $driver_x {
  lassign [dict get $pmos_size $bit] pw pnf
  lassign [dict get $nmos_size $bit] nw nnf
  set x [cx $column]
  set py [expr {$vref_y - $pw / 2.0 - 0.715}]
  set ny [expr {$vss_rail_y + $nw / 2.0 + 0.67}]
  device sky130_fd_pr__pfet_01v8 $x $py w $pw l 0.15 nf $pnf guard 1 viagt 100
  device sky130_fd_pr__nfet_01v8 $x $ny w $nw l 0.15 nf $nnf guard 1 viagb 100

  # Source and drain vias, sources toward the rails
  if {$pnf == 1} { set psy $py; set pdy $py } else {
    set psy [expr {$py + $pw / 2.0 - 0.4}]; set pdy [expr {$py - $pw / 2.0 + 0.4}]
  }
  if {$nnf == 1} { set nsy $ny; set ndy $ny } else {
    set nsy [expr {$ny - $nw / 2.0 + 0.4}]; set ndy [expr {$ny + $nw / 2.0 - 0.4}]
  }
  fingers $x $py $pw $pnf $psy $pdy
  fingers $x $ny $nw $nnf $nsy $ndy

  # Sources to the rails
  set psx [expr {$x + [stripe $pnf 0]}]
  rect metal2 [expr {$psx - 0.16}] $psy [expr {$psx + 0.16}] [expr {$vref_y + 0.3}]
  set nsx [expr {$x + [stripe $nnf 0]}]
  rect metal2 [expr {$nsx - 0.16}] [expr {$vss_rail_y - 0.3}] [expr {$nsx + 0.16}] $nsy

  # Drains joined below the PMOS, output up to its distribution line
  set pdx [expr {$x + [stripe $pnf 1]}]
  set ndx [expr {$x + [stripe $nnf 1]}]
  rect metal2 [expr {$pdx - 0.16}] $jog_y [expr {$pdx + 0.16}] $pdy
  rect metal2 [expr {$ndx - 0.16}] $ndy [expr {$ndx + 0.16}] $jog_y
  rect metal2 [expr {min($pdx, $ndx) - 0.16}] [expr {$jog_y - 0.2}] [expr {max($pdx, $ndx) + 0.16}] [expr {$jog_y + 0.2}]
  via via2 $pdx $jog_y
  set line_y [distribution_y $bit]
  rect metal3 [expr {$pdx - 0.25}] [expr {$jog_y - 0.25}] [expr {$pdx + 0.25}] [expr {$line_y + 0.25}]
  via via2 $pdx $line_y
  set trunk [trunk_x $bit]
  rect metal2 [expr {min($pdx, $trunk) - 0.25}] [expr {$line_y - 0.2}] [expr {max($pdx, $trunk) + 0.25}] [expr {$line_y + 0.2}]
  via via2 $trunk $line_y

  # Gates: bars on both devices, joined by a strap left of the guard rings
  set strap_x [expr {$x - max($pnf, $nnf) * 0.24 - 1.1}]
  gate_bars $x $py $pw $pnf 0.32 $strap_x
  gate_bars $x $ny $nw $nnf 0.275 $strap_x
  rect metal1 [expr {$strap_x - 0.15}] [expr {$ny - $nw / 2.0 - 0.39}] [expr {$strap_x + 0.15}] [expr {$py + $pw / 2.0 + 0.435}]
  pin b$bit metal1 $strap_x [expr {($py + $ny) / 2.0}]

  # Guard rings to the rails
  set ring_half [expr {max($pnf * 0.24 + 0.2, 0.4)}]
  rect metal1 [expr {$x - $ring_half}] [expr {$vref_y}] [expr {$x + $ring_half}] [expr {$vref_y + 0.4}]
  set ring_half [expr {max($nnf * 0.24 + 0.2, 0.4)}]
  rect metal1 [expr {$x - $ring_half}] [expr {$vss_rail_y - 0.4}] [expr {$x + $ring_half}] $vss_rail_y
  for {set vx [expr {$x - $ring_half + 0.2}]} {$vx <= $x + $ring_half - 0.2} {set vx [expr {$vx + 0.6}]} {
    via via1 $vx [expr {$vss_rail_y - 0.2}]
  }
  set ring_half [expr {max($pnf * 0.24 + 0.2, 0.4)}]
  for {set vx [expr {$x - $ring_half + 0.2}]} {$vx <= $x + $ring_half - 0.2} {set vx [expr {$vx + 0.6}]} {
    via via1 $vx [expr {$vref_y + 0.2}]
  }
}

# Rails and trunks
rect metal2 [expr {[trunk_x vss] - 0.25}] $vref_y [expr {$right_trunk_x + 0.25}] [expr {$vref_y + 0.4}]
rect metal2 [expr {[trunk_x vss] - 0.25}] [expr {$vss_rail_y - 0.4}] [expr {$right_trunk_x + 0.25}] $vss_rail_y
pin vref metal2 [cx 8] [expr {$vref_y + 0.2}]
pin vss metal2 [cx 8] [expr {$vss_rail_y - 0.2}]

set trunk_top [expr {[track_y 6 4] + 0.25}]
foreach net [concat $lower_nets $upper_nets] end {left {} {} {} {} {} right} {
  set x [expr {$end eq "right" ? $right_trunk_x : [trunk_x $net]}]
  if {$net eq "vss"} {
    set bottom [expr {$vss_rail_y - 0.4}]
    via via2 $x [expr {$vss_rail_y - 0.2}]
  } elseif {[string is integer $net]} {
    set bottom [expr {[distribution_y $net] - 0.25}]
  } else {
    set bottom [expr {[distribution_y 9] - 0.6}]
  }
  rect metal3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $trunk_top
}
foreach net {r2 r1 r0} {
  pin rbot[string index $net 1] metal3 [trunk_x $net] [expr {[distribution_y 9] - 0.3}]
}

# OUTPUT
select top cell
gds write cdac_array.gds
puts "cdac_array written to $out"
quit -noprompt
