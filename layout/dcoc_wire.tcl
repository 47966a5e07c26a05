# wiring of the offset loop's layout: device rows with a wiring channel between each two rows
# A terminal drops a Metal2 stub straight into the channel above or below its row, onto its
# net's Metal3 track there (a track a net in each channel, in the order first used, counted from
# the channel's side named by its direction); nets given one shared track (slot) lie end to end
# on it. A net met in more than one channel, or a port, also gets a Metal4 riser left of the block.

set ::stubs {}

proc chan {name y0 y1 {dir up}} {
  set ::chan_y0($name) $y0
  set ::chan_y1($name) $y1
  set ::chan_dir($name) $dir
  set ::chan_slots($name) {}
  set ::chan_nets($name) {}
}

# nets that share one track in a channel (their spans must not meet)
proc slot {ch name nets} {
  foreach net $nets { set ::slot_of($ch,$net) $name }
}

proc track_y {ch net} {
  if {$net ni $::chan_nets($ch)} { lappend ::chan_nets($ch) $net }
  set s [expr {[info exists ::slot_of($ch,$net)] ? $::slot_of($ch,$net) : $net}]
  set i [lsearch -exact $::chan_slots($ch) $s]
  if {$i < 0} {
    lappend ::chan_slots($ch) $s
    set i [expr {[llength $::chan_slots($ch)] - 1}]
  }
  if {$::chan_dir($ch) eq "up"} {
    set y [expr {$::chan_y0($ch) + 0.8 + 1.2 * $i}]
  } else {
    set y [expr {$::chan_y1($ch) - 0.8 - 1.2 * $i}]
  }
  if {$y + 0.6 > $::chan_y1($ch) || $y - 0.6 < $::chan_y0($ch)} { error "channel $ch is full at net $net" }
  return $y
}

# a terminal at (x, y), on Metal1 (v1 1) or on Metal2 (v1 0), to its net's track in channel ch
proc stub {ch net x y {v1 1}} {
  set ty [track_y $ch $net]
  if {$v1} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
  set lo [expr {min($y, $ty) - 0.25}]
  set hi [expr {max($y, $ty) + 0.25}]
  rect metal2 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
  rect via2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
  lappend ::stubs [list $ch $net $x $lo $hi]
}

# a kit MOS: strips (nf + 1 nets, from the left) to channel chs, the gate to channel chg;
# gate contact at the top (gate top) or the bottom (gate bottom)
proc mos {type name x y w l nf strips gate chs chg {side top}} {
  if {$side eq "top"} { set c {topc 1 botc 0} } else { set c {topc 0 botc 1} }
  set r [place sg13g2::sg13_hv_$type $name $x $y w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 conn_gates 1 {*}$c]
  set p [dict get $r pins]
  if {[dict exists $p D0]} { lassign [dict get $p D0] x0 ys } else { lassign [dict get $p D] x0 ys }
  for {set k 0} {$k <= $nf} {incr k} {
    stub $chs [lindex $strips $k] [expr {$x0 + $k * ($l + 0.38)}] $ys
  }
  # the gate strap is 0.16 um high: its via sits on a Metal1 tab out of the device
  lassign [dict get $p G] xg yg
  set d [expr {$side eq "top" ? 1 : -1}]
  rect metal1 [expr {$xg - 0.4}] [expr {min($yg, $yg + 0.55 * $d)}] [expr {$xg + 0.4}] [expr {max($yg, $yg + 0.55 * $d)}]
  stub $chg $gate $xg [expr {$yg + 0.35 * $d}]
  return [dict get $r bbox]
}

# a kit poly resistor standing upright with its head centre at x: R1 (top) to channel cht,
# R2 (bottom) to channel chb
proc res {gen name x y w l top bottom cht chb} {
  set r [place sg13g2::$gen $name [expr {$x - 1.06}] $y w $w l $l bar 0]
  set p [dict get $r pins]
  lassign [dict get $p R1] x1 y1
  lassign [dict get $p R2] x2 y2
  stub $cht $top $x1 $y1 0
  stub $chb $bottom $x2 $y2 0
  return [dict get $r bbox]
}

# cmim unit at (x, y): the bottom plate down through a via stack at its lower edge, the top
# plate through TopMetal1 onto a Metal5 island under the unit, both into channel ch below; the
# island stands 0.25 um from the bottom plate, a wide line (rule M5.e: 0.24 um)
proc cmim {name x y s top bottom ch} {
  place sg13g2::cap_cmim $name $x $y w $s l $s
  via 2 5 [expr {$x + 1.0}] [expr {$y + 0.05}] [expr {$x + 3.0}] [expr {$y + 0.5}]
  stub $ch $bottom [expr {$x + 2.0}] [expr {$y + 0.275}] 0
  set x1 [expr {$x + 5.0}]
  set x2 [expr {$x + 8.0}]
  rect metal6 $x1 [expr {$y - 1.3}] $x2 [expr {$y + 1.0}]
  rect via5 [expr {$x1 + 0.3}] [expr {$y - 0.95}] [expr {$x2 - 0.3}] [expr {$y - 0.31}]
  via 2 5 $x1 [expr {$y - 1.3}] $x2 [expr {$y - 0.25}]
  stub $ch $top [expr {$x1 + 1.5}] [expr {$y - 0.755}] 0
}

