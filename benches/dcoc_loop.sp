dcoc_loop: phase and gain margin of the offset-cancellation loop at code 30 (rows dcoc_pm, dcoc_gm)
* Question: is the offset loop negative feedback, with >= 60 deg of phase margin and
* >= 10 dB of gain margin up to 1 GHz (design review DR3; the dual-band WLAN PGA
* thesis, section 5.4, saw its chip oscillate at 146 MHz through such a loop)?
* Code 30, all other loops closed. The loop is broken at the resistor xrbrk (kit rppd,
* w=1u l=20u) between the integrator output vint (node a) and the aux-pair gate vintg
* (node b): Middlebrook's double injection in its Norton form (pga/measure.py
* norton_loop_gain): run v, a floating AC current from a to b across xrbrk; run i, an
* AC current into b. r is the AC impedance of a copy of the same kit resistor at the
* same corner and the same DC bias (both ends at the operating point of vint, from a
* first .op: see cmfb_loop.sp for why the bias matters). .ac from 0.1 Hz to 1 GHz, 20 points a decade (below the integrator's own
* DC-gain pole, so that the sign is read where the loop is still real); both runs go into
* dcoc_loop.raw. The post step (pga/post.py dcoc_loop) unwraps the phase from 0.1 Hz, and
* prints
*   pm_deg = 180 + phase of T at its unity-gain frequency, deg
*   gm_db  = the smallest -|T| (dB) at each -180 deg crossing above unity gain, or
*            -|T(1 GHz)| if there is none, dB
* A loop that is positive at low frequency has no margin: the post step says so and
* prints the figures of a loop that is already unstable: pm_deg = -180 and gm_db =
* -|T(0.1 Hz)| in dB (negative), so that both rows fail.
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
iz xdut.xdcoc.vint xdut.xdcoc.vintg dc 0 ac 0
ii 0 xdut.xdcoc.vintg dc 0 ac 0
.param vvint = 0
* reference copy of xrbrk for its impedance at this corner and bias
xrref rref rlo 0 rppd w=1u l=20u b=0
vrlo rlo 0 dc {vvint}
irref rlo rref dc 0 ac 1

.control
set appendwrite
op
let vi = v(xdut.xdcoc.vint)
alterparam vvint = $&vi
reset
alter @iz[acmag] = 1
ac dec 20 1e-3 1e9
write dcoc_loop.raw v(xdut.xdcoc.vint) v(xdut.xdcoc.vintg) v(rref) v(rlo)
alter @iz[acmag] = 0
alter @ii[acmag] = 1
ac dec 20 1e-3 1e9
write dcoc_loop.raw v(xdut.xdcoc.vint) v(xdut.xdcoc.vintg) v(rref) v(rlo)
.endc
.end
