cmfb_loop: phase margin of each gain stage's common-mode loop, in the whole chip (row cmfb_pm)
.param code = 30
.param thermo = 0
.param vid_dc = 0
.param acmag = 0
.param vamp = 0
.param fin = 1e6
.param vcm_shift = 0

vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u
.include ../cells/pga.spice
.include lib/fixture.inc

* injection sources (AC only; off until a run turns one on)
iz1 xdut.xs1.cmfb_out xdut.xs1.pgate dc 0 ac 0
ii1 0 xdut.xs1.pgate dc 0 ac 0
iz2 xdut.xs2.cmfb_out xdut.xs2.pgate dc 0 ac 0
ii2 0 xdut.xs2.pgate dc 0 ac 0
iz3 xdut.xs3.cmfb_out xdut.xs3.pgate dc 0 ac 0
ii3 0 xdut.xs3.pgate dc 0 ac 0
.param vpg1 = 0
.param vpg2 = 0
.param vpg3 = 0
* reference copies of xrbrk for its impedance at this corner and bias
* Each copy sits at pgate's own bias: near 1e5 of loop gain a copy at 0 v reads 0.14 % off and
* flips the sign of the result.
xrref1 rref1 rlo1 0 rppd w=2u l=2u b=0
vrlo1 rlo1 0 dc {vpg1}
irref1 rlo1 rref1 dc 0 ac 1
xrref2 rref2 rlo2 0 rppd w=2u l=2u b=0
vrlo2 rlo2 0 dc {vpg2}
irref2 rlo2 rref2 dc 0 ac 1
xrref3 rref3 rlo3 0 rppd w=2u l=2u b=0
vrlo3 rlo3 0 dc {vpg3}
irref3 rlo3 rref3 dc 0 ac 1

.control
set appendwrite
op
let vp1 = v(xdut.xs1.pgate)
let vp2 = v(xdut.xs2.pgate)
let vp3 = v(xdut.xs3.pgate)
alterparam vpg1 = $&vp1
alterparam vpg2 = $&vp2
alterparam vpg3 = $&vp3
reset
alter @iz1[acmag] = 1
ac dec 20 0.1 1e10
write cmfb_loop.raw v(xdut.xs1.cmfb_out) v(xdut.xs1.pgate) v(rref1) v(rlo1)
alter @iz1[acmag] = 0
alter @ii1[acmag] = 1
ac dec 20 0.1 1e10
write cmfb_loop.raw v(xdut.xs1.cmfb_out) v(xdut.xs1.pgate) v(rref1) v(rlo1)
alter @ii1[acmag] = 0
alter @iz2[acmag] = 1
ac dec 20 0.1 1e10
write cmfb_loop.raw v(xdut.xs2.cmfb_out) v(xdut.xs2.pgate) v(rref2) v(rlo2)
alter @iz2[acmag] = 0
alter @ii2[acmag] = 1
ac dec 20 0.1 1e10
write cmfb_loop.raw v(xdut.xs2.cmfb_out) v(xdut.xs2.pgate) v(rref2) v(rlo2)
alter @ii2[acmag] = 0
alter @iz3[acmag] = 1
ac dec 20 0.1 1e10
write cmfb_loop.raw v(xdut.xs3.cmfb_out) v(xdut.xs3.pgate) v(rref3) v(rlo3)
alter @iz3[acmag] = 0
alter @ii3[acmag] = 1
ac dec 20 0.1 1e10
write cmfb_loop.raw v(xdut.xs3.cmfb_out) v(xdut.xs3.pgate) v(rref3) v(rlo3)
.endc
.end
