drc off
snap internal
source lib.tcl
source dcoc_wire.tcl

load dcoc -silent
set ::edit_cell dcoc

# rows from the bottom: tap switches of the even taps and the nor (ch0 below, ch1 above),
# the two tracking strings and the nor's pull-up (ch1, ch2), tap switches of the odd taps
# (ch2, ch3), the ota with the aux pair (ch3, ch4), two rows of cmim units (ch4, ch5)
# the strings' nets lie on two tracks a channel (p and n) nearest the strings
chan ch0 0 21
chan ch1 28.5 42 down
chan ch2 148.5 160
chan ch3 166.5 202.5
chan ch4 242.5 267
chan ch5 300.5 313

# tracking strings
# p and n pieces alternate along one row, so that piece k of each string stands beside the
# other; the pieces stand upright, alternately joined at the top and at the bottom
set pieces {
  {sp1 sn1 101 sen sen_mid}
  {sp2 sn2 101 sen_mid rt0}
  {p1 n1 24.565 rt0 rt1} {p2 n2 27.575 rt1 rt2} {p3 n3 30.955 rt2 rt3} {p4 n4 34.745 rt3 rt4}
  {p5 n5 39 rt4 rt5} {p6 n6 43.77 rt5 rt6} {p7 n7 49.125 rt6 rt7} {p8 n8 55.13 rt7 rt8}
  {p9 n9 61.87 rt8 rt9} {p10 n10 69.435 rt9 rt10} {p11 n11 77.92 rt10 rt11}
  {p12 n12 87.44 rt11 rt12} {p13 n13 98.12 rt12 rt13}
  {p14a n14a 55 rt13 seg14_mid} {p14b n14b 55 seg14_mid rt14}
  {p15a n15a 61.725 rt14 seg15_mid} {p15b n15b 61.725 seg15_mid rt15}
}
# the sense pin at each string's outer end
set sense {p senp n senn}
# the pieces are centred on one line, so that the joints at both ends stay near their channels
set X0 12.0
set YM 95.5
set j 0
foreach pc $pieces {
  lassign $pc pn nn l a b
  foreach side {p n} nm [list $pn $nn] dx {0 4.5} {
    set x [expr {$X0 + 9.0 * $j + $dx}]
    if {$j % 2 == 0} { set top $b$side ; set bot $a$side } else { set top $a$side ; set bot $b$side }
    if {$bot eq "sen$side"} { set bot [dict get $sense $side] }
    foreach ch {ch1 ch2} { slot $ch $side [list $top $bot rt0$side] }
    res rhigh xr_$nm $x [expr {$YM - 0.99 - $l / 2.0}] 1 $l $top $bot ch2 ch1
  }
  incr j
}

# tap switches: switch k of each string beside its tap's piece, even taps under the row
# (gate contact at the bottom), odd taps and 14 above it
set swcol {0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 10 10 11 11 12 12 13 13 14 14 16 15 18}
foreach {k jc} $swcol {
  set sel [expr {$k == 0 ? "sel0" : "s3_$k"}]
  foreach side {p n} dx {0 4.5} nd {nm np} {
    set x [expr {$X0 + 9.0 * $jc + $dx + 1.2}]
    if {$k % 2 == 0 && $k < 14} {
      mos nmos xsw$side$k $x 23.0 2 0.45 1 [list rt$k$side $nd] $sel ch1 ch0 bottom
    } else {
      mos nmos xsw$side$k $x 162.5 2 0.45 1 [list rt$k$side $nd] $sel ch2 ch3
    }
  }
}
ptap ch1 8.0 250.0 26.8
ptap ch2 8.0 180.0 160.8

# tap-0 select: the pull-up string beside the tracking strings, the 15 nmos under it
set XP 185.0
set nodes {vdd pu1 pu2 pu3 pu4 pu5 pu6 pu7 sel0}
for {set i 0} {$i < 8} {incr i} {
  set a [lindex $nodes $i]
  set b [lindex $nodes [expr {$i + 1}]]
  if {$i % 2 == 0} { set top $b ; set bot $a } else { set top $a ; set bot $b }
  foreach ch {ch1 ch2} { slot $ch pu [lsearch -all -inline -glob [list $top $bot] pu*] }
  res rppd xrpu[expr {$i + 1}] [expr {$XP + 4.5 * $i}] [expr {$YM - 0.99 - 50.0}] 1 100 $top $bot ch2 ch1
}
for {set k 1} {$k <= 15} {incr k} {
  mos nmos xmnor$k [expr {$XP + 1.2 + 4.5 * ($k - 1)}] 23.0 1 0.45 1 {sel0 vss} s3_$k ch1 ch0 bottom
}

