bw: -3 dB bandwidth at code 30 into the ADC load (row bw)
* Question: does the chain keep >= 15 MHz at code 30 into 2 pF differential?
* .op, then .ac from 100 kHz to 1 GHz, 40 points a decade; the post step
* (pga/post.py bw) takes H = v(outp,outn)/v(inp,inn) and prints
*   bw_mhz = the lowest frequency above 1 MHz where |H| is 3.01 dB below |H(1 MHz)|, MHz
.param code = 30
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
ac dec 40 1e5 1e9
write bw.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
