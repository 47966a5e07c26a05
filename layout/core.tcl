proc core_nmos {name x y w l nf args} {
  place sg13g2::sg13_hv_nmos $name $x $y w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 conn_gates 1 {*}$args
}

proc core_ptap {x1 y1 x2 y2} {
  rect psd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
  rect psc $x1 $y1 $x2 $y2
}

# source/drain strip k
proc core_sx {x p k} { expr {$x + 0.15 + $p * $k} }

# cmim top plate: TopVia1 onto a metal5 island beside the bottom plate, then down to metal2; the
# island stands 0.25 um from the plate, which is wider than 0.39 um (rule M5.e: 0.24 um)
proc core_topc {x1 y1 x2 y2 dir} {
  if {$dir eq "down"} {
    rect metal6 $x1 [expr {$y1 - 1.3}] $x2 [expr {$y1 + 1.0}]
    set ib [list $x1 [expr {$y1 - 1.3}] $x2 [expr {$y1 - 0.25}]]
    rect via5 [expr {$x1 + 0.3}] [expr {$y1 - 0.95}] [expr {$x2 - 0.3}] [expr {$y1 - 0.31}]
  } else {
    rect metal6 [expr {$x1 - 1.3}] $y1 [expr {$x1 + 1.0}] $y2
    set ib [list [expr {$x1 - 1.3}] $y1 [expr {$x1 - 0.25}] $y2]
    rect via5 [expr {$x1 - 0.95}] [expr {$y1 + 0.3}] [expr {$x1 - 0.31}] [expr {$y2 - 0.3}]
  }
  via 2 5 {*}$ib
  return $ib
}

# cross-coupled cmim above the pair, mirrored about its axis
proc core_neutral {xP xPR} {
  set xc [expr {($xP + $xPR) / 2.0}]
  set cy 123.0
  set c1 [expr {$xc - 2.0 - 13.2}]
  set c2 [expr {$xc + 2.0}]
  place sg13g2::cap_cmim xcnp $c1 $cy w 12 l 12
  place sg13g2::cap_cmim xcnn $c2 $cy w 12 l 12
  set tr {outp {113.4 114.6} outn {115.3 116.5} inp {117.2 118.4} inn {119.1 120.3}}
  foreach c [list $c1 $c2] bx {1.0 8.3} bn {outp outn} tn {inp inn} bxl {107.0 100.0} txl {94.0 88.0} {
    lassign [dict get $tr $bn] t1 t2
    set x1 [expr {$c + $bx}]; set x2 [expr {$x1 + 2.5}]
    via 3 5 $x1 [expr {$cy + 0.05}] $x2 [expr {$cy + 0.5}]
    rect metal3 $x1 $t1 $x2 [expr {$cy + 0.5}]
    rect metal2 $bxl $t1 $x2 $t2
    rect via2 $x1 $t1 $x2 $t2
    rect via2 [expr {$bxl + 0.2}] $t1 [expr {$bxl + 2.8}] $t2
    lassign [dict get $tr $tn] t1 t2
    set ib [core_topc [expr {$c + 4.0}] $cy [expr {$c + 7.8}] 0 down]
    rect metal3 [expr {$c + 4.0}] $t1 [expr {$c + 7.8}] [lindex $ib 3]
    rect metal2 $txl $t1 [expr {$c + 7.8}] $t2
    rect via2 [expr {$c + 4.0}] $t1 [expr {$c + 7.8}] $t2
    rect via2 [expr {$txl + 0.2}] $t1 [expr {$txl + 2.8}] $t2
  }
}

# rows of the tails from the bottom: T (gate contact on top), B (on the bottom, sharing the
# gate bus of the row below) and M (the reference between dummies, its gate bus shared with the
# B row above); a substrate tie follows every B row and every T row with no B above it
proc core_rows {seq w} {
  set y 2.4
  set rows {}
  set taps {1.18}
  set buses {}
  set n [llength $seq]
  for {set i 0} {$i < $n} {incr i} {
    set k [lindex $seq $i]
    set next [lindex $seq [expr {$i + 1}]]
    lappend rows [list $y $k]
    if {$k eq "B"} {
      set yt [expr {$y + $w + 1.17}]
    } elseif {$next eq "B"} {
      lappend buses [list [expr {$y + $w + 0.32}] [expr {$y + $w + 1.78}] $k]
      set y [expr {$y + $w + 1.55}]
      continue
    } else {
      lappend buses [list [expr {$y + $w + 0.32}] [expr {$y + $w + 1.15}] $k]
      set yt [expr {$y + $w + 2.15}]
    }
    lappend taps $yt
    set y [expr {$yt + 1.28}]
  }
  return [list $rows $taps $buses]
}

