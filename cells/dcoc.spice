* dcoc: offset-cancellation loop, rhigh/cmim integrator on a miller ota driving an rppd-degenerated aux pair
.include miller_ota.spice

.subckt dcoc senp senn vref corp corn vdd vss ibias
+ s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 s3_8 s3_9 s3_10 s3_11 s3_12 s3_13 s3_14 s3_15

* integrating amplifier
xota      np nm vint vdd vss ibias miller_ota                 $ unity gain ~5 mhz, far above the loop's 0.14 mhz

* differential integrator
* Each resistor is a string tapped by stage 3's selects, r_k = r_0 10^(k/20), so that the loop's
* gain g2 g3 abuf / r_k, and with it the high-pass corner, stays put over codes 30..45.
xr_sp1    senp sen_midp vss rhigh w=1u l=101u b=0  $ 150 kohm unit, two in series: r_0 299 kohm to tap 0; w 1u keeps the width tolerance small
xr_sp2    sen_midp rt0p vss rhigh w=1u l=101u b=0
xr_p1     rt0p rt1p vss rhigh w=1u l=24.565u b=0  $ 36.5 kohm = r_0 (10^(k/20) - 10^((k-1)/20)) for segment k; l from the kit's 1478 ohm/um + 160 ohm
xr_p2     rt1p rt2p vss rhigh w=1u l=27.575u b=0  $ 40.9 kohm
xr_p3     rt2p rt3p vss rhigh w=1u l=30.955u b=0  $ 45.9 kohm
xr_p4     rt3p rt4p vss rhigh w=1u l=34.745u b=0  $ 51.5 kohm
xr_p5     rt4p rt5p vss rhigh w=1u l=39u b=0  $ 57.8 kohm
xr_p6     rt5p rt6p vss rhigh w=1u l=43.77u b=0  $ 64.9 kohm
xr_p7     rt6p rt7p vss rhigh w=1u l=49.125u b=0  $ 72.8 kohm
xr_p8     rt7p rt8p vss rhigh w=1u l=55.13u b=0  $ 81.7 kohm
xr_p9     rt8p rt9p vss rhigh w=1u l=61.87u b=0  $ 91.6 kohm
xr_p10    rt9p rt10p vss rhigh w=1u l=69.435u b=0  $ 102.8 kohm
xr_p11    rt10p rt11p vss rhigh w=1u l=77.92u b=0  $ 115.3 kohm
xr_p12    rt11p rt12p vss rhigh w=1u l=87.44u b=0  $ 129.4 kohm
xr_p13    rt12p rt13p vss rhigh w=1u l=98.12u b=0  $ 145.2 kohm
xr_p14a   rt13p seg14_midp vss rhigh w=1u l=55u b=0  $ 162.9 kohm as two halves, each under the 101 um unit
xr_p14b   seg14_midp rt14p vss rhigh w=1u l=55u b=0
xr_p15a   rt14p seg15_midp vss rhigh w=1u l=61.725u b=0  $ 182.8 kohm as two halves, each under the 101 um unit
xr_p15b   seg15_midp rt15p vss rhigh w=1u l=61.725u b=0

xr_sn1    senn sen_midn vss rhigh w=1u l=101u b=0
xr_sn2    sen_midn rt0n vss rhigh w=1u l=101u b=0
xr_n1     rt0n rt1n vss rhigh w=1u l=24.565u b=0
xr_n2     rt1n rt2n vss rhigh w=1u l=27.575u b=0
xr_n3     rt2n rt3n vss rhigh w=1u l=30.955u b=0
xr_n4     rt3n rt4n vss rhigh w=1u l=34.745u b=0
xr_n5     rt4n rt5n vss rhigh w=1u l=39u b=0
xr_n6     rt5n rt6n vss rhigh w=1u l=43.77u b=0
xr_n7     rt6n rt7n vss rhigh w=1u l=49.125u b=0
xr_n8     rt7n rt8n vss rhigh w=1u l=55.13u b=0
xr_n9     rt8n rt9n vss rhigh w=1u l=61.87u b=0
xr_n10    rt9n rt10n vss rhigh w=1u l=69.435u b=0
xr_n11    rt10n rt11n vss rhigh w=1u l=77.92u b=0
xr_n12    rt11n rt12n vss rhigh w=1u l=87.44u b=0
xr_n13    rt12n rt13n vss rhigh w=1u l=98.12u b=0
xr_n14a   rt13n seg14_midn vss rhigh w=1u l=55u b=0
xr_n14b   seg14_midn rt14n vss rhigh w=1u l=55u b=0
xr_n15a   rt14n seg15_midn vss rhigh w=1u l=61.725u b=0
xr_n15b   seg15_midn rt15n vss rhigh w=1u l=61.725u b=0
xc_int1   nm vint cap_cmim w=25.47u l=25.47u  $ 3.9 pf as four units under the generator's 30 um: r_0 c 1.17 us; bottom plate on vint, the driven node
xc_int2   nm vint cap_cmim w=25.47u l=25.47u
xc_int3   nm vint cap_cmim w=25.47u l=25.47u
xc_int4   nm vint cap_cmim w=25.47u l=25.47u
xc_ref1   np vref cap_cmim w=25.47u l=25.47u
xc_ref2   np vref cap_cmim w=25.47u l=25.47u
xc_ref3   np vref cap_cmim w=25.47u l=25.47u
xc_ref4   np vref cap_cmim w=25.47u l=25.47u

