drc off
snap internal
source lib.tcl

load bias -silent
set ::edit_cell bias

proc pin_xy {dev name} { dict get [dict get $dev pins] $name }

proc ptap {x1 y1 x2 y2} {
  rect psd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
  rect psc $x1 $y1 $x2 $y2
  rect metal1 $x1 $y1 $x2 $y2
}

# routing channel: one Metal3 track a net, Metal2 risers from the devices above and the
# capacitors below, each ending on its own track through a Via2
set XMAX 168.0
set tracks {vss vcm1 vcm2 vref vcmo_tap vcmo vdd pgate pcas nmid_cp nmid ngate ibias}
set i 0
foreach net $tracks {
  set ty($net) [expr {2.0 + 2.0 * $i}]
  rect metal3 0 [expr {$ty($net) - 0.7}] $XMAX [expr {$ty($net) + 0.7}]
  incr i
}
set ::risers {}

# a riser w wide from (x, y) to the net's track; risers of different nets must not meet
proc riser {net x y {w 0.5}} {
  global ty
  set t $ty($net)
  set h [expr {$w / 2.0}]
  if {$y > $t} { set y1 [expr {$t - 0.5}]; set y2 $y } else { set y1 $y; set y2 [expr {$t + 0.5}] }
  foreach r $::risers {
    lassign $r n2 x2 a2 b2 w2
    if {$n2 ne $net && abs($x2 - $x) < ($w + $w2) / 2.0 + 0.25 && $a2 < $y2 + 0.3 && $b2 > $y1 - 0.3} {
      error "riser $net at x=$x meets riser $n2 at x=$x2"
    }
  }
  lappend ::risers [list $net $x $y1 $y2 $w]
  rect metal2 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
  rect via2 [expr {$x - $h + 0.05}] [expr {$t - 0.35}] [expr {$x + $h - 0.05}] [expr {$t + 0.35}]
}

# Via1 onto a 0.26 um source/drain strip at (x, y)
proc stripvia {x y} {
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.5}] [expr {$x + 0.13}] [expr {$y + 0.5}]
}

# an rppd head at (x, y) taken to Metal2, the pad grown away from the body (dir 1 up, -1 down)
proc headvia {x y dir} {
  if {$dir > 0} { set a [expr {$y - 0.08}]; set b [expr {$y + 0.45}] } else { set a [expr {$y - 0.45}]; set b [expr {$y + 0.08}] }
  rect metal1 [expr {$x - 0.3}] $a [expr {$x + 0.3}] $b
  rect metal2 [expr {$x - 0.3}] $a [expr {$x + 0.3}] $b
  rect via1 [expr {$x - 0.18}] [expr {$a + 0.08}] [expr {$x + 0.18}] [expr {$b - 0.08}]
}

# cmim top plate: TopMetal1 over the plate's edge at y onto a Metal5 island beside the bottom
# plate (above it, dir 1, or below, dir -1), stacked down to Metal2; returns the island, 0.25 um
# from the plate, which is wider than 0.39 um (rule M5.e: 0.24 um beside a wide line)
proc plate {x1 x2 y dir} {
  if {$dir > 0} {
    rect metal6 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.3}]
    set ib [list $x1 [expr {$y + 0.25}] $x2 [expr {$y + 1.3}]]
    rect via5 [expr {$x1 + 0.3}] [expr {$y + 0.31}] [expr {$x2 - 0.3}] [expr {$y + 0.95}]
  } else {
    rect metal6 $x1 [expr {$y - 1.3}] $x2 [expr {$y + 1.0}]
    set ib [list $x1 [expr {$y - 1.3}] $x2 [expr {$y - 0.25}]]
    rect via5 [expr {$x1 + 0.3}] [expr {$y - 0.95}] [expr {$x2 - 0.3}] [expr {$y - 0.31}]
  }
  via 2 5 {*}$ib
  return $ib
}

set ytop 34.0

# substrate taps under the nmos reference and the divider
rect metal1 2.0 30.0 28.0 31.2
ptap 2.3 30.3 27.7 30.9
rect metal1 86.0 30.0 [expr {$XMAX - 2.0}] 31.2
ptap 86.3 30.3 [expr {$XMAX - 2.3}] 30.9
via 1 2 2.5 30.1 3.5 31.1
riser vss 3.0 30.6
via 1 2 86.5 30.1 87.5 31.1
riser vss 87.0 30.6

