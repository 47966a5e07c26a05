hp: high-pass corner of the offset loop at code 30 (row hp)
* Question: does the offset loop put the high-pass corner within 50..400 kHz, and is it
* a real high-pass of the right sign (design review DR3)?
* .op, then .ac from 1 kHz to 10 MHz, 40 points a decade; the post step
* (pga/post.py hp) takes H = v(outp,outn)/v(inp,inn) and prints
*   hp_khz = the highest frequency below 1 MHz where |H| is 3.01 dB below |H(1 MHz)|, kHz
* It refuses (prints no figure, and says why) unless the phase of H at that corner leads
* the phase at 1 MHz by 45 +- 15 deg, as a first-order high-pass does; a loop of the
* wrong sign or a swapped pair does not.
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
ac dec 40 1e3 1e7
write hp.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
