* dcoc: offset-cancellation loop, rhigh/cmim integrator on a miller ota driving an rppd-degenerated aux pair
.include miller_ota.spice

.subckt dcoc senp senn vref corp corn vdd vss ibias
+ s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 s3_8 s3_9 s3_10 s3_11 s3_12 s3_13 s3_14 s3_15

* integrating amplifier
xota      np nm vint vdd vss ibias miller_ota                 $ unity gain ~5 mhz, far above the loop's 0.14 mhz

* differential integrator
xr_sp1    senp sen_midp vss rhigh w=1u l=101u b=0    $ 150 kohm unit, two in series: r 300 kohm; w 1u keeps the width tolerance small
xr_sp2    sen_midp nm   vss rhigh w=1u l=101u b=0
xr_sn1    senn sen_midn vss rhigh w=1u l=101u b=0
xr_sn2    sen_midn np   vss rhigh w=1u l=101u b=0
xc_int    nm vint cap_cmim w=51u l=51u               $ 3.9 pf: rc 1.17 us; bottom plate on vint, the driven node
xc_ref    np vref cap_cmim w=51u l=51u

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

* estimated wire loads
xcw_nm    nm    vss cparasitic c=5f
xcw_np    np    vss cparasitic c=5f
xcw_vintg vintg vss cparasitic c=10f                 $ ~50 um to the aux pair
xcw_vrefg vrefg vss cparasitic c=10f

.ends dcoc
