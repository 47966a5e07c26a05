idd: supply current at code 30 (row idd)
.param code = 30
.param thermo = 0
.param vid_dc = 0
.param acmag = 0
.param vamp = 0
.param fin = 1e6
.param vcm_shift = 0

vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u
.include ../cells/pga.spice
.include lib/fixture.inc

.control
tran 10n 10u 0 50n
* resample onto a uniform 10 ns grid, then average the last 2 us (points 800..1000)
linearize i(vdd)
let i_vdd = mean(i(vdd)[800,1000])
let idd = (-i_vdd + 20e-6) * 1e3
echo "idd_ma = $&idd"
.endc
.end
