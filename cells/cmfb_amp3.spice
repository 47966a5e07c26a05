* cmfb_amp3: two-stage miller amplifier of the third stage's common-mode loop, cm against vcm into the pmos gates
.subckt cmfb_amp3 cm vcm out vdd vss ibias

* first-stage tail
xmt1 tail1 ibias vss vss sg13_hv_nmos w=1.2u l=4u ng=1 $ 4 ua: 1/5 of the stage's 6u/4u reference

* input pair
* Degenerated to gm ~8 us: the pmos sources give the loop a gain of ~10, so cc stays at 4.5 pf.
* cm drives the mirror's output side, so that the loop is negative.
xm1 d1 vcm src1 vss sg13_hv_nmos w=4u l=2u ng=1 $ small gate load on vcm; l 2u for matching
xm2 x cm src2 vss sg13_hv_nmos w=4u l=2u ng=1
xrd1 src1 tail1 vss rhigh w=1u l=74u b=0 $ 100 kohm: gm_eff ~8 us, 0.2 v drop at 2 ua
xrd2 src2 tail1 vss rhigh w=1u l=74u b=0

* first-stage mirror
xm3 d1 d1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1 $ vsg ~0.95 v at 2 ua
xm4 x d1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1

* second stage
xm5 out x vdd vdd sg13_hv_pmos w=100u l=2u ng=10 $ 80 ua: 0.4 x cmfb_amp's into pmos gates 0.3 x the gain stage's
xm6 out ibias vss vss sg13_hv_nmos w=24u l=4u ng=4 $ 80 ua sink: four reference units, so the stage stays within 0.9 ma

* miller compensation
xrz x cz vss rppd w=0.5u l=7.47u b=0 $ rz 4 kohm: left-half-plane zero near 10 mhz
xcc1 cz out cap_cmim w=27.35u l=27.35u $ cc 4.57 pf as four units (the generator draws 30 um at most): crossover ~1.8 mhz
xcc2 cz out cap_cmim w=27.35u l=27.35u
xcc3 cz out cap_cmim w=27.35u l=27.35u
xcc4 cz out cap_cmim w=27.35u l=27.35u

.ends cmfb_amp3
