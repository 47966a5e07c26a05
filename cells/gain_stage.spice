* gain_stage: one dB-linear gain stage of caysel-gain (0.7 .. 15.7 dB in 1 dB steps, one-hot selects).
* Degenerated NMOS pair with split tails, tapped rppd string, rppd loads with CMFB-driven PMOS sources.
*
* Ports (in order):
*   inp, inn     input   pair gates, DC-coupled, CM = vcm +- 0.1 V; Cgd 0.13 pF each, neutralised by
*                        0.17 pF cross-coupled cmim (input sees ~(Cgd + Cn) + G(Cgd - Cn), not Cgd(1+G))
*   outp, outn   output  outp = drain of the inn device (non-inverting by naming); CM = vcm;
*                        load: next stage input (or buffer gate) + 30 fF wire (+ aux pair on stage 1)
*   vdd, vss     supply  3.0 .. 3.6 V
*   ibias        input   20 uA sunk into the pin from the bias block's PMOS mirror (diode here),
*                        1.43 V at typical (diode 6.75u/12u)
*   vcm          input   0.7 VDD reference; gate load only (cmfb_amp input), no DC current
*   s1 .. s15    input   static selects 0 / vdd, one-hot; s_k high sets k dB, none sets 0 dB
* Supply current: 1.82 mA typical (tails 2 x 0.80 mA, CMFB 0.204 mA, reference 0.020 mA).
* Owns (architecture, sections 3 to 5): stage gain plan (G_k = 0.7 + k dB), "stages 2 x 1.1 mA"
* supply line (uses 1.82 mA, within the 1.9 mA stage allowance), noise lines Rd / tails / PMOS
* sources / pair / RL, stage pole, P1dB at code 0, cold headroom of tails, PMOS sources and
* switches, CMFB stability and start-up.
* Gain: G_k = RL'/(Rd_k/2 + 1/gm); every resistor in the ratio (RL, string, sense) is rppd. Taps
* solved on the loaded stage (degen_string.spice). The pair's output conductance (gds 0.36 mS at
* L=0.45u) adds to 1/gm: the fitted constant term is ~0.23 kohm (1/gm + RL'/(gm ro)), not 83 ohm.
* Gain against corners (design review DR2): what moves it, one factor at a time from typical
* (revision B diagnosis, first-cut cell): temperature 125 C -0.13 / -0.36 dB (tap 0 / tap 15),
* VDD 3.0 V -0.13 / -0.09, res_wcs +0.05 / +0.07, mos_ss -0.04 / -0.03. Hot, 1/gm rises at the fixed
* tail current, Ron rises and the PMOS sources (Vsd = 0.3 VDD) lose output resistance; every 1 uS
* of PMOS gds costs ~0.05 dB. Raising the tail current hot (a gm-tracking or PTAT bias) restores gm
* but makes the PMOS gds worse: with an ideal 1.15 .. 1.45 x current at slow the tap-15 gain fell
* further. Revision B therefore lengthens the PMOS (same W/L, same noise) and halves Ron.
* Internal nets with fixed names (loop-break benches): cmfb_out, pgate, xrbrk between them.
* Junction areas: as/ad/ps/pd left at 0 on every MOS, the kit computes them from w and ng.
*
* Performance (revision B schematic runs, stage 1 loaded by a copy of the stage at tap 15 plus the
* aux-pair load 2 x 35 uA / 50 fF and 30 fF wire; 1 MHz):
*   gain, typical: 0.700 .. 15.700 dB, every code within 0.001 dB of 0.7 + k dB, steps 1.000 dB
*     (revision B schematic run, tt/typ/3.3 V/27 C)
*   shift from typical, tap 0 / tap 15: -0.12 / -0.35 dB (slow: ss/wcs/3.0 V/125 C),
*     -0.03 / +0.04 dB (fast: ff/bcs/3.6 V/-40 C), -0.00 / +0.16 dB (cold: ss/wcs/3.0 V/-40 C)
*     (first cut: -0.43 / -0.64 slow)
*   steps: 0.957..0.997 dB slow, 0.992..1.037 dB fast, 1.004..1.019 dB cold
*   CMFB phase margin (Middlebrook, scratch copy): 74.5 deg tt, 76.0 slow, 71.6 fast, 78.5 cold;
*     crossover 1.4 .. 2.4 MHz
*   input noise, tap 15, 1 MHz: 10.15 nV/rtHz tt, 12.21 nV/rtHz slow
*   -3 dB bandwidth, tap 15: stage 1 36.6 MHz tt, 35.7 MHz slow; two stages 28.1 MHz tt, 26.7 MHz slow
*   headroom, cold, input CM vcm - 0.1 V, at rest: tails Vds - Vdsat = 0.45 V, PMOS sources 0.44 V,
*     switch 15 Vgs - Vth = 1.06 V (Ron 9 ohm)
* Whole chip (revision B schematic runs, the project's benches, code 30): chain gain 30.26 dB tt,
*   29.30 slow, 30.42 fast, 30.42 cold; bandwidth 27.2 / 25.6 / 28.4 / 27.3 MHz; noise 10.8 / 12.9 /
*   9.1 / 10.6 nV/rtHz; CMFB PM 72.4 / 74.5 / 68.8 / 76.7 deg; P1dB 0.98 / 0.57 / 1.09 / 0.91 V;
*   supply 5.47 mA tt; start-up 2.6 .. 3.7 us (tt / slow / fast / cold).
* Open: chain gain at slow is 0.96 dB under typical (the row, 29..31 dB, is met; the
* architecture's corner budget, section 5, is +-0.8 dB): the tap-15 stage gain still falls
* 0.35 dB hot (1/gm at fixed current); the stage's noise at slow is 12.2 nV/rtHz.

.subckt gain_stage inp inn outp outn vdd vss ibias vcm s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
.include degen_string.spice
.include cmfb_amp.spice

* bias reference: 20 uA diode, the unit of every NMOS current source of the stage
xmref ibias ibias vss vss sg13_hv_nmos w=6.75u l=12u ng=1 $ unit 6.75u/12u: long L so that every mirrored source runs at a large Vov
xcref ibias vss cap_cmim w=18u l=18u $ 0.5 pF: filters reference noise (common mode to both tails)

* split tails, one per source: 40 units each = 0.8 mA; Vdsat 0.62 V typical, 0.57 V cold
xmtp src_p ibias vss vss sg13_hv_nmos w=270u l=12u ng=40 $ 40 x unit: 0.8 mA; L=12u: low gm (large Vov) for low noise, Vdsat fits the cold headroom
xmtn src_n ibias vss vss sg13_hv_nmos w=270u l=12u ng=40 $ matched to xmtp (interdigitate with the reference)

* input pair: 0.8 mA a side, gm 12.0 mS (gm/ID 15, 1.6 uA/um) at L=0.45u; sources at 1.37 V, drains at vcm (2.31 V) typical
xmip outn inp src_p vss sg13_hv_nmos w=500u l=0.45u ng=50 $ 1/gm 83 ohm; Cgd ~0.13 pF, cancelled by xcnp/xcnn below
xmin outp inn src_n vss sg13_hv_nmos w=500u l=0.45u ng=50 $ matched to xmip (common centroid)

* cross-coupled neutralisation: each gate to the opposite drain, so the next stage sees (Cgd + Cn) + G(Cgd - Cn)
* instead of Cgd(1 + G) on its driving node
xcnp inp outp cap_cmim w=10.6u l=10.6u $ 0.17 pF, ~1.3 x the pair's Cgd: slight over-neutralisation leaves margin for layout capacitance at out1
xcnn inn outn cap_cmim w=10.6u l=10.6u $ matched to xcnp (same unit, placed symmetrically across the pair)

* degeneration string between the sources (taps solved, see degen_string.spice)
xdeg src_p src_n s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vss degen_string $ Rd_15 1.12 kohm .. Rd_0 8.31 kohm

* rppd loads (layout: RL pair interdigitated, dummies at the ends)
xrlp vdd outp vss rppd w=2u l=46u b=0 $ RL 6.0 kohm: RL' ~4.9 kohm with sense, PMOS and pair ro; 165 uA at 0.99 V
xrln vdd outn vss rppd w=2u l=46u b=0 $ matched to xrlp

* PMOS current sources (CMFB-driven), 0.64 mA each at typical (RL carries 0.16 mA); pgate 1.87 V typical
xmpp outp pgate vdd vdd sg13_hv_pmos w=320u l=4u ng=32 $ W/L 80 as in the first cut (same Vov, gm and noise); L=4u: gds halved, ro >> RL at 3.0 V/125 C
xmpn outn pgate vdd vdd sg13_hv_pmos w=320u l=4u ng=32 $ matched to xmpp

* CMFB sense: rppd >= 20 x RL with a small cmim across each
xrsp outp cm vss rppd w=1u l=464u b=0 $ 120 kohm = 20 x RL: CM sense, 2.5 % differential load
xrsn outn cm vss rppd w=1u l=464u b=0 $ matched to xrsp
xcsp outp cm cap_cmim w=4u l=4u $ 24 fF: keeps the sense flat to the CMFB crossover
xcsn outn cm cap_cmim w=4u l=4u $ matched to xcsp

* CMFB amplifier and gate-isolation resistor (loop-break point)
xcmfb cm vcm cmfb_out vdd vss ibias cmfb_amp $ 104 uA; mirrors from this stage's reference diode
* xrbrk: gate-isolation resistor, ~0.3 kohm, the only element between cmfb_out and pgate (loop-break point)
xrbrk cmfb_out pgate vss rppd w=2u l=2u b=0 $ ~0.3 kohm gate isolation (pole far above the loop's crossover); w, l fixed: cmfb_loop breaks the loop here against a copy of this size

* estimated wire loads
xcw_outp outp vss cparasitic c=30f $ output route
xcw_outn outn vss cparasitic c=30f $ output route
xcw_srcp src_p vss cparasitic c=20f $ source route to string and tail
xcw_srcn src_n vss cparasitic c=20f $ source route to string and tail
xcw_pgate pgate vss cparasitic c=10f $ gate route to both PMOS sources

.ends gain_stage
