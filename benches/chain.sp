chain: the whole chip from a supply ramp, code 30, 1 MHz tone (rows chain_gain_tt, chain_gain, startup)
* Question: does the chip start from its supply and pass a 1 MHz tone at 30 dB?
* No operating point: the supply and the reference current ramp from 0 together in
* 1 us (uic), with a 10 mV peak differential 1 MHz sine at the input from t = 0.
* The deck runs 40 us and writes v(inp), v(inn), v(outp), v(outn) into chain.raw.
* The post step (pga/post.py chain) prints
*   gain_db    = 20 log10 of the 1 MHz component of v(outp,outn) over that of
*                v(inp,inn), over the last 5 whole periods, dB
*   startup_us = time from the end of the supply ramp (1 us) until both the output
*                common mode and the period-by-period mean of v(outp,outn) stay within
*                10 mV and 5 mV of their final values, us
.param code = 30
.param thermo = 0
.param vid_dc = 0
.param acmag = 0
.param vamp = 10m
.param fin = 1e6
.param tramp = 1u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias_src 0 ibias pwl(0 0 {tramp} 20u)
.include ../cells/pga.spice
.include lib/fixture.inc

.control
tran 2n 40u 0 5n uic
write chain.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
