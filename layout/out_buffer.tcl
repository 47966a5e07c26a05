drc off
snap internal
source lib.tcl

load out_buffer -silent
set ::edit_cell out_buffer

proc ptap {x1 y1 x2 y2} {
  rect psd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
  rect psc $x1 $y1 $x2 $y2
  rect metal1 $x1 $y1 $x2 $y2
}

proc pin_xy {dev name} { dict get [dict get $dev pins] $name }

# sinks and their diode: one 58-finger device (4 um x 1 um fingers), gates on one bar at the top;
# every even strip is a source on vss, the odd strips the drains ABAB...A B D B A...BABA,
# fourteen of outp (A) and fourteen of outn (B) each side of the diode (D)
set nf 58
set lp 1.38
set xs0 12.0
set ys0 6.0
set snk [place sg13g2::sg13_hv_nmos xmb $xs0 $ys0 w 4 l 1 nf $nf viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0]
lassign [pin_xy $snk D0] sx0 syc
set sg [lindex [pin_xy $snk G] 1]
set sxn [expr {$sx0 + $nf * $lp}]
proc sink_net {j} {
  if {$j == 14} { return D }
  if {$j > 14} { set j [expr {28 - $j}] }
  expr {$j % 2 == 0 ? "A" : "B"}
}

# drain buses over the fingers: outp above outn, both Metal2, with a vss shield between them
# on the source strips
set bpa [list [expr {$syc + 0.5}] [expr {$syc + 1.75}]]
set bpb [list [expr {$syc - 1.75}] [expr {$syc - 0.5}]]
set bsh [list [expr {$syc - 0.2}] [expr {$syc + 0.2}]]
set yrail1 [expr {$ys0 - 3.0}]
set yrail2 [expr {$ys0 - 1.6}]
for {set k 0} {$k <= $nf} {incr k} {
  set x [expr {$sx0 + $k * $lp}]
  if {$k % 2 == 0} {
    rect metal1 [expr {$x - 0.13}] $yrail1 [expr {$x + 0.13}] [expr {$syc - 1.0}]
    rect via1 [expr {$x - 0.13}] [lindex $bsh 0] [expr {$x + 0.13}] [lindex $bsh 1]
    continue
  }
  set n [sink_net [expr {($k - 1) / 2}]]
  if {$n eq "D"} {
    rect metal1 [expr {$x - 0.13}] $syc [expr {$x + 0.13}] $sg
  } else {
    set b [expr {$n eq "A" ? $bpa : $bpb}]
    rect via1 [expr {$x - 0.13}] [expr {[lindex $b 0] + 0.05}] [expr {$x + 0.13}] [expr {[lindex $b 1] - 0.05}]
  }
}
rect metal2 [expr {$sx0 - 0.3}] [lindex $bpa 0] [expr {$sxn + 0.3}] [lindex $bpa 1]
rect metal2 [expr {$sx0 - 0.3}] [lindex $bpb 0] [expr {$sxn + 0.3}] [lindex $bpb 1]
rect metal2 [expr {$sx0 - 0.13}] [lindex $bsh 0] [expr {$sxn + 0.13}] [lindex $bsh 1]

# vss rail under the sinks on a substrate tap row
rect metal1 2.0 $yrail1 [expr {$sxn + 10.0}] $yrail2
ptap 2.5 [expr {$yrail1 + 0.3}] [expr {$sxn + 9.5}] [expr {$yrail2 - 0.3}]

# followers: eight two-finger devices (10 um x 0.45 um fingers) A B B A A B B A, the drains (outer
# strips) on vdd, the sources (middle strip) on outp (A) or outn (B); gate bars at the top
set fp 2.96
set fx0 [expr {($sx0 + $sxn) / 2.0 - 4 * $fp + 0.5}]
set fy0 [expr {$sg + 4.0}]
set order {A B B A A B B A}
set fol {}
for {set i 0} {$i < 8} {incr i} {
  set d [place sg13g2::sg13_hv_nmos xmf$i [expr {$fx0 + $i * $fp}] $fy0 w 10 l 0.45 nf 2 viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0]
  lappend fol $d
}
lassign [pin_xy [lindex $fol 0] D0] fsx fyc
set fg [lindex [pin_xy [lindex $fol 0] G] 1]
# outp at the top, vdd in the middle, outn at the bottom of the fingers, all Metal2
set fpa [list [expr {$fyc + 1.6}] [expr {$fyc + 4.8}]]
set fvd [list [expr {$fyc - 1.2}] [expr {$fyc + 1.2}]]
set fpb [list [expr {$fyc - 4.8}] [expr {$fyc - 1.6}]]
for {set i 0} {$i < 8} {incr i} {
  set x0 [lindex [pin_xy [lindex $fol $i] D0] 0]
  set n [lindex $order $i]
  foreach k {0 2} {
    set x [expr {$x0 + $k * 0.83}]
    rect via1 [expr {$x - 0.13}] [expr {[lindex $fvd 0] + 0.05}] [expr {$x + 0.13}] [expr {[lindex $fvd 1] - 0.05}]
  }
  set x [expr {$x0 + 0.83}]
  set b [expr {$n eq "A" ? $fpa : $fpb}]
  rect via1 [expr {$x - 0.13}] [expr {[lindex $b 0] + 0.05}] [expr {$x + 0.13}] [expr {[lindex $b 1] - 0.05}]
  # gates: A to the inp bus, B up to the inn bus above it
  set gx [expr {$x0 + 0.83}]
  if {$n eq "A"} {
    rect metal1 [expr {$gx - 0.4}] [expr {$fg - 0.1}] [expr {$gx + 0.4}] [expr {$fg + 2.4}]
    rect via1 [expr {$gx - 0.3}] [expr {$fg + 1.6}] [expr {$gx + 0.3}] [expr {$fg + 2.3}]
  } else {
    rect metal1 [expr {$gx - 0.4}] [expr {$fg - 0.1}] [expr {$gx + 0.4}] [expr {$fg + 4.4}]
    rect via1 [expr {$gx - 0.3}] [expr {$fg + 3.6}] [expr {$gx + 0.3}] [expr {$fg + 4.3}]
  }
}
set fx1 [expr {$fsx - 0.5}]
set fx2 [expr {[lindex [pin_xy [lindex $fol 7] D0] 0] + 2.16}]
# each output rises just past its end of the follower row, so that the farthest follower source
# is 25 um of bus from its port
set xop [expr {$fx2 + 1.5}]
set xon [expr {$fx1 - 4.5}]
rect metal2 $fx1 [lindex $fpa 0] [expr {$xop + 3.0}] [lindex $fpa 1]
rect metal2 $xon [lindex $fpb 0] $fx2 [lindex $fpb 1]
rect metal2 [expr {$xon - 4.0}] [lindex $fvd 0] $fx2 [lindex $fvd 1]
rect metal2 [expr {$xon - 4.0}] [expr {$fg + 1.5}] $fx2 [expr {$fg + 2.4}]
rect metal2 [expr {$xon - 4.0}] [expr {$fg + 3.5}] $fx2 [expr {$fg + 4.4}]