# nmos reference: self-biased cascode, four 4 um x 1 um devices, gate bars at the bottom
set nref {
  {xmn_cas 6.0 ngate ibias nmid}
  {xmn_ref 12.0 nmid ngate vss}
  {xmn_ccp 18.0 pcas ibias nmid_cp}
  {xmn_cp 24.0 nmid_cp ngate vss}
}
foreach d $nref {
  lassign $d name x dn gn sn
  set r [place sg13g2::sg13_hv_nmos $name $x $ytop w 4 l 1 nf 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 0 botc 1]
  lassign [pin_xy $r D] xd yc
  set xs [lindex [pin_xy $r S] 0]
  set yg [lindex [pin_xy $r G] 1]
  stripvia $xd $yc
  riser $dn $xd $yc
  stripvia $xs $yc
  riser $sn $xs $yc
  rect metal1 [expr {$xd - 1.3}] [expr {$yg - 0.5}] [expr {$xd + 0.2}] [expr {$yg + 0.08}]
  rect via1 [expr {$xd - 1.2}] [expr {$yg - 0.42}] [expr {$xd - 0.8}] [expr {$yg - 0.02}]
  riser $gn [expr {$xd - 1.0}] [expr {$yg - 0.2}]
}

# the two 26 kohm references, straight, beside the decoupling capacitors under the channel: the top
# head rises to its track, the bottom head along the resistor
foreach {name x nb nt} {xrn_ref 125.0 ibias ngate xrp_ref 130.0 pgate pcas} {
  set r [place sg13g2::rppd $name $x -55.0 w 0.5 l 50 bar 0 guard 0 vias 0]
  lassign [pin_xy $r R2] rx hb
  set ht [lindex [pin_xy $r R1] 1]
  headvia $rx $ht 1
  riser $nt $rx [expr {$ht + 0.2}]
  rect metal1 [expr {$rx - 0.3}] [expr {$hb - 0.45}] [expr {$rx + 2.0}] [expr {$hb + 0.08}]
  headvia [expr {$rx + 1.7}] $hb -1
  riser $nb [expr {$rx + 1.7}] [expr {$hb - 0.2}]
}

# pmos mirror: one twelve-finger device (5 um x 2 um fingers), every even strip on vdd, the odd
# strips the drains of gs1 gs2 gs3, the reference diode, dcoc and buf; its cascodes above it,
# each two fingers (5 um x 1 um) with its source over its mirror drain
set xm 46.0
set ym [expr {$ytop + 3.0}]
set mir [place sg13g2::sg13_hv_pmos xmp $xm $ym w 5 l 2 nf 12 viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0]
lassign [pin_xy $mir D0] mx0 myc
set mg [lindex [pin_xy $mir G] 1]
set mp 2.38
set mxn [expr {$mx0 + 12 * $mp}]
set outs {gs1 gs2 gs3 dio dcoc buf}
# ntap row under the mirror (vdd), the nwell over the whole group
set yn1 [expr {$ytop - 0.3}]
set yn2 [expr {$ytop + 0.7}]
rect hvnsd [expr {$mx0 - 3.0}] $yn1 [expr {$mxn + 3.0}] $yn2
rect metal1 [expr {$mx0 - 3.0}] $yn1 [expr {$mxn + 3.0}] $yn2
rect hvnsc [expr {$mx0 - 2.8}] [expr {$yn1 + 0.2}] [expr {$mxn + 2.8}] [expr {$yn2 - 0.2}]
for {set k 0} {$k <= 12} {incr k 2} {
  set x [expr {$mx0 + $k * $mp}]
  rect metal1 [expr {$x - 0.13}] $yn2 [expr {$x + 0.13}] [expr {$myc - 1.0}]
}
via 1 2 [expr {$mxn + 1.5}] $yn1 [expr {$mxn + 2.5}] $yn2
riser vdd [expr {$mxn + 2.0}] [expr {$ytop + 0.2}]

