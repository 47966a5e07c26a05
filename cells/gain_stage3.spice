* gain_stage3: third gain stage, degenerated nmos pair with split tails, tapped rppd string and rppd loads, cmfb-driven pmos sources
.subckt gain_stage3 inp inn outp outn vdd vss ibias vcm s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
.include degen_string3.spice
.include cmfb_amp3.spice

* bias reference
xmref ibias ibias vss vss sg13_hv_nmos w=6u l=4u ng=1 $ 20 ua unit; l 4u: the tails' density, vdsat small for the input's trough
xcref ibias vss cap_cmim w=18u l=18u $ 0.5 pf: filters reference noise

* split tails
xmtp src_p ibias vss vss sg13_hv_nmos w=108u l=4u ng=18 $ 18 units: 0.36 ma; low density for vdsat, its noise is referred through 30 db
xmtn src_n ibias vss vss sg13_hv_nmos w=108u l=4u ng=18

* input pair
* outp is the drain of the inn device: the stage is non-inverting by naming.
* No neutralisation: at tap 0 (codes 0..30) the miller gain is one, where cross-coupled cmim of cgd leaves
* stage 2's load at 2 cgd; the narrow pair keeps that small.
xmip outn inp src_p vss sg13_hv_nmos w=240u l=0.45u ng=24 $ gm 5.5 ms at 0.36 ma; 0.48 x stage 2's width for its input capacitance
xmin outp inn src_n vss sg13_hv_nmos w=240u l=0.45u ng=24

* degeneration string
xdeg src_p src_n s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vss degen_string3

* loads
xrlp vdd outp vss rppd w=2u l=88u b=0 $ rl 11.4 kohm: gm rl' about 50; no higher, since the tails' and pmos noise at tap 0 and the code-45 pole go as rl'
xrln vdd outn vss rppd w=2u l=88u b=0

* pmos current sources
xmpp outp pgate vdd vdd sg13_hv_pmos w=100u l=4u ng=10 $ 0.27 ma at typical; narrow for a large vdsat (less noise current, less drain capacitance), 0.2 v left at slow under the thd tone
xmpn outn pgate vdd vdd sg13_hv_pmos w=100u l=4u ng=10

* cm sense
xrsp outp cm vss rppd w=0.5u l=440u b=0 $ 230 kohm = 20 x rl: 2.5 % differential load
xrsn outn cm vss rppd w=0.5u l=440u b=0
xcsp outp cm cap_cmim w=2.8u l=2.8u $ 12 ff: the sense's rc as in the gain stage
xcsn outn cm cap_cmim w=2.8u l=2.8u

* cmfb amplifier
* xrbrk is the only element between cmfb_out and pgate: the loop bench breaks the loop there.
xcmfb cm vcm cmfb_out vdd vss ibias cmfb_amp3
xrbrk cmfb_out pgate vss rppd w=2u l=2u b=0 $ ~0.3 kohm gate isolation, pole far above crossover; w, l fixed by the loop bench

.ends gain_stage3