proc draw_core {} {
  set cell [sz core_cell]
  load $cell -silent
  set ::edit_cell $cell

  # tails and reference
  set tw [sz tail_w]
  set tl [sz tail_l]
  set tn [sz tail_nf]
  set nh [expr {$tn / 2}]
  set X0 12.0
  set tp [expr {$tl + 0.38}]
  set d1 [expr {$tp + 0.3}]
  set xr [expr {$X0 + $d1 + 0.54}]
  set R0 [expr {$xr + $tn * $tp + 0.84 + $d1}]
  set xm1 [expr {$X0 + $tp / 2.0}]
  set xref [expr {$xm1 + $nh * $tp + 0.84}]
  set xm2 [expr {$xref + $tp + 0.84}]
  lassign [core_rows [sz tail_rows] $tw] rows taps buses
  set h [expr {($tw - 0.75) / 2.0}]
  set ri 0
  foreach row $rows {
    lassign $row yb k
    if {$k eq "M"} {
      core_nmos xmref $xref $yb $tw $tl 1 topc 1 botc 0
      core_nmos xdtm1 $xm1 $yb $tw $tl $nh topc 0 botc 1
      core_nmos xdtm2 $xm2 $yb $tw $tl $nh topc 0 botc 1
      # each dummy's terminals under one Metal1 plate, which ends 0.24 um under the gate bus of
      # the row above (rule M1.e: 0.22 um beside a line wider than 0.3 um)
      foreach dx [list $xm1 $xm2] {
        rect metal1 $dx [expr {$yb - 1.5}] [expr {$dx + $tp * $nh + 0.3}] [expr {$yb + $tw + 0.26}]
      }
      set sx [core_sx $xref $tp 0]
      rect metal1 [expr {$sx - 0.13}] [expr {$yb + $tw + 0.05}] [expr {$sx + 0.13}] [expr {$yb + $tw + 0.55}]
      set sx [core_sx $xref $tp 1]
      rect metal1 [expr {$sx - 0.13}] [expr {$yb - 1.5}] [expr {$sx + 0.13}] [expr {$yb + 0.3}]
      continue
    }
    if {$k eq "T"} {
      core_nmos xtail$ri $xr $yb $tw $tl $tn topc 1 botc 0
      set dopt {topc 0 botc 1}
      set ba [list 0.4 [expr {0.4 + $h}]]; set bb [list [expr {0.75 + $h}] [expr {0.75 + 2 * $h}]]
      set sy1 [expr {$yb - 1.5}]; set sy2 [expr {$yb + 0.3}]
      set cy1 [expr {$yb - 1.5}]; set cy2 [expr {$yb + $tw + 0.3}]
    } else {
      core_nmos xtail$ri $xr $yb $tw $tl $tn topc 0 botc 1
      set dopt {topc 1 botc 0}
      set ba [list 0.55 [expr {0.55 + $h}]]; set bb [list [expr {0.9 + $h}] [expr {0.9 + 2 * $h}]]
      set sy1 [expr {$yb + $tw + 0.05}]; set sy2 [expr {$yb + $tw + 2.05}]
      set cy1 [expr {$yb + 0.25}]; set cy2 [expr {$yb + $tw + 2.05}]
    }
    core_nmos xdtl$ri $X0 $yb $tw $tl 1 {*}$dopt
    core_nmos xdtr$ri [expr {$R0 - $d1}] $yb $tw $tl 1 {*}$dopt
    rect metal1 $X0 $cy1 [expr {$X0 + $d1}] $cy2
    rect metal1 [expr {$R0 - $d1}] $cy1 $R0 $cy2
    set ya1 [expr {$yb + [lindex $ba 0]}]; set ya2 [expr {$yb + [lindex $ba 1]}]
    set yb1 [expr {$yb + [lindex $bb 0]}]; set yb2 [expr {$yb + [lindex $bb 1]}]
    rect metal2 [expr {$xr + 0.1}] $ya1 173.0 $ya2
    rect metal2 [expr {$xr + 0.1}] $yb1 178.5 $yb2
    rect via2 169.0 $ya1 173.0 $ya2
    rect via2 174.5 $yb1 178.5 $yb2
    for {set s 0} {$s <= $tn} {incr s} {
      set sx [core_sx $xr $tp $s]
      if {$s % 2 == 0} {
        rect metal1 [expr {$sx - 0.13}] $sy1 [expr {$sx + 0.13}] $sy2
      } else {
        set a [expr {(($s - 1) / 2 + $ri) % 2 == 0}]
        if {$a} { rect via1 [expr {$sx - 0.13}] [expr {$ya1 + 0.05}] [expr {$sx + 0.13}] [expr {$ya2 - 0.05}]
        } else { rect via1 [expr {$sx - 0.13}] [expr {$yb1 + 0.05}] [expr {$sx + 0.13}] [expr {$yb2 - 0.05}] }
      }
    }
    incr ri
  }

  # taps, spines, ibias buses
  # a top tie at the pair's foot even when the rows end lower; the loads may cross it in a gap
  rect metal1 0.3 0.3 167.5 2.0
  if {[lindex $taps end] < 81.0} { lappend taps 81.3 }
  foreach yt $taps {
    set spans {2.0 163.0}
    if {$yt == 81.3 && [sz rail_gap] ne ""} {
      lassign [sz rail_gap] ga gb
      set spans [list 2.0 $ga $gb 163.0]
      rect metal1 1.5 [expr {$yt - 0.3}] [expr {$ga + 0.5}] [expr {$yt + 0.9}]
      rect metal1 [expr {$gb - 0.5}] [expr {$yt - 0.3}] 167.5 [expr {$yt + 0.9}]
    } else {
      rect metal1 1.5 [expr {$yt - 0.3}] 167.5 [expr {$yt + 0.9}]
    }
    foreach {xa xb} $spans { core_ptap $xa $yt $xb [expr {$yt + 0.6}] }
  }
  rect metal1 1.5 0.3 4.5 82.2
  rect metal1 163.5 0.3 167.5 82.2
  set g0 [core_sx $xr $tp 0]
  set g1 [core_sx $xr $tp $tn]
  foreach bus $buses {
    lassign $bus y1 y2 k
    if {$k eq "M"} {
      rect metal1 $g0 [expr {$y1 + 0.18}] $g1 $y2
      set rx [core_sx $xref $tp 0]
      rect metal1 [expr {$rx - 0.13}] $y1 [expr {$rx + $tp + 0.13}] $y2
      set y1 [expr {$y1 + 0.2}]
    } else {
      rect metal1 $g0 $y1 $g1 $y2
    }
    rect via1 [expr {$g0 + 0.3}] [expr {$y1 + 0.08}] [expr {$g0 + 3.0}] [expr {$y2 - 0.08}]
    rect metal2 6.0 [expr {$y1 + 0.08}] [expr {$g0 + 3.3}] [expr {$y2 - 0.08}]
  }
  rect metal2 6.0 [expr {[lindex $buses 0 0] + 0.03}] 9.0 141.0
  set y0 [lindex $rows 0 0]
  rect metal3 169.0 [expr {$y0 + 0.4}] 173.0 91.2
  rect metal3 174.5 [expr {$y0 + 3.7}] 178.5 94.75
  rect via1 20.0 0.35 140.0 0.95
  via 2 3 20.0 0.35 140.0 1.95

  # input pair
  set pp 0.83
  set xPR 166.0
  set pn [sz pair_pieces]
  set wp -0.54
  foreach nf $pn { set wp [expr {$wp + $nf * $pp + 0.3 + 0.54}] }
  set xP [expr {$xPR - $wp}]
  set yL 88.0
  set yU [expr {$yL + 12.74}]
  set px {}
  set x $xP
  foreach nf $pn { lappend px $x; set x [expr {$x + $nf * $pp + 0.84}] }
  # drain bands of each row (outp, then outn) and the x at which each output leaves the pair
  lassign [szd out_bands {0.55 1.75 2.05 3.25 7.55 8.75 9.05 10.2}] l1 l2 l3 l4 u1 u2 u3 u4
  set bands(L) [list outp $l1 $l2 outn $l3 $l4 src_n 3.6 6.75 src_p 7.1 10.2]
  set bands(U) [list src_p 0.55 3.7 src_n 4.05 7.2 outp $u1 $u2 outn $u3 $u4]
  lassign [szd out_x {107.0 100.0}] xop xon
  set dev(A) {outn src_p}
  set dev(B) {outp src_n}
  foreach r {L U} y [list $yL $yU] order {{B A B} {A B A}} {
    foreach nm {outp outn src_n src_p} { set by($nm) {} }
    foreach {nm b1 b2} $bands($r) { set by($nm) [list [expr {$y + $b1}] [expr {$y + $b2}]] }
    for {set i 0} {$i < 5} {incr i} {
      set x [lindex $px $i]
      set nf [lindex $pn $i]
      if {$i == 0 || $i == 4} {
        core_nmos xdp$r$i $x $y 10 0.45 1
        rect metal1 $x [expr {$y + 0.07}] [expr {$x + 1.13}] [expr {$y + 10.67}]
        if {$i == 0} { rect metal1 [expr {$x - 1.5}] [expr {$y + 4}] $x [expr {$y + 6}]
        } else { rect metal1 [expr {$x + 1.13}] [expr {$y + 4}] [expr {$x + 2.2}] [expr {$y + 6}] }
        continue
      }
      set d [lindex $order [expr {$i - 1}]]
      core_nmos xp$r$i $x $y 10 0.45 $nf
      lassign $dev($d) dn sn
      for {set s 0} {$s <= $nf} {incr s} {
        set sx [core_sx $x $pp $s]
        set net [expr {$s % 2 == 0 ? $dn : $sn}]
        lassign $by($net) b1 b2
        rect via1 [expr {$sx - 0.13}] [expr {$b1 + 0.05}] [expr {$sx + 0.13}] [expr {$b2 - 0.05}]
      }
      set gx1 [core_sx $x $pp 0]
      set gx2 [core_sx $x $pp $nf]
      if {$d eq "A" && $r eq "U"} {
        rect metal1 $gx1 [expr {$y + 10.51}] $gx2 [expr {$y + 11.4}]
        rect via1 $gx1 [expr {$y + 10.95}] $gx2 [expr {$y + 11.35}]
      } elseif {$d eq "A"} {
        rect metal1 $gx1 [expr {$y - 0.9}] $gx2 [expr {$y + 0.23}]
        rect via1 $gx1 [expr {$y - 0.85}] $gx2 [expr {$y - 0.25}]
      } elseif {$r eq "L"} {
        rect metal1 $gx1 [expr {$y + 10.51}] $gx2 [expr {$y + 11.4}]
        rect via1 $gx1 [expr {$y + 10.95}] $gx2 [expr {$y + 11.35}]
      } else {
        rect metal1 $gx1 [expr {$y - 0.66}] $gx2 [expr {$y + 0.23}]
        rect via1 $gx1 [expr {$y - 0.6}] $gx2 [expr {$y - 0.2}]
      }
    }
    foreach nm {outp outn} xl [list $xop $xon] {
      lassign $by($nm) b1 b2
      rect metal2 $xl $b1 [expr {$xPR - 1.0}] $b2
      rect via2 [expr {$xl + 0.2}] $b1 [expr {$xl + [sz out_w] - 0.2}] $b2
    }
    lassign $by(src_p) b1 b2
    via 2 3 [expr {$xP + 0.5}] $b1 173.0 $b2
    lassign $by(src_n) b1 b2
    via 2 3 [expr {$xP + 0.5}] $b1 168.6 $b2
    if {$r eq "L"} { rect metal3 168.6 $b1 178.5 $b2 } else { rect metal2 168.6 $b1 178.5 $b2; rect metal3 168.6 $b1 185.0 $b2 }
    rect via2 174.5 $b1 178.5 $b2
  }
  set gL1 [core_sx [lindex $px 1] $pp 0]
  set gL2 [core_sx [lindex $px 3] $pp [lindex $pn 3]]
  set gA [core_sx [lindex $px 2] $pp [lindex $pn 2]]
  rect metal2 94.0 [expr {$yL - 0.9}] $gA [expr {$yL - 0.2}]
  rect metal2 94.0 [expr {$yU + 10.9}] $gL2 [expr {$yU + 11.9}]
  rect metal2 88.0 [expr {$yL + 10.9}] $gL2 [expr {$yL + 12.59}]
  # substrate ties on three sides of the pair: up both ends from the top tie and across the top,
  # under the neutralisation tracks, so that no part of the pair is over 20 um from a tie
  # (rule LU.b; the middle of the gain stage's top row lies 24 um from the ends and the tie under
  # the rows)
  rect metal1 [expr {$xP - 1.5}] 81.0 [expr {$xP - 0.7}] [expr {$yU + 12.6}]
  rect metal1 [expr {$xPR + 0.7}] 81.0 [expr {$xPR + 1.5}] [expr {$yU + 12.6}]
  rect metal1 [expr {$xP - 1.5}] [expr {$yU + 12.0}] [expr {$xPR + 1.5}] [expr {$yU + 12.6}]
  core_ptap [expr {$xP - 1.4}] [expr {$yL - 1.2}] [expr {$xP - 0.8}] [expr {$yU + 12.5}]
  core_ptap [expr {$xPR + 0.8}] [expr {$yL - 1.2}] [expr {$xPR + 1.4}] [expr {$yU + 12.5}]
  core_ptap [expr {$xP - 1.4}] [expr {$yU + 12.1}] [expr {$xPR + 1.4}] [expr {$yU + 12.5}]

  # source nodes
  via 2 3 [expr {$xPR + 0.2}] [expr {$yL + 7.1}] 173.0 [expr {$yU + 3.7}]
  rect metal2 169.0 89.0 173.0 [expr {$yU + 3.7}]
  rect via2 169.0 89.0 173.0 91.2
  rect metal3 173.0 [expr {$yL + 7.1}] 179.4 [expr {$yU + 3.7}]
  rect metal3 179.4 [expr {$yL + 5.0}] 181.0 [expr {$yU + 2.5}]
  rect metal2 174.5 [expr {$yL + 3.6}] 178.5 [expr {$yU + 7.2}]
  rect metal3 174.5 [expr {$yU + 4.05}] 185.0 [expr {$yU + 14.05}]

  # loads
  # the top heads stay at the vdd strap; the bottom heads move by the loads' length against 46 um
  set dy [expr {46.0 - [sz load_l]}]
  set r [place sg13g2::rppd xrl 74.0 [expr {88.5 + $dy}] w 2 l [sz load_l] bar 0 nx 4]
  set rp [dict get $r pins]
  foreach i {0 3} {
    set hx [lindex [dict get $rp R1_$i] 0]
    rect metal1 [expr {$hx - 0.93}] 136.4 [expr {$hx + 0.93}] 137.4
    rect metal2 [expr {$hx - 0.93}] 135.5 [expr {$hx + 0.93}] 137.4
    rect via1 [expr {$hx - 0.9}] 136.8 [expr {$hx + 0.9}] 137.35
    rect metal1 [expr {$hx - 0.93}] [expr {87.6 + $dy}] [expr {$hx + 0.93}] [expr {88.6 + $dy}]
    rect metal2 [expr {$hx - 0.93}] [expr {87.6 + $dy}] [expr {$hx + 0.93}] [expr {89.4 + $dy}]
    rect via1 [expr {$hx - 0.9}] [expr {87.65 + $dy}] [expr {$hx + 0.9}] [expr {88.2 + $dy}]
  }
  foreach i {1 2} {
    set hx [lindex [dict get $rp R1_$i] 0]
    rect metal2 [expr {$hx - 0.93}] 135.5 [expr {$hx + 0.93}] 138.6
    rect via2 [expr {$hx - 0.9}] 137.9 [expr {$hx + 0.9}] 138.55
  }
  rect metal3 [expr {[lindex [dict get $rp R1_1] 0] - 0.93}] 137.85 [expr {[lindex [dict get $rp R1_2] 0] + 0.93}] 141.0
  set h1 [lindex [dict get $rp R2_1] 0]
  set h2 [lindex [dict get $rp R2_2] 0]
  # output straps: the lower one belongs to the head whose riser does not cross the other strap
  # long risers (loads reaching under the tie) are narrow and their straps 2 um apart, which keeps
  # the coupling between outp and outn small
  if {$dy >= 0} {
    set sp {84.0 85.0} ; set sn {85.5 86.4} ; set hr 0.93
  } else {
    set sp {85.5 86.4} ; set sn {82.6 83.5} ; set hr 0.4
  }
  lassign $sp p1 p2
  lassign $sn n1 n2
  rect metal2 [expr {$h1 - $hr}] [expr {$dy >= 0 ? $p1 : $p2}] [expr {$h1 + $hr}] [expr {89.4 + $dy}]
  set ow [sz out_w]
  rect metal2 [expr {$h1 - 0.93}] $p1 [expr {$xop + $ow}] $p2
  rect metal2 [expr {$h2 - $hr}] [expr {$dy >= 0 ? $n1 : $n2}] [expr {$h2 + $hr}] [expr {89.4 + $dy}]
  rect metal2 [expr {$h2 - 0.93}] $n1 [expr {$xon + $ow}] $n2
  # the loads' guard ring to the top tie: from below, or through its left side where the ring
  # reaches under the tie
  if {$dy >= 0} {
    rect metal1 78.0 81.0 80.5 [expr {88.5 + $dy}]
  } else {
    rect metal1 72.0 81.0 74.2 82.2
  }

  # outputs and gates: each output's riser joins its strap, its drain bands in both pair
  # rows and its neutralisation cmim's track, and ends at its metal4 track under the
  # pair's foot (outn at 80.3 um, outp at 84.2 um), where the stage takes it out to the right
  set tp [expr {[sz neutral] ? 114.6 : $yU + $u2}]
  set tn [expr {[sz neutral] ? 116.5 : $yU + $u4}]
  rect metal3 $xop [expr {min($p1, 84.2)}] [expr {$xop + $ow}] $tp
  rect metal3 $xon 80.3 [expr {$xon + $ow}] $tn
  via 3 4 $xop 84.2 [expr {$xop + $ow}] 86.2
  via 3 4 $xon 80.3 [expr {$xon + $ow}] 82.3
  rect via2 [expr {$xop + 0.2}] [expr {$p1 + 0.05}] [expr {$xop - 0.2 + $ow}] [expr {$p2 - 0.05}]
  rect via2 [expr {$xon + 0.2}] [expr {$n1 + 0.05}] [expr {$xon - 0.2 + $ow}] [expr {$n2 - 0.05}]
  set gtop [expr {[sz neutral] ? 120.3 : $yU + 12.2}]
  rect metal3 94.0 [expr {$yL - 1.6}] 97.0 $gtop
  rect metal3 0.0 [expr {$yL - 1.6}] 97.0 [expr {$yL + 0.9}]
  rect via2 94.2 [expr {$yL - 0.9}] 96.8 [expr {$yL - 0.2}]
  rect via2 94.2 [expr {$yU + 10.9}] 96.8 [expr {$yU + 11.9}]
  rect metal3 88.0 [expr {$yL + 10.4}] 91.0 [expr {[sz neutral] ? 120.3 : $yL + 12.9}]
  rect metal3 0.0 [expr {$yL + 10.4}] 91.0 [expr {$yL + 12.9}]
  rect via2 88.2 [expr {$yL + 10.9}] 90.8 [expr {$yL + 12.59}]

  # neutralisation cmim
  if {[sz neutral]} { core_neutral $xP $xPR }

  # reference cmim
  place sg13g2::cap_cmim xcref 15.0 91.0 w 18 l 18
  via 1 5 16.0 91.05 20.0 91.5
  rect metal1 16.0 81.0 20.0 91.5
  core_topc 15.0 93.0 15.0 97.0 left
  rect metal2 6.0 93.0 15.0 97.0

  # pins
  pin vss metal3 20.0 0.0 140.0 2.3
  pin src_p metal3 181.0 [expr {$yL + 5.0}] 185.0 [expr {$yU + 2.5}]
  pin src_n metal3 181.0 [expr {$yU + 4.05}] 185.0 [expr {$yU + 14.05}]
  pin outp metal4 $xop 84.2 [expr {$xop + $ow}] 86.2
  pin outn metal4 $xon 80.3 [expr {$xon + $ow}] 82.3
  pin vdd metal3 [expr {[lindex [dict get $rp R1_1] 0] - 0.93}] 138.6 [expr {[lindex [dict get $rp R1_2] 0] + 0.93}] 141.0
  via 2 3 6.0 138.6 9.0 141.0
  pin ibias metal3 4.5 138.5 10.5 141.0
  via 2 3 6.0 40.0 9.0 44.0
  pin ibias metal3 0.0 40.0 9.0 44.0
  pin inp metal3 0.0 [expr {$yL - 1.6}] 3.0 [expr {$yL + 0.9}]
  pin inn metal3 0.0 [expr {$yL + 10.4}] 3.0 [expr {$yL + 12.9}]
}