set yc0 [expr {$mg + 4.2}]
set casg {}
for {set j 0} {$j < 6} {incr j} {
  set xs [expr {$mx0 + (2 * $j + 1) * $mp}]
  set c [place sg13g2::sg13_hv_pmos xmc$j [expr {$xs - 2.15}] $yc0 w 5 l 1 nf 2 viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0]
  lassign [pin_xy $c S1] cxs cyc
  if {abs($cxs - $xs) > 0.001} { error "cascode $j source at $cxs, its mirror drain at $xs" }
  set cg [lindex [pin_xy $c G] 1]
  lappend casg $cg
  # mirror drain up to the cascode source
  stripvia $xs $myc
  stripvia $xs $cyc
  rect metal2 [expr {$xs - 0.25}] [expr {$myc - 0.5}] [expr {$xs + 0.25}] [expr {$cyc + 0.5}]
  # the cascode's two drains joined under it
  set yb2 [expr {$cyc - 2.73}]
  set yb1 [expr {$yb2 - 0.5}]
  rect metal1 [expr {$xs - 1.51}] $yb1 [expr {$xs + 1.51}] $yb2
  foreach x [list [expr {$xs - 1.38}] [expr {$xs + 1.38}]] {
    rect metal1 [expr {$x - 0.13}] $yb2 [expr {$x + 0.13}] [expr {$cyc - 1.0}]
  }
  set o [lindex $outs $j]
  if {$o eq "dio"} {
    # the reference cascode's drain is pgate: down to the mirror's gate bar
    rect metal1 [expr {$xs - 1.51}] [expr {$mg - 0.08}] [expr {$xs - 1.25}] $yb2
  } else {
    set xo [expr {$xs - 1.38}]
    rect via1 [expr {$xo - 0.13}] [expr {$yb1 + 0.05}] [expr {$xo + 0.13}] [expr {$yb2 - 0.05}]
    set ib_x($o) $xo
    set ib_y($o) $yb1
  }
}
set cg [lindex $casg 0]
set cx1 [expr {$mx0 - 0.2}]
set cx2 [expr {$mxn + 0.2}]
rect metal1 [expr {$cx1 - 3.5}] [expr {$cg - 0.08}] $cx2 [expr {$cg + 0.08}]
set ctop [expr {$cg + 2.0}]
foreach o {gs1 gs2 gs3 dcoc buf} {
  rect metal2 [expr {$ib_x($o) - 0.25}] $ib_y($o) [expr {$ib_x($o) + 0.25}] [expr {$ctop + 2.0}]
}
# pgate and pcas leave at the left
rect metal1 [expr {$cx1 - 2.0}] [expr {$mg - 0.08}] [expr {$mx0 + 0.1}] [expr {$mg + 0.08}]
rect metal1 [expr {$cx1 - 2.0}] [expr {$mg - 0.4}] [expr {$cx1 - 1.0}] [expr {$mg + 0.08}]
rect via1 [expr {$cx1 - 1.85}] [expr {$mg - 0.35}] [expr {$cx1 - 1.15}] [expr {$mg + 0.03}]
riser pgate [expr {$cx1 - 1.5}] [expr {$mg - 0.2}]
rect metal1 [expr {$cx1 - 3.5}] [expr {$cg - 0.08}] [expr {$cx1 - 2.5}] [expr {$cg + 0.4}]
rect via1 [expr {$cx1 - 3.35}] [expr {$cg - 0.03}] [expr {$cx1 - 2.65}] [expr {$cg + 0.35}]
riser pcas [expr {$cx1 - 3.0}] [expr {$cg + 0.1}]
rect nwell [expr {$mx0 - 3.7}] [expr {$yn1 - 0.7}] [expr {$mxn + 3.7}] [expr {$cg + 1.2}]

# reference divider: fifteen 10.6 kohm units and a dummy at each end in one row, joined head to
# head, top and bottom in turn; each dummy's heads on vss
set xd0 88.0
set dp 3.0
for {set i 0} {$i <= 16} {incr i} {
  set r [place sg13g2::rppd xrd$i [expr {$xd0 + $i * $dp}] $ytop w 0.5 l 20 bar 0 guard 0 vias 0]
  lassign [pin_xy $r R2] hx($i) hb
  set ht [lindex [pin_xy $r R1] 1]
}
proc joint {a b y dir} {
  global hx
  if {$dir > 0} { set y1 [expr {$y - 0.08}]; set y2 [expr {$y + 0.4}] } else { set y1 [expr {$y - 0.4}]; set y2 [expr {$y + 0.08}] }
  rect metal1 [expr {$hx($a) - 0.23}] $y1 [expr {$hx($b) + 0.23}] $y2
}
for {set n 1} {$n <= 14} {incr n} {
  if {$n % 2 == 1} { joint $n [expr {$n + 1}] $ht 1 } else { joint $n [expr {$n + 1}] $hb -1 }
}
joint 15 16 $ht 1
foreach i {0 16} {
  headvia $hx($i) $hb -1
  headvia $hx($i) $ht 1
  rect metal2 [expr {$hx($i) - 0.3}] $hb [expr {$hx($i) + 0.3}] $ht
  riser vss $hx($i) [expr {$hb - 0.2}]
}
# the chain's ends and taps: three Via1 cuts on a joint (or on a bar from the vdd head), then a
# 0.8 um riser midway between units n and n + 1 (node 15 is vss)
rect metal1 [expr {$hx(1) - 0.23}] [expr {$hb - 0.4}] [expr {$hx(1) + 2.23}] [expr {$hb + 0.08}]
foreach {n net dir} {0 vdd -1 4 vcmo_tap -1 5 vcm1 1 6 vcm2 -1 8 vref -1 15 vss 1} {
  set x [expr {$n == 0 ? $hx(1) + $dp / 2.0 : $hx($n) + $dp / 2.0}]
  set y [expr {$dir > 0 ? $ht : $hb}]
  if {$dir > 0} { set a [expr {$y - 0.08}]; set b [expr {$y + 0.45}] } else { set a [expr {$y - 0.45}]; set b [expr {$y + 0.08}] }
  rect metal1 [expr {$x - 0.7}] $a [expr {$x + 0.7}] $b
  rect via1 [expr {$x - 0.6}] [expr {$a + 0.08}] [expr {$x + 0.6}] [expr {$b - 0.08}]
  riser $net $x [expr {($a + $b) / 2.0}] 0.8
}

