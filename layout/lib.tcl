# shared drawing procs of the gain stage's layout: place a kit device, paint, stack vias, label pins
# units: microns; every proc works in the cell being edited, which is held in ::edit_cell

# one size of the stage being drawn, from the dict that the stage's script sets in ::sizes
proc sz {key} { dict get $::sizes $key }

# a size that only some stages set, with the value of those that leave it out
proc szd {key default} {
  if {[dict exists $::sizes $key]} { return [dict get $::sizes $key] }
  return $default
}

# place a kit device with its lower-left corner at (x, y); returns {bbox {x1 y1 x2 y2} pins {NAME {x y} ...}}
# with pin points (the generator's port labels) in the edited cell's coordinates
proc place {gen name x y args} {
  set top $::edit_cell
  box ${x}um ${y}um ${x}um ${y}um
  magic::gencell $gen $name {*}$args
  select cell $name
  set ib [box values]
  set child [instance list celldef $name]
  load $child
  select top cell
  set cb [box values]
  set dx [expr {[lindex $ib 0] - [lindex $cb 0]}]
  set dy [expr {[lindex $ib 1] - [lindex $cb 1]}]
  set pins {}
  set n [port last]
  for {set i 1} {$i <= $n} {incr i} {
    set nm [port $i name]
    findlabel $nm
    set b [box values]
    lappend pins $nm [list [expr {[lindex $b 0] + $dx}] [expr {[lindex $b 1] + $dy}]]
  }
  load $top
  return [list bbox $ib pins $pins]
}

proc rect {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# metal stack from metal$lo to metal$hi over one rectangle (vias arrayed by the output rules)
proc via {lo hi x1 y1 x2 y2} {
  for {set k $lo} {$k <= $hi} {incr k} { rect metal$k $x1 $y1 $x2 $y2 }
  for {set k $lo} {$k < $hi} {incr k} { rect via$k $x1 $y1 $x2 $y2 }
}

# a port: metal rectangle with its label, made a port of the edited cell
proc pin {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name c $layer
  port make
}

# place a drawn group (a cell already in memory) with its lower-left corner at (x, y),
# upside down if turn is 1, turned half round if turn is 2; returns
# {bbox {x1 y1 x2 y2} pins {NAME {x1 y1 x2 y2} ...}}, the first label of each port
proc put {cell name x y {turn 0}} {
  set top $::edit_cell
  box ${x}um ${y}um ${x}um ${y}um
  getcell $cell
  identify $name
  select cell $name
  if {$turn} {
    upsidedown
    if {$turn == 2} { sideways }
    lassign [box values] bx1 by1 bx2 by2
    move [expr {$x - $bx1}]um [expr {$y - $by1}]um
  }
  set ib [box values]
  load $cell
  select top cell
  lassign [box values] cx1 cy1 cx2 cy2
  set x0 [lindex $ib 0]
  set y0 [lindex $ib 1]
  set pins {}
  set n [port last]
  for {set i 1} {$i <= $n} {incr i} {
    set nm [port $i name]
    findlabel $nm
    lassign [box values] x1 y1 x2 y2
    if {$turn == 2} {
      set rx [list [expr {$cx2 - $x2}] [expr {$cx2 - $x1}]]
    } else {
      set rx [list [expr {$x1 - $cx1}] [expr {$x2 - $cx1}]]
    }
    if {$turn} {
      set ry [list [expr {$cy2 - $y2}] [expr {$cy2 - $y1}]]
    } else {
      set ry [list [expr {$y1 - $cy1}] [expr {$y2 - $cy1}]]
    }
    lappend pins $nm [list [expr {$x0 + [lindex $rx 0]}] [expr {$y0 + [lindex $ry 0]}] \
                           [expr {$x0 + [lindex $rx 1]}] [expr {$y0 + [lindex $ry 1]}]]
  }
  load $top
  return [list bbox $ib pins $pins]
}

# via stack whose metals reach 0.3 um beyond the cut region on every side (endcap rules)
proc jog {lo hi x1 y1 x2 y2} {
  for {set k $lo} {$k <= $hi} {incr k} {
    rect metal$k [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
  }
  for {set k $lo} {$k < $hi} {incr k} { rect via$k $x1 $y1 $x2 $y2 }
}
