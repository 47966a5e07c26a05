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

  # floorplan: pair, tails and loads at the origin, the string to their right at the height
  # of the pair's sources, the cmfb group above a routing channel
  set core [put [sz core_cell] xcore 0 0]
  set cy 165
  set cmfb [put [sz cmfb_cell] xcmfb 0 $cy]
  set string [put [sz string_cell] xstring 197 [sz string_y] 1]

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

  # sources to the string: the string sits upside down, so sp faces src_p and sn faces src_n
  set a [pin_of $core src_p]; set b [pin_of $string sp]
  rect metal3 [x2 $a] [y1 $a] 191.5 [y2 $a]
  rect metal3 190.5 [y1 $b] [x1 $b] [y2 $b]
  set a [pin_of $core src_n]; set b [pin_of $string sn]
  rect metal3 [x2 $a] [y1 $a] 191.5 [y2 $a]
  rect metal3 190.5 [y1 $b] [x1 $b] [y2 $b]

  # vss: the string's pin and the core's bottom pin joined under the stage in metal4
  set a [pin_of $core vss]; set b [pin_of $string vss]; set m [pin_of $cmfb vss]
  jog 3 4 [expr {[x1 $b] + 0.3}] [expr {[y1 $b] + 0.3}] [expr {[x2 $b] - 0.3}] [expr {[y2 $b] - 0.3}]
  rect metal4 [x1 $b] -10 [x2 $b] [y1 $b]
  rect metal4 [x1 $m] -10 [x2 $b] -6
  rect metal4 [x1 $m] -10 [x2 $m] [y2 $a]

  # ports of the stage
  foreach net {inp inn ibias} {
    set r [pin_of $core $net]
    pin $net metal3 -6 [y1 $r] [x2 $r] [y2 $r]
  }
  set r [pin_of $cmfb vcm]
  pin vcm metal3 -6 [y1 $r] [x2 $r] [y2 $r]
  set r [pin_of $cmfb vdd]
  pin vdd metal3 [x1 $r] [y1 $r] [x2 $r] [y2 $r]
  pin vss metal4 [x1 $m] -10 [x2 $b] -6
  pin outp metal3 [x1 [pin_of $core outp]] 146 [x2 [pin_of $cmfb outp]] $yp
  pin outn metal4 [x1 [pin_of $core outn]] 155 [x2 [pin_of $cmfb outn]] $yn
  for {set k 1} {$k <= 15} {incr k} {
    set r [pin_of $string s$k]
    pin s$k metal3 [x1 $r] [y1 $r] [x2 $r] [expr {[y2 $r] + 4}]
  }


}