# aux pair and ota
# the aux pair with its tails, degeneration and loop breaks on the left; the ota kept together
# on the right, under its Cc units, so that its inner nets stay short
set YA 205.5
mos nmos xmt_int 5.0 $YA 7 1 1 {src_int vss} ibias ch3 ch4
mos nmos xmt_ref 8.0 $YA 7 1 1 {src_ref vss} ibias ch3 ch4
ptap ch3 4.0 11.0 203.5
# aux pair interdigitated ABABBABA between its degeneration halves
res rppd xrd_i1 13.0 $YA 1 31.3 deg_i src_int ch4 ch3
res rppd xrd_i2 17.5 $YA 1 31.3 deg_i deg_mid ch4 ch3
set i 0
foreach d {A B A B B A B A} {
  incr i
  if {$d eq "A"} {
    mos nmos xma_int$i [expr {20.5 + 2.5 * $i}] $YA 10 1 1 {corn src_int} vintg ch3 ch4
  } else {
    mos nmos xma_ref$i [expr {20.5 + 2.5 * $i}] $YA 10 1 1 {corp src_ref} vrefg ch3 ch4
  }
}
ptap ch3 22.0 43.0 203.5
res rppd xrd_r2 46.0 $YA 1 31.3 deg_r deg_mid ch4 ch3
res rppd xrd_r1 50.5 $YA 1 31.3 deg_r src_ref ch4 ch3
res rppd xrbrk 55.0 $YA 1 20 vintg vint ch4 ch3
res rppd xrbrk_ref 59.5 $YA 1 20 vrefg vref ch4 ch3
# ota: nmos bias, second stage and mirror
mos nmos xmb_dio 64.0 $YA 4 1 1 {ibias vss} ibias ch3 ch4
mos nmos xmb_cp 67.0 $YA 4 1 1 {pbias vss} ibias ch3 ch4
mos nmos xmn_cs 71.0 $YA 6 8 8 {vint vss vint vss vint vss vint vss vint} stage1_out ch3 ch4
mos nmos xmn_mir 141.0 $YA 4 8 2 {stage1_mir vss stage1_mir} stage1_mir ch3 ch4
mos nmos xmn_mout 160.0 $YA 4 8 2 {stage1_out vss stage1_out} stage1_mir ch3 ch4
ptap ch3 63.0 178.0 203.5
res rppd xrz 181.0 $YA 1 30 vint comp_mid ch4 ch3
# pmos second-stage source, bias and tail in one vdd well
mos pmos xmp_cs 186.0 $YA 5 2 6 {vint vdd vint vdd vint vdd vint} pbias ch3 ch4
mos pmos xmp_dio 204.0 $YA 5 2 2 {pbias vdd pbias} pbias ch3 ch4
mos pmos xmp_tail 212.0 $YA 5 2 2 {tail_p vdd tail_p} pbias ch3 ch4
nwell_tap ch3 vdd 185.0 203.5 219.0 212.5
# input pair in its own well on tail_p, common centroid ABBA
foreach d {A B B A} x {226.0 233.0 240.0 247.0} nm {xmp_inp1 xmp_inn1 xmp_inn2 xmp_inp2} {
  if {$d eq "A"} {
    mos pmos $nm $x $YA 5 2 2 {stage1_out tail_p stage1_out} np ch3 ch4
  } else {
    mos pmos $nm $x $YA 5 2 2 {stage1_mir tail_p stage1_mir} nm ch3 ch4
  }
}
nwell_tap ch3 tail_p 225.0 203.5 254.0 212.5

# cmim units: the integrator's (I, nm-vint) and the reference's (R, np-vref) interleaved
# IRRI over RIIR, beside them the aux-gate filter caps, and the ota's Cc units over the ota
set YC1 269.5
set YC2 315.5
set row1 {{xc_int1 I 5} {xc_ref1 R 35} {xc_ref2 R 65} {xc_int2 I 95} {xcc1 C 185} {xcc2 C 215}}
set row2 {{xc_ref3 R 5} {xc_int3 I 35} {xc_int4 I 65} {xc_ref4 R 95} {xcf_int F 125} {xcf_ref G 155}}
foreach row [list $row1 $row2] y [list $YC1 $YC2] ch {ch4 ch5} {
  foreach e $row {
    lassign $e nm kind x
    switch $kind {
      I { cmim $nm $x $y 25.47 nm vint $ch }
      R { cmim $nm $x $y 25.47 np vref $ch }
      F { cmim $nm $x $y 26 vintg vss $ch }
      G { cmim $nm $x $y 26 vrefg vss $ch }
      C { cmim $nm $x $y 26.15 stage1_out comp_mid $ch }
    }
  }
}

check_stubs
set ports {senp senn vref corp corn vdd vss ibias}
for {set k 1} {$k <= 15} {incr k} { lappend ports s3_$k }
draw_tracks $ports {vint vintg vrefg nm np sel0} 150.0 258.0

select top cell
gds write ../build/layout/dcoc.raw.gds
quit -noprompt
