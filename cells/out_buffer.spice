* out_buffer: nmos source followers into the adc
.subckt out_buffer inp inn outp outn vdd vss ibias

* followers
xmf_p  vdd inp outp vss sg13_hv_nmos w=80u l=0.45u ng=8   $ gm ~3.5 ms at 0.3 ma: pole ~140 mhz into 4.2 pf; wide for gm/id, cgs bootstrapped
xmf_n  vdd inn outn vss sg13_hv_nmos w=80u l=0.45u ng=8

* current sinks
xmb_dio ibias ibias vss vss sg13_hv_nmos w=8u l=1u ng=2   $ 20 ua at half the sinks' usual density: vdsat 0.7 x
xmb_p   outp ibias vss vss sg13_hv_nmos w=112u l=1u ng=28 $ 14 x the diode in its 4u fingers: 0.3 ma at the landed bias; room for the 0.25 v swing at the slow output cm
xmb_n   outn ibias vss vss sg13_hv_nmos w=112u l=1u ng=28

.ends out_buffer
