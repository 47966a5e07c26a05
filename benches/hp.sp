hp: high-pass corner of the offset loop against code, 0..45 in steps of 5 (rows hp, hp45, hp45_track)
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
foreach c 0 5 10 15 20 25 30 35 40 45
  alterparam code = $c
  reset
  ac dec 40 1e3 1e7
  write hp.raw v(inp) v(inn) v(outp) v(outn)
end
.endc
.end