# substrate taps between the rows and above the followers, joined to the rail at the left
set ytm [expr {$sg + 1.0}]
rect metal1 2.0 [expr {$ytm}] [expr {$sxn + 10.0}] [expr {$ytm + 1.4}]
ptap 2.5 [expr {$ytm + 0.3}] [expr {$sxn + 9.5}] [expr {$ytm + 1.1}]
set ytt [expr {$fg + 5.4}]
rect metal1 2.0 $ytt [expr {$sxn + 10.0}] [expr {$ytt + 1.4}]
ptap 2.5 [expr {$ytt + 0.3}] [expr {$sxn + 9.5}] [expr {$ytt + 1.1}]
rect metal1 2.0 $yrail1 3.4 [expr {$ytt + 1.4}]
rect metal1 [expr {$sxn + 8.6}] $yrail1 [expr {$sxn + 10.0}] [expr {$ytt + 1.4}]
rect metal1 [expr {$fx1 - 0.5}] $ytm [expr {$fx1 + 0.1}] [expr {$ytt + 1.4}]
rect metal1 [expr {$fx2 - 0.1}] $ytm [expr {$fx2 + 0.5}] [expr {$ytt + 1.4}]

# outputs: outp rises at the right end of the followers, outn at the left, each Metal3 3 um wide
# from its sinks' bus to its followers' bus
jog 2 3 [expr {$xop + 0.3}] [expr {[lindex $bpa 0] + 0.3}] [expr {$xop + 2.7}] [expr {[lindex $bpa 1] - 0.3}]
jog 2 3 [expr {$xop + 0.3}] [expr {[lindex $fpa 0] + 0.3}] [expr {$xop + 2.7}] [expr {[lindex $fpa 1] - 0.3}]
rect metal3 $xop [lindex $bpa 0] [expr {$xop + 3.0}] [lindex $fpa 1]
jog 2 3 [expr {$xon + 0.3}] [expr {[lindex $bpb 0] + 0.3}] [expr {$xon + 2.7}] [expr {[lindex $bpb 1] - 0.3}]
jog 2 3 [expr {$xon + 0.3}] [expr {[lindex $fpb 0] + 0.3}] [expr {$xon + 2.7}] [expr {[lindex $fpb 1] - 0.3}]
rect metal3 $xon [lindex $bpb 0] [expr {$xon + 3.0}] [lindex $fpb 1]

# ibias: the sinks' gate bar to its pin at the left
set gx1 [expr {$sx0 - 0.15}]
rect metal1 [expr {$gx1 - 2.0}] [expr {$sg - 0.08}] [expr {$gx1 + 0.5}] [expr {$sg + 0.42}]
via 1 2 [expr {$gx1 - 2.0}] [expr {$sg - 0.08}] [expr {$gx1 - 1.0}] [expr {$sg + 0.42}]

# ports
pin ibias metal2 [expr {$gx1 - 2.0}] [expr {$sg - 0.08}] [expr {$gx1 - 1.0}] [expr {$sg + 0.42}]
pin vss metal1 2.0 $yrail1 [expr {$sxn + 10.0}] $yrail2
pin vdd metal2 [expr {$xon - 4.0}] [lindex $fvd 0] [expr {$xon - 1.0}] [lindex $fvd 1]
pin inp metal2 [expr {$xon - 4.0}] [expr {$fg + 1.5}] [expr {$xon - 1.0}] [expr {$fg + 2.4}]
pin inn metal2 [expr {$xon - 4.0}] [expr {$fg + 3.5}] [expr {$xon - 1.0}] [expr {$fg + 4.4}]
pin outp metal3 $xop [expr {[lindex $fpa 1] - 3.0}] [expr {$xop + 3.0}] [lindex $fpa 1]
pin outn metal3 $xon [expr {[lindex $fpb 1] - 3.0}] [expr {$xon + 3.0}] [lindex $fpb 1]

select top cell
gds write ../build/layout/out_buffer.raw.gds
quit -noprompt
