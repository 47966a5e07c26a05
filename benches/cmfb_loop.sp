cmfb_loop: phase margin of each gain stage's common-mode loop, in the whole chip (row cmfb_pm)
* Question: is each stage's CMFB loop stable with >= 60 deg of phase margin, with the
* other loops (the other stage's CMFB, the offset loop) closed and each stage loaded as
* in the chip (a second review's case 3: stage 1 drives stage 2 and the aux drains)?
* Code 30. Each loop is broken at the gate-isolation resistor xrbrk (kit rppd, w=2u
* l=2u) between the CMFB amplifier's output cmfb_out (node a) and the PMOS gates pgate
* (node b), where the bench can add no series source: Middlebrook's double injection in
* its Norton form (pga/measure.py norton_loop_gain):
*   run v: a floating AC current of 1 A (a linear analysis) from a to b across xrbrk, the
*          Norton equivalent of a series voltage source r*iz;
*   run i: an AC current into b.
* r is the AC impedance of a copy of the same kit resistor (w=2u l=2u) at the same
* corner and at the same DC bias (both ends at the operating point of pgate, found by a
* first .op), driven by 1 A AC (v(rrefN) = r). The bias matters: at low frequency the
* loop gain is ~1e5 and the current into the load side is the small difference of
* two large ones, so r must match xrbrk's own to better than 1e-6 (a copy at 0 V reads
* 0.14 % high, which flips the sign of the result). .ac from 0.1 Hz to 10 GHz, 20
* points a decade.
* The deck writes the runs into cmfb_loop.raw (plots: s1 v, s1 i, s2 v, s2 i).
* The post step (pga/post.py cmfb_loop) unwraps the phase from low frequency, refuses
* a loop that is not negative at low frequency, and prints
*   pm_deg = the smaller phase margin of the two stages' loops, deg
.param code = 30
.param thermo = 0
.param vid_dc = 0
.param acmag = 0
.param vamp = 0
.param fin = 1e6

vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u
.include ../cells/pga.spice
.include lib/fixture.inc

* injection sources (AC only; off until a run turns one on)
iz1 xdut.xs1.cmfb_out xdut.xs1.pgate dc 0 ac 0
ii1 0 xdut.xs1.pgate dc 0 ac 0
iz2 xdut.xs2.cmfb_out xdut.xs2.pgate dc 0 ac 0
ii2 0 xdut.xs2.pgate dc 0 ac 0
.param vpg1 = 0
.param vpg2 = 0
* reference copies of xrbrk for its impedance at this corner and bias
xrref1 rref1 rlo1 0 rppd w=2u l=2u b=0
vrlo1 rlo1 0 dc {vpg1}
irref1 rlo1 rref1 dc 0 ac 1
xrref2 rref2 rlo2 0 rppd w=2u l=2u b=0
vrlo2 rlo2 0 dc {vpg2}
irref2 rlo2 rref2 dc 0 ac 1

.control
set appendwrite
op
let vp1 = v(xdut.xs1.pgate)
let vp2 = v(xdut.xs2.pgate)
alterparam vpg1 = $&vp1
alterparam vpg2 = $&vp2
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
.endc
.end