# vcmo isolation resistor beside the divider
set xv [expr {$xd0 + 17 * $dp + 2.0}]
set r [place sg13g2::rppd xr_vcmo $xv $ytop w 1 l 4 bar 0 guard 0 vias 0]
lassign [pin_xy $r R2] vx vb
set vt [lindex [pin_xy $r R1] 1]
headvia $vx $vb -1
riser vcmo_tap $vx [expr {$vb - 0.2}]
rect metal1 [expr {$vx - 0.3}] [expr {$vt - 0.08}] [expr {$vx + 2.0}] [expr {$vt + 0.45}]
headvia [expr {$vx + 1.7}] $vt 1
riser vcmo [expr {$vx + 1.7}] [expr {$vt + 0.2}]

# gate decap on pgate, its bottom plate on vdd
set xc [expr {$xv + 6.0}]
place sg13g2::cap_cmim xcd_pd $xc [expr {$ytop + 2.0}] w 10 l 10
set yc [expr {$ytop + 2.0}]
set ib [plate [expr {$xc + 3.7}] [expr {$xc + 7.5}] $yc -1]
riser pgate [expr {$xc + 5.6}] [lindex $ib 1]
rect metal5 [expr {$xc + 11.0}] [expr {$yc + 1.0}] [expr {$xc + 13.5}] [expr {$yc + 4.0}]
via 2 5 [expr {$xc + 11.5}] [expr {$yc + 1.2}] [expr {$xc + 13.3}] [expr {$yc + 3.0}]
riser vdd [expr {$xc + 12.4}] [expr {$yc + 1.5}]

# decoupling cmim: four 25 um units a column for vcm1, vcm2 and vref, the vcmo unit in a fourth;
# each column's top plates joined by a TopMetal1 strap, every bottom plate on vss through Metal5
set cw 26.2
set cgap 3.0
set ytc -3.0
set cols {{vcm1 3.0 4 25} {vcm2 34.0 4 25} {vref 65.0 4 25} {vcmo_tap 96.0 1 26}}
foreach col $cols {
  lassign $col net x0 n s
  set w [expr {$s + 1.2}]
  for {set k 0} {$k < $n} {incr k} {
    set yb [expr {$ytc - ($k + 1) * $w - $k * $cgap}]
    place sg13g2::cap_cmim xcd_${net}_$k $x0 $yb w $s l $s
    if {$k > 0} {
      rect metal5 [expr {$x0 + 2.0}] [expr {$yb + $w}] [expr {$x0 + 7.0}] [expr {$yb + $w + $cgap}]
    }
  }
  set xm5 [expr {$x0 + $w / 2.0}]
  rect metal6 [expr {$xm5 - 3.0}] [expr {$yb + $w / 2.0}] [expr {$xm5 + 3.0}] [expr {$ytc - 1.0}]
  set ib [plate [expr {$xm5 - 1.9}] [expr {$xm5 + 1.9}] $ytc 1]
  riser $net $xm5 [lindex $ib 3]
}
# bottom plates joined between the columns in the top row, and down to the vss track
foreach {xa xb} {29.2 34.0 60.2 65.0 91.2 96.0} {
  rect metal5 $xa [expr {$ytc - 20.0}] $xb [expr {$ytc - 8.0}]
}
via 2 5 29.6 [expr {$ytc - 19.5}] 33.6 [expr {$ytc - 16.5}]
riser vss 31.6 [expr {$ytc - 18.0}]

# ports: every current output at the top of the mirror, ibias at the channel's left end
foreach o {gs1 gs2 gs3 dcoc buf} {
  pin ib_$o metal2 [expr {$ib_x($o) - 0.25}] $ctop [expr {$ib_x($o) + 0.25}] [expr {$ctop + 2.0}]
}
# (the supplies and the divider's outputs at the right end, next to the divider)
pin ibias metal3 0 [expr {$ty(ibias) - 0.7}] 2.0 [expr {$ty(ibias) + 0.7}]
foreach net {vss vcm1 vcm2 vref vcmo vdd} {
  pin $net metal3 [expr {$XMAX - 2.0}] [expr {$ty($net) - 0.7}] $XMAX [expr {$ty($net) + 0.7}]
}

select top cell
gds write ../build/layout/bias.raw.gds
quit -noprompt
