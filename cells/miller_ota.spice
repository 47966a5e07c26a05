* miller_ota: two-stage miller ota of the offset loop, pmos input, single-ended
.subckt miller_ota inp inn out vdd vss ibias

* bias
xmb_dio   ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1      $ nmos bias unit: 20 ua at vov ~0.3 v
xmb_cp    pbias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1
xmp_dio   pbias pbias vdd vdd sg13_hv_pmos w=10u l=2u ng=2     $ pmos unit; l 2u for copy accuracy

* input pair
* The pair sits in its own n-well on tail_p, so it has no body effect.
xmp_tail  tail_p pbias vdd vdd sg13_hv_pmos w=10u l=2u ng=2    $ one unit: 23 ua; vsd >= 0.6 v at 3.0 v
xmp_inp   stage1_out inp tail_p tail_p sg13_hv_pmos w=20u l=2u ng=4  $ gm 76 us; 40 um^2 for 1.0 mv vt sigma
xmp_inn   stage1_mir inn tail_p tail_p sg13_hv_pmos w=20u l=2u ng=4

* first-stage mirror
xmn_mir   stage1_mir stage1_mir vss vss sg13_hv_nmos w=8u l=8u ng=2  $ long: low gm (its mismatch counts x gm_mir/gm_in), high ro
xmn_mout  stage1_out stage1_mir vss vss sg13_hv_nmos w=8u l=8u ng=2

* second stage
xmn_cs    out stage1_out vss vss sg13_hv_nmos w=48u l=8u ng=8  $ 6 x the mirror at 6 x its current: no systematic offset
xmp_cs    out pbias vdd vdd sg13_hv_pmos w=30u l=2u ng=6       $ 3 units: 69 ua; vdsat 0.37 v sets the top of the swing

* miller compensation
xcc1      stage1_out comp_mid cap_cmim w=26.15u l=26.15u       $ 2.05 pf as two units under the generator's 30 um: pm 75 deg in the integrator (1.35 pf gave 62)
xcc2      stage1_out comp_mid cap_cmim w=26.15u l=26.15u
xrz       comp_mid out vss rppd w=1u l=30u b=0                 $ 7.9 kohm > 1/gm_cs: zero in the left half plane

.ends miller_ota
