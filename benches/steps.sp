steps: gain at 1 MHz at every code 0..30 (rows step_min, step_max)
* Question: is every adjacent gain step 0.7..1.3 dB at 1 MHz, all codes?
* For each code 0..30: .op, then .ac at 1 MHz; the deck writes the chip's differential
* input v(inp,inn) and output v(outp,outn) at each code into steps.raw (31 plots, in code
* order). The post step (pga/post.py steps) takes gain_dB(code) = 20 log10 |vout/vin|
* and prints
*   step_min_db = smallest of gain(c+1) - gain(c), c = 0..29, dB
*   step_max_db = largest of the same, dB
* The 1 MHz point includes the high-pass droop of the offset loop (design review DR8).
* With thermo = 1 (make steps-thermo) the selects are thermometer-coded (DR7 run).
.param code = 0
.param thermo = 0
.param vid_dc = 0
.param acmag = 1
.param vamp = 0
.param fin = 1e6

vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u
.include ../cells/pga.spice
.include lib/fixture.inc

.control
set appendwrite
let c = 0
while c <= 30
  alterparam code = $&c
  reset
  ac lin 1 1e6 1e6
  write steps.raw v(inp) v(inn) v(outp) v(outn)
  let c = c + 1
end
.endc
.end
