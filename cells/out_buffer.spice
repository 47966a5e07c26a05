* out_buffer: nmos source followers into the adc
.subckt out_buffer inp inn outp outn vdd vss ibias

* followers
xmf_p  vdd inp outp vss sg13_hv_nmos w=60u l=0.45u ng=6   $ gm 4.6 ms at 0.63 ma: pole ~190 mhz into 4.2 pf, gain 0.86
xmf_n  vdd inn outn vss sg13_hv_nmos w=60u l=0.45u ng=6

* current sinks
xmb_dio ibias ibias vss vss sg13_hv_nmos w=8u l=1u ng=2   $ 20 ua at half the sinks' usual density: vdsat 0.7 x
xmb_p   outp ibias vss vss sg13_hv_nmos w=240u l=1u ng=24 $ 30 x the diode: 0.63 ma; room for the 0.25 v swing at 0.74 v output cm, slow
xmb_n   outn ibias vss vss sg13_hv_nmos w=240u l=1u ng=24

* estimated wire loads
xcw_p outp vss cparasitic c=40f   $ ~200 um of metal2 to the pad
xcw_n outn vss cparasitic c=40f

.ends out_buffer
