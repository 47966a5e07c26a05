offset: output offset after cancellation at code 30, one mismatch sample (row offset)
* Question: with the offset loop closed and no trim, is |v(outp) - v(outn)| <= 25 mV
* for every mismatch sample at every corner?
* The chip input carries a differential DC of +5 mV, then -5 mV (the largest the pin
* table allows; a second review's case 2). For each polarity the transient starts with
* the integrator output vint held 0.3 V above (for +5 mV) or below (for -5 mV) its
* mid-range vref = VDD/2 for the initial operating point only, and the chain runs 40 us,
* about 20 time constants of the loop at its slowest corner (f_HP ~ 80 kHz). The two
* starts lie on both sides of vref, so at least one is well away from where the loop
* settles, and a wrong-signed loop runs away from there instead of sitting on its
* balanced point (design review DR3). (A free .op first
* is not used: with mismatch it converged only through ngspice's transient fallback.)
* The deck writes v(outp), v(outn), v(xdut.xdcoc.vint) and v(xdut.vref) into offset.raw.
* The post step (pga/post.py offset) takes the mean of v(outp,outn) over the last 2 us
* and prints
*   offset_mv = the larger magnitude of the two polarities, mV
*   vint_v    = vint - vref at the end of each polarity's run, V (recorded, no row: how
*               much of the integrator's range this sample uses; design review DR4)
.param code = 30
.param thermo = 0
.param vid_dc = 5m
.param acmag = 0
.param vamp = 0
.param fin = 1e6
.param vkick = 0

vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u
.include ../cells/pga.spice
.include lib/fixture.inc
* the kick: vint held at vref + vkick for the transient's initial operating point only
.ic v(xdut.xdcoc.vint) = {0.5*vdd + vkick}

.control
set appendwrite
alterparam vid_dc = 0.005
alterparam vkick = 0.3
reset
tran 10n 40u 0 50n
write offset.raw v(outp) v(outn) v(xdut.xdcoc.vint) v(xdut.vref)
alterparam vid_dc = -0.005
alterparam vkick = -0.3
reset
tran 10n 40u 0 50n
write offset.raw v(outp) v(outn) v(xdut.xdcoc.vint) v(xdut.vref)
.endc
.end