* tap switches
xswp0     rt0p sel0 nm vss sg13_hv_nmos w=2u l=0.45u ng=1  $ ron 1.0 kohm at tt, 1.6 kohm at slow: 0.5 % of r_0; one size for every tap
xswp1     rt1p s3_1 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp2     rt2p s3_2 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp3     rt3p s3_3 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp4     rt4p s3_4 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp5     rt5p s3_5 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp6     rt6p s3_6 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp7     rt7p s3_7 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp8     rt8p s3_8 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp9     rt9p s3_9 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp10    rt10p s3_10 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp11    rt11p s3_11 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp12    rt12p s3_12 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp13    rt13p s3_13 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp14    rt14p s3_14 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswp15    rt15p s3_15 nm vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn0     rt0n sel0 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn1     rt1n s3_1 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn2     rt2n s3_2 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn3     rt3n s3_3 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn4     rt4n s3_4 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn5     rt5n s3_5 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn6     rt6n s3_6 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn7     rt7n s3_7 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn8     rt8n s3_8 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn9     rt9n s3_9 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn10    rt10n s3_10 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn11    rt11n s3_11 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn12    rt12n s3_12 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn13    rt13n s3_13 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn14    rt14n s3_14 np vss sg13_hv_nmos w=2u l=0.45u ng=1
xswn15    rt15n s3_15 np vss sg13_hv_nmos w=2u l=0.45u ng=1

* tap-0 select
* sel0 = nor(s3_1..s3_15): tap 0 is on while no stage-3 select is high.
xrpu1     vdd pu1 vss rppd w=1u l=100u b=0  $ 25.8 kohm unit, eight in series: 206 kohm, 16 ua at 3.3 v while a select is high
xrpu2     pu1 pu2 vss rppd w=1u l=100u b=0
xrpu3     pu2 pu3 vss rppd w=1u l=100u b=0
xrpu4     pu3 pu4 vss rppd w=1u l=100u b=0
xrpu5     pu4 pu5 vss rppd w=1u l=100u b=0
xrpu6     pu5 pu6 vss rppd w=1u l=100u b=0
xrpu7     pu6 pu7 vss rppd w=1u l=100u b=0
xrpu8     pu7 sel0 vss rppd w=1u l=100u b=0
xmnor1    sel0 s3_1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ sel0 at 30 mv or less while its select is high (slow): the tap-0 switch is off
xmnor2    sel0 s3_2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnor3    sel0 s3_3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnor4    sel0 s3_4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnor5    sel0 s3_5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnor6    sel0 s3_6 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnor7    sel0 s3_7 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnor8    sel0 s3_8 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnor9    sel0 s3_9 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnor10   sel0 s3_10 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnor11   sel0 s3_11 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnor12   sel0 s3_12 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnor13   sel0 s3_13 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnor14   sel0 s3_14 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnor15   sel0 s3_15 vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* loop break and aux-gate filter
* xrbrk is the only element between vint and vintg: the loop benches break the loop there.
xrbrk     vint vintg vss rppd w=1u l=20u b=0         $ 5.3 kohm; w, l fixed by the loop benches
xcf_int   vintg vss cap_cmim w=26u l=26u             $ 1.0 pf: 30 mhz pole, cuts feed-through to the aux gate
xrbrk_ref vref vrefg vss rppd w=1u l=20u b=0
xcf_ref   vrefg vss cap_cmim w=26u l=26u

* aux pair
* The integrator inverts, so the vref device drains stage 1's outp side (corp): negative feedback.
xma_int   corn vintg src_int vss sg13_hv_nmos w=40u l=1u ng=4  $ 36 ua, gm 0.45 ms: 1/gm 2.2 kohm << r_deg/2
xma_ref   corp vrefg src_ref vss sg13_hv_nmos w=40u l=1u ng=4

* aux degeneration
xrd_i1    src_int deg_i   vss rppd w=1u l=31.3u b=0  $ 8 kohm unit, 32 kohm in all: f_hp ~125 khz at tt with the stage loads of 38.5 um
xrd_i2    deg_i   deg_mid vss rppd w=1u l=31.3u b=0
xrd_r2    deg_mid deg_r   vss rppd w=1u l=31.3u b=0
xrd_r1    deg_r   src_ref vss rppd w=1u l=31.3u b=0

* aux tails
xmt_int   src_int ibias vss vss sg13_hv_nmos w=7u l=1u ng=1  $ 1.75 x the ota's 4u/1u diode: 35 ua; vdsat 0.27 v
xmt_ref   src_ref ibias vss vss sg13_hv_nmos w=7u l=1u ng=1

.ends dcoc
