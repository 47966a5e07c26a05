# ntap ring 1 um wide (NBL.a), nwell 0.7 um beyond it
proc cmfb_ring {x1 y1 x2 y2} {
  rect nwell [expr {$x1-0.7}] [expr {$y1-0.7}] [expr {$x2+0.7}] [expr {$y2+0.7}]
  foreach r [list [list $x1 $y1 $x2 [expr {$y1+1}]] [list $x1 [expr {$y2-1}] $x2 $y2] \
      [list $x1 $y1 [expr {$x1+1}] $y2] [list [expr {$x2-1}] $y1 $x2 $y2]] {
    rect hvnsd {*}$r
    rect metal1 {*}$r
    lassign $r a b c d
    rect hvnsc [expr {$a+0.2}] [expr {$b+0.2}] [expr {$c-0.2}] [expr {$d-0.2}]
  }
}

# x of strip k of a mos placed by place (first strip at its D0 or D label)
proc cmfb_sx {dev l k} {
  set p [dict get $dev pins]
  if {[dict exists $p D0]} {set x0 [lindex [dict get $p D0] 0]} else {set x0 [lindex [dict get $p D] 0]}
  return [expr {$x0 + $k*($l + 0.38)}]
}

proc cmfb_pin {dev name} {
  return [dict get [dict get $dev pins] $name]
}

# strip at x to metal2 between y1 and y2
proc cmfb_tie {x y1 y2} {
  rect metal1 [expr {$x-0.25}] $y1 [expr {$x+0.25}] $y2
  via 1 2 [expr {$x-0.2}] [expr {$y1+0.1}] [expr {$x+0.2}] [expr {$y2-0.1}]
}

# resistor head (the generator's metal2 pad) widened, or taken up to metal3 (hi 3)
proc cmfb_head {dev name hi {hw 0.45}} {
  lassign [cmfb_pin $dev $name] x y
  rect metal2 [expr {$x-$hw}] [expr {$y-0.22}] [expr {$x+$hw}] [expr {$y+0.22}]
  if {$hi == 3} {
    rect metal3 [expr {$x-$hw}] [expr {$y-0.22}] [expr {$x+$hw}] [expr {$y+0.22}]
    via 2 3 [expr {$x-$hw+0.07}] [expr {$y-0.145}] [expr {$x+$hw-0.07}] [expr {$y+0.145}]
  }
  return [list $x $y]
}

# cmim top plate over a metal5 island: island lower-left (x, y), 1.44 um square, stacked down to metal3
proc cmfb_island {x y} {
  rect metal5 $x $y [expr {$x+1.44}] [expr {$y+1.44}]
  set a [expr {$x+0.1}]; set b [expr {$y+0.1}]; set c [expr {$x+1.34}]; set d [expr {$y+1.34}]
  rect metal6 [expr {$a-0.42}] [expr {$b-0.42}] [expr {$c+0.42}] [expr {$d+0.42}]
  via 3 6 $a $b $c $d
}

