bw: -3 dB bandwidth at codes 30 and 45 into the ADC load (rows bw, bw45)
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

.control
set appendwrite
foreach c 30 45
  alterparam code = $c
  reset
  ac dec 40 1e5 1e9
  write bw.raw v(inp) v(inn) v(outp) v(outn)
end
.endc
.end
