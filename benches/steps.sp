steps: gain at 1 MHz at every code 0..45 (rows step_min, step_max)
.param code = 0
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

.control
set appendwrite
let c = 0
while c <= 45
  alterparam code = $&c
  reset
  ac lin 1 1e6 1e6
  write steps.raw v(inp) v(inn) v(outp) v(outn)
  let c = c + 1
end
.endc
.end
