ota_loop: phase margin of the offset loop's Miller OTA in its own loop (row ota_pm)
vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u
* the chip's levels: the outputs' common mode about 0.25 vdd (0.74 v at 3.0 v), vref 7/15 vdd
vcmin cmin 0 {0.25*vdd}
vrefin vrefin 0 {7/15*vdd}

* the integrator around the OTA, broken by vinj between the output (y) and C (x)
xota np nm out vdd 0 ibias miller_ota
xr_m1 cmin r_m 0 rhigh w=1u l=101u b=0
xr_m2 r_m rt0m 0 rhigh w=1u l=101u b=0
vinj fbx out dc 0 ac 0
iinj 0 fbx dc 0 ac 0
xc_int1 nm fbx cap_cmim w=25.47u l=25.47u
xc_int2 nm fbx cap_cmim w=25.47u l=25.47u
xc_int3 nm fbx cap_cmim w=25.47u l=25.47u
xc_int4 nm fbx cap_cmim w=25.47u l=25.47u
* the chip closes the integrator's DC loop through the whole chain; alone, the bench
* closes it with 10 Mohm across C (a zero at 4 kHz, three decades below the OTA's
* unity-gain frequency, where the phase margin is read)
rdc fbx nm 10meg
xr_p1 cmin r_p 0 rhigh w=1u l=101u b=0
xr_p2 r_p rt0p 0 rhigh w=1u l=101u b=0
xc_ref1 np vrefin cap_cmim w=25.47u l=25.47u
xc_ref2 np vrefin cap_cmim w=25.47u l=25.47u
xc_ref3 np vrefin cap_cmim w=25.47u l=25.47u
xc_ref4 np vrefin cap_cmim w=25.47u l=25.47u
* the tap strings at code 30 as nm and np see them: the tap-0 switch on, the 15 others off with
* their far ends on tap 0 (there their junctions load nm through ron alone, more than from the
* string's own taps), and the drawn dcoc's extracted wire capacitance on them (every coupling
* counted to ground)
xsw_m0 rt0m vdd nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m1 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m2 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m3 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m4 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m5 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m6 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m7 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m8 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m9 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m10 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m11 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m12 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m13 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m14 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_m15 rt0m 0 nm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p0 rt0p vdd np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p1 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p2 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p3 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p4 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p5 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p6 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p7 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p8 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p9 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p10 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p11 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p12 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p13 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p14 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw_p15 rt0p 0 np 0 sg13_hv_nmos w=2u l=0.45u ng=1
xcw_nm nm 0 cparasitic c=197f
xcw_np np 0 cparasitic c=190f
xcw_rt0m rt0m 0 cparasitic c=8f
xcw_rt0p rt0p 0 cparasitic c=8f
* the ota's inner nodes as drawn in dcoc (extracted, every coupling counted to ground)
xcw_s1 xota.stage1_out 0 cparasitic c=121f
xcw_mir xota.stage1_mir 0 cparasitic c=75f
xcw_cz xota.comp_mid 0 cparasitic c=50f
* what vint drives in dcoc
xcw_out out 0 cparasitic c=133f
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
