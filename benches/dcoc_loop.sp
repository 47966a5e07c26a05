dcoc_loop: phase and gain margin of the offset-cancellation loop at code 30 (rows dcoc_pm, dcoc_gm)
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
iz xdut.xdcoc.vint xdut.xdcoc.vintg dc 0 ac 0
ii 0 xdut.xdcoc.vintg dc 0 ac 0
.param vvint = 0
* reference copy of xrbrk for its impedance at this corner and bias (at vint's own bias, as in cmfb_loop)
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
ac dec 100 1e-3 1e9
write dcoc_loop.raw v(xdut.xdcoc.vint) v(xdut.xdcoc.vintg) v(rref) v(rlo)
alter @iz[acmag] = 0
alter @ii[acmag] = 1
ac dec 100 1e-3 1e9
write dcoc_loop.raw v(xdut.xdcoc.vint) v(xdut.xdcoc.vintg) v(rref) v(rlo)
.endc
.end
