proc string_stack {lo hi x1 y1 x2 y2} {
  # cut arrays kept 0.08 inside the metal: cuts painted to the edge miss the via enclosure
  for {set k $lo} {$k <= $hi} {incr k} { rect metal$k $x1 $y1 $x2 $y2 }
  for {set k $lo} {$k < $hi} {incr k} {
    rect via$k [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
  }
}

proc string_piece {name x y l} {
  # a piece lying along the row, heads at its left and right ends
  place sg13g2::rppd $name $x $y w [sz piece_w] l $l bar 0 guard 0 vias 0
  select cell $name
  clockwise 90
  select clear
  return [expr {$x + $l + 0.86}]
}

proc draw_string {} {
  set cell [sz string_cell]
  load $cell -silent
  set ::edit_cell $cell

  # segment lengths {k l}, source end first, and the inner segment's halves
  set segs [sz segs]
  set linner [sz linner]
  # tap switches {k nf finger_w}
  set sws [sz switches]
  # switch gates {k select}
  set gates [sz gates]
  # piece width, which is also the height of a row
  set pw [sz piece_w]

  # channel levels
  # the channel widens by what the widest switch finger has beyond 11.33 um
  set wmax 0
  foreach sw $sws { set wmax [expr {max($wmax, [lindex $sw 2])}] }
  set dc [expr {max(0.0, ($wmax - 11.33) / 2.0)}]
  set yd2 [expr {7.12 + $dc}]
  set yt [expr {8.5 + $dc}]
  set ys1 [expr {-7.8 - $dc}] ; set ys2 [expr {-6.8 - $dc}]
  set yb [expr {-9.2 - $dc}]
  set ecap 7.0
  set ytap_t [expr {$yt + $pw + $ecap + 0.6}]
  set ytap_b [expr {$yb - $pw - $ecap - 0.6}]
  set ypin1 [expr {$ytap_b - 4.2}] ; set ypin2 [expr {$ytap_b - 2.2}]
  set g0 0.6 ; set gt 1.6

  foreach s $sws { lassign $s k nf w ; set ws($k) $w ; set wsw($k) [expr {$nf * 0.83 + 0.3}] }

  # row positions
  set xdum 0.8
  set hdum [expr {5.16 + 0.86}]
  set x [expr {$xdum + $hdum + 3.0}]
  set xsrc $x
  foreach s $segs {
    lassign $s k l
    set la $l ; set lb $l
    # the kit centres a piece, so an odd 5 nm length is drawn as halves 5 nm apart with the exact sum
    if {round($l * 1000) % 10 == 5} { set la [expr {$l - 0.005}] ; set lb [expr {$l + 0.005}] }
    set ha [expr {$la + 0.86}] ; set hb [expr {$lb + 0.86}]
    set nat [expr {$ha + $g0 + $hb + $gt}]
    if {$k == 15} {
      set need [expr {1.0 + $wsw(15) / 2.0 + $gt / 2.0}]
    } else {
      set need [expr {($wsw([expr {$k + 1}]) + $wsw($k)) / 2.0 + 1.5}]
    }
    set gab [expr {$g0 + max(0.0, ceil(($need - $nat) * 20) / 20.0)}]
    set lpa($k) $la ; set lpb($k) $lb
    set xa($k) $x
    set xb($k) [expr {$x + $ha + $gab}]
    set x [expr {$xb($k) + $hb + $gt}]
    set tx($k) [expr {$x - $gt / 2.0}]
  }
  set xai $x
  set xbi [expr {$x + $linner + 0.86 + $g0}]
  set xmid [expr {$xbi + $linner + 0.86}]
  set xdr [expr {$xmid + 3.0}]
  set xend [expr {$xdr + $hdum + 0.8}]

  # resistor rows
  set ybr [expr {$yb - $pw}]
  foreach s $segs {
    lassign $s k l
    string_piece xrseg${k}pa $xa($k) $yt $lpa($k)
    string_piece xrseg${k}pb $xb($k) $yt $lpb($k)
    string_piece xrseg${k}na $xa($k) $ybr $lpa($k)
    string_piece xrseg${k}nb $xb($k) $ybr $lpb($k)
  }
  string_piece xrinnerpa $xai $yt $linner
  string_piece xrinnerpb $xbi $yt $linner
  string_piece xrinnerna $xai $ybr $linner
  string_piece xrinnernb $xbi $ybr $linner

  # dummies at the row ends
  foreach {nm xd yd} [list xrdum1 $xdum $yt xrdum2 $xdum $ybr xrdum3 $xdr $yt xrdum4 $xdr $ybr] {
    string_piece $nm $xd $yd 5.155
    foreach {h1 h2} [list [expr {$xd}] [expr {$xd + 0.5}] [expr {$xd + $hdum - 0.5}] [expr {$xd + $hdum}]] {
      if {$yd > 0} {
        rect metal1 $h1 [expr {$yd + 0.02}] $h2 $ytap_t
      } else {
        rect metal1 $h1 $ytap_b $h2 [expr {$yd + $pw - 0.02}]
      }
    }
  }

  # row joints: each head to the next, capped outward; the n row stays below Metal3 for the gate lines
  set joints {}
  foreach s $segs {
    lassign $s k l
    lappend joints [list [expr {$xa($k) + $lpa($k) + 0.86 - 0.23}] [expr {$xb($k) + 0.23}] ab]
    set xn [expr {$k > 1 ? $xa([expr {$k - 1}]) : $xai}]
    lappend joints [list [expr {$xb($k) + $lpb($k) + 0.86 - 0.23}] [expr {$xn + 0.23}] t$k]
  }
  lappend joints [list [expr {$xai + $linner + 0.86 - 0.23}] [expr {$xbi + 0.23}] ab]
  foreach j $joints {
    lassign $j x1 x2 kind
    set y1 [expr {$yt + 0.02}] ; set y2 [expr {$yb - 0.02}]
    if {$kind ne "ab"} { set y1 [expr {$yt - 0.3}] ; set y2 [expr {$yb + 0.3}] }
    string_stack 1 3 $x1 $y1 $x2 [expr {$yt + $pw + $ecap}]
    string_stack 1 2 $x1 [expr {$yb - $pw - $ecap}] $x2 $y2
    if {$kind ne "ab"} { set tj([string range $kind 1 end]) [list $x1 $x2] }
  }

  # source joins, over the dummies in Metal2 and Metal3
  set xs2 [expr {$xsrc + 0.23}]
  string_stack 2 3 0 [expr {$yt - 4.3}] $xs2 [expr {$yt + $pw + $ecap}]
  string_stack 1 3 0 [expr {$yt - 4.3}] $xs2 [expr {$yt - 0.3}]
  string_stack 1 3 [expr {$xsrc - 2.4}] [expr {$yt - 0.3}] $xs2 [expr {$yt + $pw + $ecap}]
  string_stack 2 3 0 [expr {$yb - $pw - $ecap}] $xs2 [expr {$yb + 4.3}]
  string_stack 1 3 0 [expr {$yb + 0.3}] $xs2 [expr {$yb + 4.3}]
  string_stack 1 3 [expr {$xsrc - 2.4}] [expr {$yb - $pw - $ecap}] $xs2 [expr {$yb + 0.3}]
  pin sp metal3 0 [expr {$yt - 4.3}] 3 [expr {$yt + 4.7}]
  pin sn metal3 0 [expr {$yb - 4.7}] 3 [expr {$yb + 4.3}]

  # mid join
  string_stack 1 2 [expr {$xmid - 0.23}] [expr {$yb - $pw + 0.02}] [expr {$xmid + 2.2}] [expr {$yt + $pw - 0.02}]

  # switches between the rows, under their taps
  set swx {}
  foreach s $sws {
    lassign $s k nf w
    set x0 [expr {round(($tx($k) - $wsw($k) / 2.0) * 200) / 200.0}]
    set r [place sg13g2::sg13_hv_nmos xsw$k $x0 [expr {-($w / 2.0 + 0.37)}] w $w l 0.45 nf $nf viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 0 botc 1]
    set rp [dict get $r pins]
    set d0 [expr {[dict exists $rp D0] ? "D0" : "D"}]
    set sx0 [expr {round([lindex [dict get $rp $d0] 0] * 200) / 200.0}]
    set sxn [expr {$sx0 + $nf * 0.83}]
    set sxl($k) $sx0
    lappend swx $sx0 $sxn
    set ytop [expr {$w / 2.0 - 0.07}]
    for {set i 0} {$i <= $nf} {incr i} {
      set xs [expr {$sx0 + $i * 0.83}]
      if {$i % 2 == 0} {
        rect metal1 [expr {$xs - 0.13}] $ytop [expr {$xs + 0.13}] [expr {$ytop + 0.3}]
        rect metal2 [expr {$xs - 0.13}] [expr {-$ytop}] [expr {$xs + 0.13}] [expr {$ytop + 0.3}]
      } else {
        rect metal2 [expr {$xs - 0.13}] $ys2 [expr {$xs + 0.13}] $ytop
      }
      rect via1 [expr {$xs - 0.13}] [expr {0.1 - $ytop}] [expr {$xs + 0.13}] [expr {$ytop - 0.1}]
    }
    # drain and source buses, widened to the tap joints
    lassign $tj($k) j1 j2
    set b1 [expr {min($sx0 - 0.13, $j1)}] ; set b2 [expr {max($sxn + 0.13, $j2)}]
    string_stack 1 2 [expr {$sx0 - 0.13}] [expr {$ytop + 0.25}] [expr {$sxn + 0.13}] $yd2
    string_stack 1 3 $b1 $yd2 $b2 [expr {$yt - 0.3}]
    rect metal2 [expr {$sx0 + 0.5}] $ys1 [expr {$sxn + 0.13}] [expr {-$ytop - 0.25}]
    string_stack 1 2 [expr {$sx0 + 0.5}] $ys1 [expr {$sxn + 0.13}] [expr {-$w / 2.0 - 0.55}]
    rect metal2 [expr {$sx0 - 0.13}] $ys1 [expr {$sxn + 0.13}] $ys2
    string_stack 1 2 $b1 [expr {$yb + 0.3}] $b2 $ys1
  }

  # gate lines, down across the n row's a-b joint of the same segment
  foreach e $gates {
    lassign $e k sel
    set w $ws($k)
    set xs $sxl($k)
    set xg [expr {round(($xa($k) + $lpa($k) + 0.86 + $xb($k)) * 100) / 200.0}]
    set yg1 [expr {-$w / 2.0 - 0.72}]
    rect metal1 [expr {$xs - 0.25}] $yg1 [expr {$xs + 0.25}] [expr {-$w / 2.0 - 0.14}]
    string_stack 1 3 [expr {$xs - 0.25}] $yg1 [expr {$xs + 0.25}] [expr {-$w / 2.0 - 0.2}]
    set yh1 [expr {$ys1 + 0.1}] ; set yh2 [expr {$ys1 + 0.5}]
    rect metal3 [expr {$xs - 0.2}] $yh1 [expr {$xs + 0.2}] $yg1
    rect metal3 [expr {min($xg, $xs) - 0.2}] $yh1 [expr {max($xg, $xs) + 0.2}] $yh2
    rect metal3 [expr {$xg - 0.2}] $ypin2 [expr {$xg + 0.2}] $yh2
    pin $sel metal3 [expr {$xg - 1}] $ypin1 [expr {$xg + 1}] $ypin2
  }

  # substrate ties in the channel: a column before, between and after the switches, each on
  # the channel's Metal4 vss line, which drops to the vss pin; the ties above and below the rows
  # lie 21 um (gain stage) and 20.4 um (stage 3) from the switches' middles (rule LU.b: 20 um)
  set cols [list [expr {[lindex $swx 0] - 0.9}]]
  for {set i 1} {$i < [llength $swx] - 1} {incr i 2} {
    lappend cols [expr {([lindex $swx $i] + [lindex $swx [expr {$i + 1}]]) / 2.0}]
  }
  lappend cols [expr {[lindex $swx end] + 0.9}]
  # each column 0.6 um wide, which leaves 0.45 um to the switches' Activ in the narrowest gap
  # between them, and 7 um tall, under the switches' fingers (8 um and more); its via stack to
  # Metal4 is 0.6 x 1 um, and the 1 um Metal4 line, which carries only the ties' leakage,
  # takes the stack's height
  foreach xc $cols {
    rect hvpsubdiff [expr {$xc - 0.3}] -3.5 [expr {$xc + 0.3}] 3.5
    rect hvpsubdiffcont [expr {$xc - 0.15}] -3.3 [expr {$xc + 0.15}] 3.3
    rect metal1 [expr {$xc - 0.3}] -3.5 [expr {$xc + 0.3}] 3.5
    string_stack 1 4 [expr {$xc - 0.3}] -0.5 [expr {$xc + 0.3}] 0.5
  }
  set xv [expr {$xdr + 1}]
  rect metal4 [expr {[lindex $cols 0] - 0.3}] -0.5 [expr {$xv + 4}] 0.5
  rect metal4 $xv [expr {$ytap_b - 0.8}] [expr {$xv + 4}] 0.5

  # substrate ties
  foreach {y1 y2} [list $ytap_t [expr {$ytap_t + 0.8}] [expr {$ytap_b - 0.8}] $ytap_b] {
    rect psubdiff 0.3 $y1 [expr {$xend - 0.3}] $y2
    rect psubdiffcont 0.5 [expr {$y1 + 0.2}] [expr {$xend - 0.5}] [expr {$y2 - 0.2}]
    rect metal1 0.3 $y1 [expr {$xend - 0.3}] $y2
  }
  string_stack 1 4 $xv [expr {$ytap_b - 0.8}] [expr {$xv + 4}] $ytap_b
  rect metal3 $xv $ypin2 [expr {$xv + 4}] [expr {$ytap_b - 0.8}]
  pin vss metal3 $xv $ypin1 [expr {$xv + 4}] $ypin2
}
