* out_buffer: nmos source followers into the adc
.subckt out_buffer inp inn outp outn vdd vss ibias

* followers
xmf_p  vdd inp outp vss sg13_hv_nmos w=60u l=0.45u ng=6   $ gm 4.6 ms at 0.63 ma: pole ~190 mhz into 4.2 pf, gain 0.86
xmf_n  vdd inn outn vss sg13_hv_nmos w=60u l=0.45u ng=6

* current sinks
xmb_dio ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1   $ nmos bias unit: 20 ua
xmb_p   outp ibias vss vss sg13_hv_nmos w=120u l=1u ng=12 $ 30 units: 0.63 ma; vdsat 0.27 v against vds 0.99 v cold
xmb_n   outn ibias vss vss sg13_hv_nmos w=120u l=1u ng=12

* estimated wire loads
xcw_p outp vss cparasitic c=40f   $ ~200 um of metal2 to the pad
xcw_n outn vss cparasitic c=40f

.ends out_buffer
