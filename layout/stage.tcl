proc pin_of {group net} { dict get [dict get $group pins] $net }
proc x1 {r} { lindex $r 0 }
proc y1 {r} { lindex $r 1 }
proc x2 {r} { lindex $r 2 }
proc y2 {r} { lindex $r 3 }

# a via stack from metal$lo to TopMetal1 (metal6): the metals and their vias over the
# rectangle, TopMetal1 0.1 um inside it and TopVia1 0.55 um inside (TopMetal1's 0.42 um
# enclosure)
proc strap {lo x1 y1 x2 y2} {
  via $lo 5 $x1 $y1 $x2 $y2
  rect metal6 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
  rect via5 [expr {$x1 + 0.55}] [expr {$y1 + 0.55}] [expr {$x2 - 0.55}] [expr {$y2 - 0.55}]
}

# a via stack from Metal3 to TopMetal2 (metal7): TopMetal2 0.1 um inside the rectangle and
# TopVia2 0.65 um inside (TopMetal1's and TopMetal2's 0.5 um enclosures)
proc top_stack {x1 y1 x2 y2} {
  strap 3 $x1 $y1 $x2 $y2
  rect metal7 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
  rect via6 [expr {$x1 + 0.65}] [expr {$y1 + 0.65}] [expr {$x2 - 0.65}] [expr {$y2 - 0.65}]
}

# width and height of a drawn group's cell
proc cell_size {cell} {
  set top $::edit_cell
  load $cell
  select top cell
  lassign [box values] cx1 cy1 cx2 cy2
  load $top
  return [list [expr {$cx2 - $cx1}] [expr {$cy2 - $cy1}]]
}

