* gain_stage3: third gain stage, degenerated nmos pair with split tails, tapped rppd string and rppd loads, cmfb-driven pmos sources
.subckt gain_stage3 inp inn outp outn vdd vss ibias vcm s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
.include degen_string3.spice
.include cmfb_amp.spice

* bias reference
xmref ibias ibias vss vss sg13_hv_nmos w=6.75u l=12u ng=1 $ 20 ua unit; long l puts every copy at a large vov
xcref ibias vss cap_cmim w=18u l=18u $ 0.5 pf: filters reference noise

* split tails
xmtp src_p ibias vss vss sg13_hv_nmos w=270u l=12u ng=40 $ 40 units: 0.8 ma; l 12u for low gm (noise), vdsat fits the cold headroom
xmtn src_n ibias vss vss sg13_hv_nmos w=270u l=12u ng=40

* input pair
* outp is the drain of the inn device: the stage is non-inverting by naming.
xmip outn inp src_p vss sg13_hv_nmos w=500u l=0.45u ng=50 $ gm 12 ms at 0.8 ma (gm/id 15): 1/gm 83 ohm
xmin outp inn src_n vss sg13_hv_nmos w=500u l=0.45u ng=50

* neutralisation
* Each gate to the opposite drain: the previous stage sees (cgd + cn) + g(cgd - cn), not cgd(1 + g).
xcnp inp outp cap_cmim w=12u l=12u $ 0.225 pf, 1.7 x the pair's cgd: also cancels the drawn stage's own inp-outn coupling
xcnn inn outn cap_cmim w=12u l=12u

* degeneration string
xdeg src_p src_n s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vss degen_string3

* loads
xrlp vdd outp vss rppd w=2u l=38.5u b=0 $ rl 5.0 kohm: with the string at 0.8 x revision b's, same gain and more gm at tap 15 (input noise); 0.8 keeps segment 14's halves at the rppd's 0.5 um
xrln vdd outn vss rppd w=2u l=38.5u b=0

* pmos current sources
xmpp outp pgate vdd vdd sg13_hv_pmos w=320u l=4u ng=32 $ 0.59 ma at typical (stage 2); l 4u halves gds, so ro >> rl at 3.0 v, 125 c
xmpn outn pgate vdd vdd sg13_hv_pmos w=320u l=4u ng=32

* cm sense
xrsp outp cm vss rppd w=1u l=464u b=0 $ 120 kohm = 24 x rl: 2.1 % differential load
xrsn outn cm vss rppd w=1u l=464u b=0
xcsp outp cm cap_cmim w=4u l=4u $ 24 ff: flat sense to the cmfb crossover
xcsn outn cm cap_cmim w=4u l=4u

* cmfb amplifier
* xrbrk is the only element between cmfb_out and pgate: the loop bench breaks the loop there.
xcmfb cm vcm cmfb_out vdd vss ibias cmfb_amp
xrbrk cmfb_out pgate vss rppd w=2u l=2u b=0 $ ~0.3 kohm gate isolation, pole far above crossover; w, l fixed by the loop bench

.ends gain_stage3
