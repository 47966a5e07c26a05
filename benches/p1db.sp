p1db: input 1 dB compression at code 0, 1 MHz (row p1db)
* Question: does the chip take >= 0.35 V peak differential at its input, 0 dB, before
* its gain falls by 1 dB?
* For each input amplitude (0.05 to 1.2 V peak differential at the driver): .op, then
* .tran of 6 us of a 1 MHz sine (5 ns steps at most); the deck writes v(inp), v(inn),
* v(outp), v(outn) into p1db.raw (one plot per amplitude). The post step
* (pga/post.py p1db) takes the 1 MHz component of v(inp,inn) and v(outp,outn) over the
* last 3 whole periods of each run, and prints
*   p1db_in_v = the peak differential input (at the chip's pins) at which the gain has
*               fallen 1 dB below the gain at the smallest amplitude, V
.param code = 0
.param thermo = 0
.param vid_dc = 0
.param acmag = 0
.param vamp = 0.05
.param fin = 1e6

vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u
.include ../cells/pga.spice
.include lib/fixture.inc

.control
set appendwrite
foreach amp 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 1.0 1.2
  alterparam vamp = $amp
  reset
  tran 1n 6u 0 5n
  write p1db.raw v(inp) v(inn) v(outp) v(outn)
end
.endc
.end
