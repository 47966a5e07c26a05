p1db: input 1 dB compression at code 0, 1 MHz (row p1db)
.param code = 0
.param thermo = 0
.param vid_dc = 0
.param acmag = 0
.param vamp = 0.05
.param fin = 1e6
.param vcm_shift = 0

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