proc draw_cmfb {} {
  set cell [sz cmfb_cell]
  load $cell -silent
  set ::edit_cell $cell
  set pm {viasrc 0 viadrn 0 viagate 0 conn_gates 1}

  # nwell rings
  cmfb_ring 0 48.5 62 74.98
  cmfb_ring 61 48.5 223 74.98
  via 1 3 0.5 74.18 222.5 74.78

  # pmos sources, a dummy finger at each row end
  set np [expr {[sz pmos_nf] + 2}]
  set pd {viasrc 0 viadrn 0 viagate 0 conn_gates 0}
  # the rows start at px; their drain buses reach the output risers at 158 and 216 um
  set px [sz pmos_x]
  set ra [place sg13g2::sg13_hv_pmos xmp_a $px 50.5 w 10 l 4 nf $np {*}$pd]
  set rb [place sg13g2::sg13_hv_pmos xmp_b $px 61.74 w 10 l 4 nf $np {*}$pd]
  # drain buses: the middle one (outp) and the one on the gate side (outn), at these offsets
  # from the row's centre
  lassign [szd pmos_bus {-1.35 1.35 2.05 4.75}] pa pb na nb
  set obus {}
  foreach row [list $rb $ra] s {1 -1} swap {0 1} {
    set yc [lindex [cmfb_pin $row D0] 1]
    set bv [lsort -real [list [expr {$yc+$s*2.05}] [expr {$yc+$s*4.75}]]]
    set bp [lsort -real [list [expr {$yc+$s*$pa}] [expr {$yc+$s*$pb}]]]
    set bn [lsort -real [list [expr {$yc-$s*$na}] [expr {$yc-$s*$nb}]]]
    lappend obus $bp $bn
    foreach b [list $bv $bp $bn] x0 [list $px [expr {min($px, 158.4)}] $px] {
      rect metal2 [expr {$x0-0.4}] [lindex $b 0] 221.4 [lindex $b 1]
    }
    for {set k 0} {$k <= $np} {incr k} {
      if {$k % 2 == 1 || $k == 0 || $k == $np} {
        set b $bv
      } else {
        set j [expr {($k-2)/2 % 4}]
        if {($j == 0 || $j == 3) ^ $swap} {set b $bp} else {set b $bn}
      }
      cmfb_tie [cmfb_sx $ra 4 $k] {*}$b
    }
  }
  set yg1 [expr {[lindex [cmfb_pin $ra D0] 1] + 5.14}]
  set yg2 [expr {[lindex [cmfb_pin $rb D0] 1] - 5.14}]
  rect metal1 [expr {[cmfb_sx $ra 4 1]+0.21}] $yg1 [expr {[cmfb_sx $ra 4 [expr {$np-1}]]-0.21}] $yg2
  set x [cmfb_sx $ra 4 0]
  rect metal1 [expr {$x-0.13}] [expr {$yg1-0.24}] [expr {$x+0.5}] [expr {$yg2+0.24}]
  set x [cmfb_sx $ra 4 $np]
  rect metal1 [expr {$x-0.5}] [expr {$yg1-0.24}] [expr {$x+0.13}] [expr {$yg2+0.24}]

  # supply
  pin vdd metal3 -0.7 70 223.7 75.68
  via 2 3 62.8 70.1 221.2 72.0
  foreach x [sz pmos_straps] {
    rect metal3 $x 51.37 [expr {$x+3}] 70
    via 2 3 [expr {$x+0.1}] 51.47 [expr {$x+2.9}] 53.97
  }

  # outputs
  # risers ow wide: outp keeps its right edge at 163, outn its left edge at 216
  set ow [sz out_w]
  set xo [expr {163 - $ow}]
  set xn [expr {216 + $ow}]
  pin outp metal3 $xo 0 163 3
  rect metal3 $xo 0 163 68.5
  # each riser taken down to its drain buses (row b's, then row a's)
  lassign $obus bpb bnb bpa bna
  foreach b [list $bpa $bpb] {
    via 2 3 [expr {$xo+0.1}] [expr {[lindex $b 0]+0.1}] 162.9 [expr {min([lindex $b 1]-0.1, 68.4)}]
  }
  pin outn metal3 216 0 $xn 3
  rect metal3 216 0 $xn 65.3
  foreach b [list $bna $bnb] {
    via 2 3 216.1 [expr {[lindex $b 0]+0.1}] [expr {$xn-0.1}] [expr {min([lindex $b 1]-0.1, 65.2)}]
  }

  # second stage pmos
  set n5 [sz m5_nf]
  set m5 [place sg13g2::sg13_hv_pmos xm5 2 61.74 w 10 l 2 nf $n5 {*}$pm]
  set yc [lindex [cmfb_pin $m5 D0] 1]
  rect metal2 2.5 [expr {$yc+2.05}] 51 [expr {$yc+4.75}]
  rect metal2 2.5 [expr {$yc-4.75}] 51 [expr {$yc-1.36}]
  via 2 3 2.6 70.1 50.9 72.0
  for {set k 0} {$k <= $n5} {incr k} {
    if {$k % 2 == 0} {
      cmfb_tie [cmfb_sx $m5 2 $k] [expr {$yc+2.05}] [expr {$yc+4.75}]
    } else {
      cmfb_tie [cmfb_sx $m5 2 $k] [expr {$yc-4.75}] [expr {$yc-1.36}]
    }
  }
  set yt [expr {$yc-5.94}]
  rect metal1 [cmfb_sx $m5 2 0] $yt [cmfb_sx $m5 2 $n5] [expr {$yc-5.14}]
  via 1 3 9.23 [expr {$yt+0.14}] 9.83 [expr {$yt+0.64}]

  # mirror load
  set m34 [place sg13g2::sg13_hv_pmos xm34 8.76 50.5 w 2 l 2 nf 2 {*}$pm]
  set yc [lindex [cmfb_pin $m34 D0] 1]
  foreach k {0 1 2} { cmfb_tie [cmfb_sx $m34 2 $k] [expr {$yc-0.72}] [expr {$yc+0.68}] }
  set xx [cmfb_sx $m34 2 0]
  set xs [cmfb_sx $m34 2 1]
  set xd [cmfb_sx $m34 2 2]
  via 2 3 [expr {$xx-0.2}] [expr {$yc-0.62}] [expr {$xx+0.2}] [expr {$yc+0.58}]
  via 2 3 [expr {$xd-0.2}] [expr {$yc-0.62}] [expr {$xd+0.2}] [expr {$yc+0.58}]
  rect metal2 [expr {$xs-0.2}] [expr {$yc-0.62}] [expr {$xs+0.2}] 54.6
  via 2 3 [expr {$xs-0.2}] 54.0 [expr {$xs+0.2}] 54.5
  rect metal3 [expr {$xs-0.4}] 53.9 [expr {$xs+0.4}] 70
  set yt [expr {$yc+1.14}]
  rect metal1 $xx $yt $xd [expr {$yt+0.8}]
  via 1 2 [expr {$xd-0.3}] [expr {$yt+0.16}] [expr {$xd+0.3}] [expr {$yt+0.66}]
  rect metal2 [expr {$xd-0.2}] [expr {$yc-0.62}] [expr {$xd+0.2}] [expr {$yt+0.66}]

  # input pair and degeneration
  set rd2 [place sg13g2::rhigh xrd2 1 6 w 1 l 37 nx 2 bar 0]
  set rd1 [place sg13g2::rhigh xrd1 19.22 6 w 1 l 37 nx 2 bar 0]
  set m2 [place sg13g2::sg13_hv_nmos xm2 7 40 w 4 l 2 nf 1 {*}$pm]
  set m1 [place sg13g2::sg13_hv_nmos xm1 14.14 40 w 4 l 2 nf 1 {*}$pm]
  set yc [lindex [cmfb_pin $m2 D] 1]
  set s2 [cmfb_sx $m2 2 0]
  set xx [cmfb_sx $m2 2 1]
  set xd [cmfb_sx $m1 2 0]
  set s1 [cmfb_sx $m1 2 1]
  foreach x [list $xx $xd] {
    cmfb_tie $x [expr {$yc-1.17}] [expr {$yc+1.83}]
    via 2 3 [expr {$x-0.2}] [expr {$yc-1.07}] [expr {$x+0.2}] [expr {$yc+1.73}]
    rect metal3 [expr {$x-0.4}] [expr {$yc-1.17}] [expr {$x+0.4}] 52.8
  }
  rect metal3 [expr {$xx-0.4}] 52.8 [expr {$xx+0.4}] 62.06
  foreach x [list $s2 $s1] { cmfb_tie $x [expr {$yc+0.83}] [expr {$yc+1.93}] }
  lassign [cmfb_head $rd2 R1_1 2] hx hy
  rect metal2 [expr {$hx-0.45}] [expr {$yc+0.93}] [expr {$s2+0.2}] [expr {$hy+0.22}]
  lassign [cmfb_head $rd1 R1_0 2] hx hy
  rect metal2 [expr {$s1-0.2}] [expr {$yc+0.93}] [expr {$hx+0.45}] [expr {$hy+0.22}]
  lassign [cmfb_head $rd2 R1_0 2] ha hy
  lassign [cmfb_head $rd1 R1_1 2] hb hy
  rect metal2 [expr {$ha-0.45}] $hy [expr {$ha+0.45}] 46.6
  rect metal2 [expr {$hb-0.45}] $hy [expr {$hb+0.45}] 46.6
  rect metal2 [expr {$ha-0.45}] 46.0 [expr {$hb+0.45}] 46.6
  foreach r [list $rd2 $rd1] {
    lassign [cmfb_pin $r R2_0] xa ya
    lassign [cmfb_pin $r R2_1] xb ya
    rect metal1 $xa [expr {$ya-0.145}] $xb [expr {$ya+0.145}]
  }
  set yt [expr {$yc-2.94}]
  rect metal1 $s2 $yt $xx [expr {$yc-2.14}]
  rect metal1 $xd $yt $s1 [expr {$yc-2.14}]
  via 1 2 7.9 [expr {$yt+0.14}] 8.5 [expr {$yt+0.64}]
  rect metal2 7.9 3.0 8.5 [expr {$yt+0.64}]
  via 1 3 15.2 [expr {$yt+0.14}] 15.8 [expr {$yt+0.64}]
  pin vcm metal3 -0.7 37.5 2.5 40.1
  rect metal3 -0.7 [expr {$yt+0.04}] 15.9 [expr {$yt+0.74}]

  # first-stage tail
  lassign [sz mt1] wt lt
  set mt [place sg13g2::sg13_hv_nmos xmt1 5.56 20 w $wt l $lt nf 1 {*}$pm]
  set yc [lindex [cmfb_pin $mt D] 1]
  set xs [cmfb_sx $mt $lt 0]
  set xd [cmfb_sx $mt $lt 1]
  cmfb_tie $xd [expr {$yc-$wt/2.0+0.075}] [expr {$yc+$wt/2.0-0.075}]
  rect metal2 11.61 [expr {$yc-0.5}] [expr {$xd+0.2}] [expr {$yc+0.5}]
  rect metal2 11.61 [expr {$yc-0.5}] 12.21 46.6
  rect metal1 4.6 [expr {$yc-0.25}] [expr {$xs+0.13}] [expr {$yc+0.25}]
  set yt [expr {$yc-$wt/2.0-0.94}]
  rect metal1 $xs $yt $xd [expr {$yc-$wt/2.0-0.14}]
  set xg [expr {min(15.7, $xd-0.6)}]
  via 1 2 $xg [expr {$yt+0.14}] [expr {$xg+0.6}] [expr {$yt+0.64}]
  rect metal2 $xg 4.2 [expr {$xg+0.6}] [expr {$yt+0.64}]
  rect metal2 $xg 4.2 30.2 4.8

  # compensation and gate-isolation resistors
  set rz [place sg13g2::rppd xrz 24.5 29 w 0.5 l 7.47 bar 0]
  set rbk [place sg13g2::rppd xrbrk 24.5 41 w 2 l 2 bar 0]
  lassign [cmfb_head $rz R1 3] hx hy
  rect metal3 [expr {$hx-0.4}] [expr {$hy-0.22}] [expr {$hx+0.4}] 56.6
  rect metal2 9.13 56.0 [expr {$hx+0.4}] 56.6
  via 2 3 9.23 56.1 9.83 56.5
  via 2 3 [expr {$hx-0.3}] 56.1 [expr {$hx+0.3}] 56.5
  lassign [cmfb_head $rz R2 2] hx hy
  rect metal2 [expr {$hx-0.45}] [expr {$hy-0.22}] 92.9 [expr {$hy+0.22}]
  lassign [cmfb_head $rbk R1 2] hx hy
  rect metal2 [expr {$hx-0.45}] [expr {$hy-0.22}] 70.1 [expr {$hy+0.22}]
  rect metal3 68.6 [expr {$hy-0.22}] 70.1 62.15
  via 2 3 68.7 [expr {$hy-0.17}] 70.0 [expr {$hy+0.17}]
  if {$px == 63} {
    via 1 3 68.7 [expr {$yg1+0.19}] 70.0 [expr {$yg2-0.19}]
  } else {
    # the gate bus starts further right: reached in metal2 between the rows
    set gx [cmfb_sx $ra 4 1]
    via 2 3 68.7 [expr {$yg1+0.19}] 70.0 [expr {$yg2-0.19}]
    rect metal2 68.7 [expr {$yg1+0.19}] [expr {$gx+2.0}] [expr {$yg2-0.19}]
    via 1 2 [expr {$gx+0.5}] [expr {$yg1+0.19}] [expr {$gx+1.8}] [expr {$yg2-0.19}]
  }
  lassign [cmfb_head $rbk R2 2] hx hy
  rect metal2 [expr {$hx-0.45}] [expr {$hy-0.22}] 42.4 [expr {$hy+0.22}]
  via 2 3 41.7 [expr {$hy-0.17}] 42.3 [expr {$hy+0.17}]

  # second-stage sink
  lassign [sz m6] w6 l6 n6
  set h6 [expr {$w6/2.0}]
  set m6 [place sg13g2::sg13_hv_nmos xm6 31 6.2 w $w6 l $l6 nf $n6 {*}$pm botc 0]
  set yc [lindex [cmfb_pin $m6 D0] 1]
  rect metal2 31.5 [expr {$yc+0.045}] 154.6 [expr {$yc+$h6-0.13}]
  for {set k 0} {$k <= $n6} {incr k} {
    set x [cmfb_sx $m6 $l6 $k]
    if {$k % 2 == 0} {
      rect metal1 [expr {$x-0.13}] 1.0 [expr {$x+0.13}] [expr {$yc-$h6+0.175}]
    } else {
      cmfb_tie $x [expr {$yc+0.045}] [expr {$yc+$h6-0.13}]
    }
  }
  set yt [expr {$yc+$h6+0.14}]
  rect metal1 [cmfb_sx $m6 $l6 0] $yt [cmfb_sx $m6 $l6 $n6] [expr {$yt+0.8}]
  via 1 2 31.3 [expr {$yt+0.2}] 31.9 [expr {$yt+0.7}]
  rect metal2 29.6 [expr {$yt+0.2}] 31.9 [expr {$yt+0.7}]
  rect metal2 29.6 4.2 30.2 [expr {$yt+0.7}]
  rect metal3 41.6 [expr {$yc+0.045}] 42.4 66.0
  via 2 3 41.7 [expr {$yc+0.145}] 42.3 [expr {$yc+$h6-0.23}]
  via 2 3 41.7 62.71 42.3 65.9

  # compensation capacitor
  set xc {}
  for {set i 0} {$i < 4} {incr i} {
    set x [expr {31 + 31.19*$i}]
    lappend xc $x
    place sg13g2::cap_cmim xcc[expr {$i+1}] $x 16.0 w 27.35 l 27.35
  }
  foreach i {0 1 2} {
    set a [lindex $xc $i]; set b [lindex $xc [expr {$i+1}]]
    rect metal6 [expr {$a+27.0}] 29.2 [expr {$b+1.55}] 31.35
    if {$i == 1} {
      rect metal5 [expr {$a+28.55}] 16.0 $b 28.955
      rect metal5 [expr {$a+28.55}] 31.595 $b 44.55
    } else {
      rect metal5 [expr {$a+28.55}] 16.0 $b 44.55
    }
  }
  cmfb_island 91.34 29.555
  rect metal2 90.9 29.49 92.9 31.0
  via 2 3 91.44 29.655 92.68 30.895
  via 3 5 41.6 20.0 42.4 21.0

  # cm sense resistors: 16 pieces of 29 um each side, p on even bars, n on odd
  lassign [sz sense] ws ls
  set rs [place sg13g2::rppd xrs 165.5 13.5 w $ws l $ls nx 32 bar 0]
  # the heads' pads keep the metal2 space between neighbouring pieces
  set pitch [expr {[lindex [cmfb_pin $rs R1_1] 0] - [lindex [cmfb_pin $rs R1_0] 0]}]
  set hw [expr {min(0.45, floor(($pitch - 0.22) * 100) / 200.0)}]
  for {set i 0} {$i < 32} {incr i} {
    set hi [expr {$i % 2 ? 3 : 2}]
    cmfb_head $rs R1_$i $hi $hw
    cmfb_head $rs R2_$i $hi $hw
  }
  set yb [lindex [cmfb_pin $rs R2_0] 1]
  set ytp [lindex [cmfb_pin $rs R1_0] 1]
  for {set i 0} {$i < 30} {incr i} {
    set xa [lindex [cmfb_pin $rs R1_$i] 0]
    set xb [lindex [cmfb_pin $rs R1_[expr {$i+2}]] 0]
    switch [expr {$i % 4}] {
      0 {
        rect metal2 [expr {$xa-0.3}] $ytp [expr {$xa+0.3}] [expr {$ytp+1.19}]
        rect metal2 [expr {$xb-0.3}] $ytp [expr {$xb+0.3}] [expr {$ytp+1.19}]
        rect metal2 [expr {$xa-0.3}] [expr {$ytp+0.59}] [expr {$xb+0.3}] [expr {$ytp+1.19}]
      }
      1 { rect metal3 [expr {$xa-0.45}] [expr {$ytp-0.22}] [expr {$xb+0.45}] [expr {$ytp+0.22}] }
      2 {
        rect metal2 [expr {$xa-0.3}] [expr {$yb-1.61}] [expr {$xa+0.3}] $yb
        rect metal2 [expr {$xb-0.3}] [expr {$yb-1.61}] [expr {$xb+0.3}] $yb
        rect metal2 [expr {$xa-0.3}] [expr {$yb-1.61}] [expr {$xb+0.3}] [expr {$yb-1.01}]
      }
      3 { rect metal3 [expr {$xa-0.45}] [expr {$yb-0.22}] [expr {$xb+0.45}] [expr {$yb+0.22}] }
    }
  }
  set x [lindex [cmfb_pin $rs R2_0] 0]
  rect metal2 [expr {max(160.0, $xo)}] [expr {$yb-0.22}] $x [expr {$yb+0.22}]
  via 2 3 [expr {max(160.0, $xo)+0.1}] [expr {$yb-0.17}] 162.9 [expr {$yb+0.17}]
  set x [lindex [cmfb_pin $rs R2_1] 0]
  rect metal3 [expr {$x-0.45}] 11.6 [expr {$x+0.45}] $yb
  rect metal3 [expr {$x-0.45}] 11.6 $xn 12.2
  set xa [lindex [cmfb_pin $rs R2_30] 0]
  set xb [lindex [cmfb_pin $rs R2_31] 0]
  rect metal2 $xa [expr {$yb-0.22}] 212.0 [expr {$yb+0.22}]
  rect metal2 211.4 3.0 212.0 [expr {$yb+0.22}]

  # cm sense capacitors
  set cs [sz sense_c]
  place sg13g2::cap_cmim xcsp 166.2 5.0 w $cs l $cs
  cmfb_island 164.16 6.88
  rect metal3 162.9 6.98 164.36 8.22
  rect metal6 163.84 5.8 167.5 9.4
  via 2 5 168.4 7.2 169.2 8.0
  rect metal2 168.4 3.0 169.2 8.0
  place sg13g2::cap_cmim xcsn [expr {213.0 - $cs}] 5.0 w $cs l $cs
  cmfb_island 214.8 6.88
  rect metal6 213.0 5.8 216.66 9.4
  via 2 5 211.4 7.2 212.0 8.0

  # ground, bias and the cm line
  rect psd 0.5 0.8 222.5 2.3
  rect metal1 0.5 0.8 222.5 2.3
  rect psc 0.7 1.0 222.3 2.1
  rect metal2 7.9 3.0 212.0 3.6
  rect metal2 15.7 4.2 30.2 4.8
  pin ibias metal3 18.5 0 21.5 5.0
  via 2 3 18.6 4.3 21.4 4.7
  pin vss metal3 120 0 124 3
  via 1 3 120.2 1.0 123.8 2.1
  foreach r [list $rd2 $rd1] {
    lassign [cmfb_pin $r B] x y
    rect metal1 [expr {$x-0.3}] 2.0 [expr {$x+0.3}] [expr {$y+0.08}]
  }
  lassign [cmfb_pin $rz B] x y
  rect metal1 24.5 2.0 25.1 [expr {$y+0.08}]
  lassign [cmfb_pin $rbk B] x y
  rect metal1 24.42 38.4 24.8 [expr {$y+0.08}]
  lassign [cmfb_pin $rs B] x y
  foreach x {172 190 206} {
    rect metal1 $x 2.0 [expr {$x+0.6}] [expr {$y+0.08}]
  }
}
