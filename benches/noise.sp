noise: input-referred noise at 1 MHz, code 30 (rows noise, noise_stretch), and its spectrum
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
noise v(outp,outn) vsig lin 1 1e6 1e6
setplot noise1
let vn_in = inoise_spectrum * 1e9
let vn_out = onoise_spectrum * 1e6
echo "vn_in_nv = $&vn_in"
echo "vn_out_uv = $&vn_out"

* the spectrum for the datasheet: the sweep's spectrum is the plot before its integrated one
noise v(outp,outn) vsig dec 10 1e4 1e8
setplot previous
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
