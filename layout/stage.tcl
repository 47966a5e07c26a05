proc pin_of {group net} { dict get [dict get $group pins] $net }
proc x1 {r} { lindex $r 0 }
proc y1 {r} { lindex $r 1 }
proc x2 {r} { lindex $r 2 }
proc y2 {r} { lindex $r 3 }

# one gain stage from its three groups, with the sizes in ::sizes: the groups are drawn as
# cells, placed, and joined in a routing channel
proc draw_stage {} {
  draw_core
  draw_cmfb
  draw_string

  set top [sz top_cell]
  load $top -silent
  set ::edit_cell $top

  # floorplan: pair, tails and loads at the origin; the string to their right at the height
  # of the pair's sources, as first drawn (source joins of 1.35 squares); the cmfb group
  # turned half round under the string, its pmos sources at the bottom and its output
  # risers at the top, facing a routing channel under the string. The box keeps the core's
  # height: nothing stands above the string or under the core.
  set core [put [sz core_cell] xcore 0 0]
  set sx 197
  set string [put [sz string_cell] xstring $sx [sz string_y] 1]
  set cmfb [put [sz cmfb_cell] xcmfb $sx -4 2]
  set yt [y2 [dict get $cmfb bbox]]

  # outputs: each leaves the core on its metal4 track under the pair's foot, drops in the
  # gap between the core and the cmfb group, and runs in the channel to its riser; outn on
  # the lower track to the riser nearer the gap, so that the two never cross
  set a [pin_of $core outn]; set b [pin_of $cmfb outn]
  set ln [expr {$yt + 2.3}]
  rect metal4 [x1 $a] [y1 $a] 188 [y2 $a]
  rect metal4 186 $ln 188 [y2 $a]
  rect metal4 186 $ln [x2 $b] [expr {$ln + 2}]
  rect metal4 [x1 $b] [y1 $b] [x2 $b] [expr {$ln + 2}]
  via 3 4 [x1 $b] [y1 $b] [x2 $b] [y2 $b]

  set a [pin_of $core outp]; set b [pin_of $cmfb outp]
  set lp [expr {$ln + 4}]
  rect metal4 [x1 $a] [y1 $a] 193 [y2 $a]
  rect metal4 191 $lp 193 [y2 $a]
  rect metal4 191 $lp [x2 $b] [expr {$lp + 2}]
  rect metal4 [x1 $b] [y1 $b] [x2 $b] [expr {$lp + 2}]
  via 3 4 [x1 $b] [y1 $b] [x2 $b] [y2 $b]

  # vss in metal5: along the cmfb group's top edge (its ground strip) from the string's pin
  # to the gap, down the gap and under the core's right half to the core's bottom pin
  set a [pin_of $core vss]; set b [pin_of $cmfb vss]; set c [pin_of $string vss]
  via 3 5 [x1 $b] [y1 $b] [x2 $b] [y2 $b]
  rect metal5 194 [y1 $b] [x2 $c] $yt
  rect metal5 194 [y1 $a] 196.5 $yt
  rect metal5 [expr {[x2 $a] - 4}] [y1 $a] 196.5 [y2 $a]
  via 3 5 [expr {[x2 $a] - 4}] [y1 $a] [x2 $a] [y2 $a]
  jog 3 4 [expr {[x1 $c] + 0.3}] [expr {[y1 $c] + 0.3}] [expr {[x2 $c] - 0.3}] [expr {[y2 $c] - 0.3}]
  rect metal4 [x1 $c] [y1 $b] [x2 $c] [y1 $c]
  via 4 5 [x1 $c] [y1 $b] [x2 $c] $yt

  # vdd: a metal4 rail under the whole stage, on the cmfb group's supply rail; the loads'
  # top heads reach it in metal5 straight down across the core
  set a [pin_of $core vdd]; set b [pin_of $cmfb vdd]
  set xr [x2 [dict get $cmfb bbox]]
  rect metal4 -6 -4 $xr -0.5
  via 3 4 [expr {[x1 $b] + 0.5}] -4 [expr {[x2 $b] - 0.5}] -0.5
  via 3 5 [x1 $a] [y1 $a] [x2 $a] [y2 $a]
  rect metal5 [x1 $a] -4 [x2 $a] [y2 $a]
  via 4 5 [x1 $a] -4 [x2 $a] -0.5

  # ibias: from the core's top pin over the core and the string, down past the string's end
  set a [pin_of $core ibias]; set b [pin_of $cmfb ibias]
  via 3 4 [x1 $a] [y1 $a] [x2 $a] [y2 $a]
  rect metal4 [x1 $a] [y1 $a] [x2 $a] 143.5
  rect metal4 [x1 $a] 141.5 [x2 $b] 143.5
  rect metal4 [x1 $b] [y1 $b] [x2 $b] 143.5
  via 3 4 [x1 $b] [y1 $b] [x2 $b] [y2 $b]

  # sources to the string: the string sits upside down, so sp faces src_p and sn faces src_n
  set a [pin_of $core src_p]; set b [pin_of $string sp]
  rect metal3 [x2 $a] [y1 $a] 191.5 [y2 $a]
  rect metal3 190.5 [y1 $b] [x1 $b] [y2 $b]
  set a [pin_of $core src_n]; set b [pin_of $string sn]
  rect metal3 [x2 $a] [y1 $a] 191.5 [y2 $a]
  rect metal3 190.5 [y1 $b] [x1 $b] [y2 $b]

  # ports of the stage: inputs and ibias on the left, vcm on the right, the supplies under
  # the stage, the outputs on their channel tracks, the selects on the string's top
  foreach net {inp inn ibias} {
    set r [pin_of $core $net]
    pin $net metal3 -6 [y1 $r] [x2 $r] [y2 $r]
  }
  set r [pin_of $cmfb vcm]
  pin vcm metal3 [x1 $r] [y1 $r] [x2 $r] [y2 $r]
  pin vdd metal4 -6 -4 $xr -0.5
  set r [pin_of $core vss]
  pin vss metal5 [expr {[x2 $r] - 4}] [y1 $r] 196.5 [y2 $r]
  pin outp metal4 191 $lp [x2 [pin_of $cmfb outp]] [expr {$lp + 2}]
  pin outn metal4 186 $ln [x2 [pin_of $cmfb outn]] [expr {$ln + 2}]
  for {set k 1} {$k <= 15} {incr k} {
    set r [pin_of $string s$k]
    pin s$k metal3 [x1 $r] [y1 $r] [x2 $r] [expr {[y2 $r] + 4}]
  }
}