# one gain stage from its three groups, with the sizes in ::sizes: the groups are drawn as
# cells, placed, and joined in a routing channel
proc draw_stage {} {
  draw_core
  draw_cmfb
  draw_string

  set top [sz top_cell]
  load $top -silent
  set ::edit_cell $top

  # floorplan: pair, tails and loads at the origin, the cmfb group above a routing channel, and
  # the string under the core, mirrored so that its source end lies at its right, under the
  # pair's sources, whose straps come down beside the core
  set core [put [sz core_cell] xcore 0 0]
  set cy 165
  set cmfb [put [sz cmfb_cell] xcmfb 0 $cy]
  lassign [cell_size [sz string_cell]] sw sh
  set ys [expr {[y1 [dict get $core bbox]] - 3.0}]
  set string [put [sz string_cell] xstring [expr {199.0 - $sw}] [expr {$ys - $sh}] 2]

  # channel: outp in metal3 low, outn in metal4 high, ibias in metal3, vdd in metal4
  lassign [sz chan_w] cwp cwn
  set yp [expr {146 + $cwp}]
  set yn [expr {155 + $cwn}]
  set a [pin_of $core outp]; set b [pin_of $cmfb outp]
  rect metal3 [x1 $a] [y2 $a] [x2 $a] $yp
  rect metal3 [x1 $a] 146 [x2 $b] $yp
  rect metal3 [x1 $b] 146 [x2 $b] [y1 $b]

  set a [pin_of $core outn]; set b [pin_of $cmfb outn]
  rect metal3 [x1 $a] [y2 $a] [x2 $a] $yn
  jog 3 4 [expr {[x1 $a] + 0.3}] 155.3 [expr {[x2 $a] - 0.3}] [expr {$yn - 0.3}]
  rect metal4 [x1 $a] 155 [x2 $b] $yn
  jog 3 4 [expr {[x1 $b] + 0.3}] 155.3 [expr {[x2 $b] - 0.3}] [expr {$yn - 0.3}]
  rect metal3 [x1 $b] 155 [x2 $b] [y1 $b]

  set a [pin_of $core ibias]; set b [pin_of $cmfb ibias]
  rect metal3 [x1 $a] [y2 $a] [x2 $a] 150
  rect metal3 [x1 $a] 146 [x2 $b] 150
  rect metal3 [x1 $b] 146 [x2 $b] [y1 $b]

  set a [pin_of $core vdd]; set b [pin_of $cmfb vdd]
  via 3 4 [x1 $a] [y1 $a] [x2 $a] [y2 $a]
  rect metal4 [x1 $a] [y2 $a] [x2 $a] 154
  rect metal4 12 150 [x2 $a] 154
  rect metal4 12 150 16 [y2 $b]
  via 3 4 12 [y1 $b] 16 [y2 $b]

  # vss: metal5 from the cmfb group's pin down to the core's bottom pin
  set a [pin_of $core vss]; set b [pin_of $cmfb vss]
  via 3 5 [x1 $b] [y1 $b] [x2 $b] [y2 $b]
  rect metal5 [x1 $b] [y1 $a] [x2 $b] [y2 $b]
  via 3 5 [x1 $b] [y1 $a] [x2 $b] [y2 $a]

  # sources to the string: each source rises beside the core onto a 6 um TopMetal2 strap, whose
  # height over the substrate keeps the long strap's capacitance small, and drops onto the
  # string's own source join at its row. src_p comes down the inner strap onto the top row
  # (sp); src_n crosses above it, comes down the outer strap 13 um from the inner one and in
  # under it to the bottom row (sn)
  set a [pin_of $core src_p]; set b [pin_of $string sp]
  set xj [expr {[x2 $b] - 10.05}]
  rect metal3 [x1 $a] [y1 $a] 186.5 [y2 $a]
  top_stack 186.5 [y1 $a] 196.5 [y2 $a]
  top_stack $xj [y1 $b] 196.5 -5.0
  rect metal7 189.5 [expr {[y1 $b] + 0.1}] 195.5 [expr {[y2 $a] - 0.1}]
  set a [pin_of $core src_n]; set b [pin_of $string sn]
  rect metal3 [x1 $a] [y1 $a] 186.5 [y2 $a]
  top_stack 186.5 [expr {[y1 $a] + 0.45}] 196.5 [y2 $a]
  top_stack $xj [y1 $b] [x2 $b] [y2 $b]
  set ym [expr {([y1 $a] + [y2 $a]) / 2.0}]
  set yb [expr {([y1 $b] + [y2 $b]) / 2.0}]
  rect metal7 189.5 [expr {$ym - 3}] 214.5 [expr {$ym + 3}]
  rect metal7 208.5 [expr {$yb - 3}] 214.5 [expr {$ym + 3}]
  rect metal7 [expr {$xj + 1}] [expr {$yb - 3}] 214.5 [expr {$yb + 3}]

  # vss: the string's pin up to the core's bottom pin in metal4, over the string's far end
  set a [pin_of $core vss]; set b [pin_of $string vss]; set m [pin_of $cmfb vss]
  jog 3 4 [expr {[x1 $b] + 0.3}] [expr {[y1 $b] + 0.3}] [expr {[x2 $b] - 0.3}] [expr {[y2 $b] - 0.3}]
  rect metal4 [x1 $b] [expr {[y1 $b] - 4}] [x2 $b] [y2 $a]
  set xv [expr {max([x1 $a], min([x1 $b], [x2 $a] - 4))}]
  rect metal4 [expr {min([x1 $b], $xv)}] [y1 $a] [expr {max([x2 $b], $xv + 4)}] [y2 $a]
  via 3 4 $xv [y1 $a] [expr {$xv + 4}] [y2 $a]

  # ports of the stage
  foreach net {inp inn ibias} {
    set r [pin_of $core $net]
    pin $net metal3 -6 [y1 $r] [x2 $r] [y2 $r]
  }
  set r [pin_of $cmfb vcm]
  pin vcm metal3 -6 [y1 $r] [x2 $r] [y2 $r]
  set r [pin_of $cmfb vdd]
  pin vdd metal3 [x1 $r] [y1 $r] [x2 $r] [y2 $r]
  pin vss metal4 [x1 $b] [expr {[y1 $b] - 4}] [x2 $b] [y1 $b]
  pin outp metal3 [x1 [pin_of $core outp]] 146 [x2 [pin_of $cmfb outp]] $yp
  pin outn metal4 [x1 [pin_of $core outn]] 155 [x2 [pin_of $cmfb outn]] $yn
  for {set k 1} {$k <= 15} {incr k} {
    set r [pin_of $string s$k]
    pin s$k metal3 [x1 $r] [expr {[y1 $r] - 4}] [x2 $r] [y2 $r]
  }


}
