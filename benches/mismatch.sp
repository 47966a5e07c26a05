mismatch: code-30 gain and output offset with the offset loop held open and closed, one sample
.param code = 30
.param thermo = 0
.param vid_dc = 0
.param acmag = 1
.param vamp = 0
.param fin = 1e6
.param vcm_shift = 0

vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u
.include ../cells/pga.spice
.include lib/fixture.inc

* the loop hold
* An ideal copy of vrefg, to ground so that no current reaches the 39 kohm vref divider, is
* tied to vintg through rhold: 1 tohm leaves the loop closed; 1 mohm against xrbrk's 5.3 kohm
* holds vintg within 1 uv of vrefg while the integrator rails, so the loop cannot cancel.
* The aux pair's gates are then equal, but the pair still adds its own offset: the threshold
* mismatch of xma_int and xma_ref, the mismatch of its tails and of the two degeneration
* halves, a differential current into stage 1's load.
.param rhold = 1e12
ehold hold 0 xdut.xdcoc.vrefg 0 1
rhold hold xdut.xdcoc.vintg {rhold}

.control
op
let vos_closed = (v(outp) - v(outn)) * 1e3
let vint_closed = v(xdut.xdcoc.vint) - v(xdut.vref)
echo "vos_closed_mv = $&vos_closed"
echo "vint_closed_v = $&vint_closed"
ac lin 1 1e6 1e6
let g30 = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
echo "gain30_db = $&g30"
alterparam rhold = 1e-3
reset
op
let vos_open = (v(outp) - v(outn)) * 1e3
let vhold = (v(xdut.xdcoc.vintg) - v(xdut.xdcoc.vrefg)) * 1e6
echo "vos_open_mv = $&vos_open"
echo "vhold_uv = $&vhold"
.endc
.end
