chain: the whole chip from a supply ramp, code 30, 1 MHz tone (rows chain_gain_tt, chain_gain, startup)
.param code = 30
.param thermo = 0
.param vid_dc = 0
.param acmag = 0
.param vamp = 10m
.param fin = 1e6
.param vcm_shift = 0
.param tramp = 1u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias_src 0 ibias pwl(0 0 {tramp} 20u)
.include ../cells/pga.spice
.include lib/fixture.inc

.control
* no operating point: supply and reference current ramp from 0 together (uic)
tran 2n 40u 0 5n uic
write chain.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
