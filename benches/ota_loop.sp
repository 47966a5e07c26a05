ota_loop: phase margin of the offset loop's Miller OTA in its own loop (row ota_pm)
vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u
* the chip's levels: the outputs' common mode about 0.25 vdd (0.74 v at 3.0 v), vref 7/15 vdd
vcmin cmin 0 {0.25*vdd}
vrefin vrefin 0 {7/15*vdd}

* the integrator around the OTA, broken by vinj between the output (y) and C (x)
xota np nm out vdd 0 ibias miller_ota
xr_m1 cmin r_m 0 rhigh w=1u l=101u b=0
xr_m2 r_m nm 0 rhigh w=1u l=101u b=0
vinj fbx out dc 0 ac 0
iinj 0 fbx dc 0 ac 0
xc_int nm fbx cap_cmim w=51u l=51u
* the chip closes the integrator's DC loop through the whole chain; alone, the bench
* closes it with 10 Mohm across C (a zero at 4 kHz, three decades below the OTA's
* unity-gain frequency, where the phase margin is read)
rdc fbx nm 10meg
xr_p1 cmin r_p 0 rhigh w=1u l=101u b=0
xr_p2 r_p np 0 rhigh w=1u l=101u b=0
xc_ref np vrefin cap_cmim w=51u l=51u
* what vint drives in dcoc
xcw_out out 0 cparasitic c=20f
xrbrk out gate_aux 0 rppd w=1u l=20u b=0
xcf gate_aux 0 cap_cmim w=26u l=26u
xmaux vdd gate_aux src_aux 0 sg13_hv_nmos w=40u l=1u ng=4
isrc src_aux 0 dc 36u

.include ../cells/pga.spice

.control
set appendwrite
alter @vinj[acmag] = 1
ac dec 20 10 1e10
let iy = i(vinj)
write ota_loop.raw v(fbx) v(out) iy
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1e10
let iy = i(vinj)
write ota_loop.raw v(fbx) v(out) iy
.endc
.end