# substrate tie bar, tied to vss in channel ch at its left end
proc ptap {ch x1 x2 y} {
  rect psd [expr {$x1 - 0.1}] [expr {$y - 0.1}] [expr {$x2 + 0.1}] [expr {$y + 0.7}]
  rect psc $x1 $y $x2 [expr {$y + 0.6}]
  stub $ch vss [expr {$x1 + 0.3}] [expr {$y + 0.3}]
}

# n-well around (x1, y1)-(x2, y2) with a 1 um n-tap bar along its bottom, tied to net in channel ch
proc nwell_tap {ch net x1 y1 x2 y2} {
  rect nwell [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]
  rect hvnsd $x1 $y1 $x2 [expr {$y1 + 1.0}]
  rect metal1 $x1 $y1 $x2 [expr {$y1 + 1.0}]
  rect hvnsc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y1 + 0.8}]
  stub $ch $net [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
}

# two stubs of other nets in one channel closer than 0.65 um in x and overlapping in y would
# short: report every such pair, and stop
proc check_stubs {} {
  set bad 0
  set n [llength $::stubs]
  for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $::stubs $i] c1 n1 x1 lo1 hi1
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
      lassign [lindex $::stubs $j] c2 n2 x2 lo2 hi2
      if {$c1 ne $c2 || $n1 eq $n2} continue
      if {abs($x1 - $x2) < 0.65 && $lo1 < $hi2 && $lo2 < $hi1} {
        puts "STUB CLASH $c1 $n1 $x1 against $n2 $x2"
        incr bad
      }
    }
  }
  if {$bad} { error "$bad stub clashes" }
}

# the tracks, and the risers of the nets met in more than one channel or named as ports, left of
# the block or right of xright;
# inner nets in probes are labelled on their first track, so that benches reach them
proc draw_tracks {ports probes xmid xright} {
  set multi {}
  set seen {}
  foreach ch [lsort [array names ::chan_y0]] {
    foreach net $::chan_nets($ch) {
      if {[dict exists $seen $net] || $net in $ports} {
        if {$net ni $multi} { lappend multi $net }
      }
      dict set seen $net 1
    }
  }
  # a net whose stubs lie mostly right of xmid rises on the right of the block, the others on the left
  set il 0
  set ir 0
  foreach net $multi {
    set xs {}
    foreach s $::stubs { if {[lindex $s 1] eq $net} { lappend xs [lindex $s 2] } }
    if {[tcl::mathop::+ {*}$xs] / [llength $xs] > $xmid} {
      set rx($net) [expr {$xright + 1.3 * $ir}]
      incr ir
    } else {
      set rx($net) [expr {-2.0 - 1.3 * $il}]
      incr il
    }
  }
  foreach ch [array names ::chan_y0] {
    foreach net $::chan_nets($ch) {
      set xs {}
      foreach s $::stubs {
        lassign $s c n x
        if {$c eq $ch && $n eq $net} { lappend xs $x }
      }
      if {[info exists rx($net)]} { lappend xs $rx($net) }
      set ty [track_y $ch $net]
      set xl [tcl::mathfunc::min {*}$xs]
      set xh [tcl::mathfunc::max {*}$xs]
      if {[info exists spans($ch,$ty)]} {
        foreach {a b other} $spans($ch,$ty) {
          if {$xl < $b + 1.1 && $a < $xh + 1.1} { error "tracks of $net and $other meet in $ch" }
        }
      }
      lappend spans($ch,$ty) $xl $xh $net
      rect metal3 [expr {$xl - 0.4}] [expr {$ty - 0.25}] [expr {$xh + 0.4}] [expr {$ty + 0.25}]
      if {$net in $probes && ![info exists labelled($net)]} {
        box [expr {$xh - 0.2}]um [expr {$ty - 0.2}]um [expr {$xh + 0.2}]um [expr {$ty + 0.2}]um
        label $net c metal3
        set labelled($net) 1
      }
      if {[info exists rx($net)]} {
        set x $rx($net)
        rect via3 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
        lappend ry($net) $ty
      }
    }
  }
  foreach net $multi {
    set x $rx($net)
    set y1 [expr {[tcl::mathfunc::min {*}$ry($net)] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ry($net)] + 0.3}]
    rect metal4 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    if {$net in $ports} {
      pin $net metal4 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] [expr {$y1 + 0.6}]
    }
  }
}
