thd: total harmonic distortion at 0.5 V peak differential output, 2 MHz, code 15 (project row thd)
.param code = 15
.param thermo = 0
.param vid_dc = 0
.param acmag = 1
.param vamp = 0
.param fin = 2e6
.param vcm_shift = 0

vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u
.include ../cells/pga.spice
.include lib/fixture.inc

.control
* the small-signal gain at 2 MHz sets the tone for 0.5 V peak differential at the pins
ac lin 1 2e6 2e6
let g = mag(v(outp) - v(outn)) / mag(v(sig))
let a = 0.5 / g
echo "small-signal gain at 2 MHz: $&g"
set amp = $&a
alterparam vamp = $amp
alterparam acmag = 0
reset
* the tone again from the output that it gave, since the chain compresses a little at 0.5 V
tran 2.5n 10u 0 2.5n
let vout = v(outp) - v(outn)
meas tran vpp pp vout from=8u to=10u
let a = $amp * 1.0 / vpp
echo "output after the small-signal estimate: $&vpp V peak to peak"
alterparam vamp = $&a
reset
* 20 periods after 10 us of settling, at most 2.5 ns a step (200 points a period)
tran 2.5n 20u 0 2.5n
write thd.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
