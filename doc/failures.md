# Design failures met, and what fixed them

Each entry: what failed, why, what fixed it. Figures are from first-cut schematic runs
(block decks while the block was designed, or the signoff benches where named).

## Gain stage

**CMFB phase margin 53 deg at tt in the first cut.**
Why: the CMFB amplifier's second stage ran on 20 uA and could not drive the PMOS gate load.
Fix: 100 uA second stage, Cc 3.0 pF, Rz 2 kohm: 70.4 deg (tt) .. 66.6 deg (fast) in the chip (cmfb_loop bench).

**Stage gain at the slow corner fell 1.15 dB at every code.**
Why: the first PMOS current sources (L = 1 um) sat near triode at 3.0 V / 125 C (ro 25 kohm) and loaded RL.
Fix: PMOS sources 160u/2u; the shift fell to -0.43 .. -0.64 dB a stage (still the chain_gain miss at slow, see signoff/pending).

**Input noise at slow was 15.5 nV/rtHz.**
Why: tails at L = 2 um had gm 4.5 mS, while the cold headroom run showed 0.75 V unused.
Fix: tails, reference and CMFB sinks at L = 12 um: 12.3 nV/rtHz for the stage, 13.0 for the chip (noise bench, slow).

**Input noise at slow 12.89 nV/rtHz against the stretch row's 12 (noise bench, extracted stage).**
Why: the PMOS sources and the tails (56.6 and 42.8 of 166 nV^2/Hz) are referred to the input through the stage's Gm at tap 15, and at fixed current each needs more Vdsat than 3.0 V has once THD is mended (+0.40 and +0.84 V at slow for 12 alone; doc/blocks.md, gain stage).
Fix: attempt 1, loads (RL 0.75 x) and string (lengths 0.72 x) shortened together: 10.29 nV/rtHz at slow, steps 0.90 .. 1.12 dB, bandwidth 28.9 MHz, CMFB margin 77.8 deg, P1dB 0.65 V, f_HP 63 kHz (worst corners; the old extraction with the new lengths written into it).
Attempt 2, not taken: the pair in isolation boxes with its bulk on its sources (kit's isolbox, no body effect; RL 0.85 x for the gain): 11.47 nV/rtHz at slow, and 0.17 V more for the tails at slow, but two boxes split the pair's common centroid; with the shortened resistors as well (RL 0.64 x), 9.27 nV/rtHz at slow, 36.8 MHz, CMFB margin 80.8 deg.

**At the redraw segment 14's halves (0.435 um) fell under the rppd's 0.5 um minimum length, and LVS failed (the generator draws 0.5 um).**
Why: the step between taps 15 and 14 needs about 12 % of Rd_15/2 + 1/gm', and 0.72 x the string left 73 ohm for it, 80 ohm being the least that two 0.5 um halves give.
Fix: attempt 3, string 0.8 x and loads 38.5 um, taps solved again on the chain at typical: 11.36 nV/rtHz at slow (stretch 12: met), steps 0.915 .. 1.063 dB, code-30 gain 29.50 dB at slow (signoff run, redrawn stage extracted); f_HP fell with RL', so the aux degeneration went from 40 to 32 kohm (126.5 kHz at tt).

**First tap guess 2.3 dB low at tap 15.**
Why: the gain's constant term was about 0.3 kohm (pair gds times RL' plus body effect), not the nominal 1/gm of 83 ohm.
Fix: taps solved on the loaded stage by a per-tap Newton step (five iterations); every code within 0.001 dB of 0.7 + k dB at tt.

**Code-30 gain of the chip 28.65 dB at slow (row 29..31), 1.6 dB under typical (signoff run, first cut).**
Why: hot, 1/gm at the fixed tail current rises, the switches' Ron rises about 50 %, and the PMOS sources (Vsd = 0.3 VDD at 3.0 V) lose output resistance; temperature alone moved tap 15 by -0.36 dB a stage.
Fix: PMOS sources 320u/4u (same W/L, half the gds, same noise) and switches twice as wide (Ron 1 % of Rd); taps re-solved: 29.30 dB at slow (chain bench).

**The planned gm-tracking tail bias (design review DR2's fallback) made the slow corner worse.**
Why: tail current raised 1.15 .. 1.45 x hot (an ideal source standing in for the bias, block runs only) restores gm but raises the PMOS sources' gds at their 0.3 VDD headroom, about 0.05 dB per uS: tap 15 fell further (15.42 -> 14.10 dB).
Fix: not adopted; the stage keeps a copy of IBIAS and the longer PMOS above.

**CMFB phase margin fell to 50 .. 62 deg when the PMOS sources grew to 320u/4u.**
Why: four times the gate area moved the pgate pole towards the loop's crossover.
Fix: CMFB second stage 100 -> 200 uA and Cc 3.0 -> 4.5 pF: 68.8 .. 76.7 deg in the chip.

**Chip bandwidth 16.7 MHz at cold (row 15 MHz, before layout capacitance).**
Why: stage 2's 500 um pair has Cgd ~0.13 pF a side, multiplied by (1 + G) = 7 on stage 1's ~5 kohm output.
Fix: cross-coupled neutralisation cmim (0.17 pF, inp to outp and inn to outn) in each stage: 25.6 .. 28.4 MHz at the four corners.

## Offset loop

**The integrator's OTA was inverting the wrong way: vint railed at 3.3 V, outputs 1.3 V apart.**
Why: the first stage's output was taken on the inn device's drain, but the NMOS second stage inverts again.
Fix: first-stage output on the inp device's drain, mirror diode on the inn side.

**f_HP 112 kHz against the 140 kHz target.**
Why: the hand formula left out 1/gm of the aux pair, RL' of 4.95 kohm and the buffer's 0.86.
Fix: R_deg 4 x 10 kohm and aux W 40 um (gm 0.45 mS): 139 kHz in the block's fixture, 124 kHz in the chip at tt (hp bench).

**OTA phase margin 62 deg (target 65) in the integrator, unity gain at 7.4 MHz.**
Why: Cc of 1.35 pF was too small for gm_in of 76 uS against the second pole.
Fix: Cc 2.05 pF: 74 .. 83 deg at the four corners (ota_loop bench).

## Benches and measurement

**The loop benches read both the CMFB and the offset loop as positive feedback.**
Why: the Norton-form injection derives the load-side current as a small difference of two large ones; the reference copy of the break resistor, at 0 V, read 0.14 % off the biased one in the loop, which flipped the sign where the loop gain is 1e5.
Fix: the reference copy sits at the loop resistor's own DC bias (a first .op sets it); the phase margins now agree with the block designers' series-source runs (70.4 against 71.3 deg).

**The offset bench gave the same output offset for +5 mV and -5 mV of input DC.**
Why: in .tran the input source's SIN offset (0) replaced its DC value, so the input DC vanished.
Fix: the SIN offset is the input DC (benches/lib/fixture.inc); vint now moves 0.11 / 0.46 V with the polarity.

**Every .op-based bench at the cold and fast corners reached its operating point only through ngspice's transient fallback (signoff run note).**
Why: Newton, gmin stepping and source stepping failed on the chip's three high-gain DC loops; nodesets at the expected levels did not help.
Fix: `itl1=2000 rshunt=1e12` in signoff/pga.toml's [spice] options (1 Tohm from every node to ground): source or gmin stepping now converges; the operating points agree with the transient ones within reltol.

## Drawn gain stage

**The rhigh resistors of the CMFB amplifier failed rule Rhi.c in the kit's DRC.**
Why: Magic writes no nSD over rhigh, and a marker drawn only over the resistor body leaves the contact heads without the 0.18 um enclosure.
Fix: layout/markers.py draws nSD over the whole rhigh poly, heads included, grown by 0.18 um.

**Via3 at the ends of the assembly's channel wires failed M4.c1 and V3.c1 (endcap enclosure).**
Why: a via region painted exactly on a wire's end leaves no endcap.
Fix: the assembly's via stacks (`jog` in layout/lib.tcl) extend their metals 0.3 um beyond the cuts.

**The first extraction read 19.9 MHz of bandwidth at slow, under the layout budget of 20 MHz (row 15).**
Why: the drawn stage adds about 265 fF of wiring to each output (65 fF of it between outp and outn) and 110 fF to each input, and its inp-outn coupling (24 fF) exceeds its inp-outp coupling (11 fF), which adds Miller capacitance on out1.
Fix: neutralisation cmim 10.6 -> 12 um (0.225 pF): 22.2 MHz at slow with no peaking (signoff run signoff/pga.toml, extracted stage; the bw deck rerun by hand on the extracted netlist read 21.4 MHz with 11.4 um caps).

**The chip benches ran about 20 times slower on the extracted stage than on its schematic.**
Why: the extraction writes every finger as its own device, 579 devices a stage, and the benches spend their time in the MOS models.
Fix: `make netlist` merges parallel fingers into one device each (142 devices); gain within 0.001 dB and bandwidth 1.6 % lower than the unmerged netlist.

**The CMFB phase margin on the extracted stage fell to 65.2 deg at fast and 63.7 deg at the ff/bcs/125 C/3.0 V crossing (row 60, loop budget 65).**
Why: the drawn stage adds wiring on the outputs and on pgate, which moves the loop's non-dominant poles down (68.8 deg at fast on the schematic).
Fix: Rz 2 -> 4 kohm (rppd w 0.5 instead of 1 um, same footprint), whose zero near 10 MHz restores phase lead: 68.9 deg at that crossing (cmfb_loop by hand on its extracted netlist; 69.1 with 4 kohm at w 1 um, 74.3 with 6 kohm).

## Every block drawn

**A drawn stage-3 switch came out as another switch's device, and DRC failed on it.**
Why: the kit's Magic generator named two different devices (four fingers of 9.00 um, five of 9.40 um) with the same cell, `sg13_hv_nmos_83CYNF`, and drew both into that one cell; on that layout `signoff extract` ran Magic's ext2spice for more than 13 minutes without ending, and was stopped.
Fix: switch 10 of stage 3 is drawn as four fingers of 9.01 um (36.04 um against 36, 0.1 %, within LVS's 1 %), which the generator names apart; doc/layout/gain_stage3.md.

**A layout script that stopped on a Tcl error still passed `make layout`.**
Why: Magic exits 0 after a script error, and the GDS of an earlier build stood in build/layout.
Fix: the Makefile removes BLOCK.raw.gds before Magic draws, so a script that stops leaves no GDS and the build fails.

**layout/markers.py refused the output buffer's GDS.**
Why: it stops when it marks no resistor, to catch a resistor cell whose body it cannot read; the buffer has no resistor.
Fix: a layout with no resistor cell passes, and a resistor cell with no PolyRes shape still fails (tests/test_markers.py).

**The model bench lost the buffer's followers and the offset loop's OTA in their extracted netlists.**
Why: the extraction names a MOS's drain and source as it finds them, so the followers came out reversed, and the OTA's devices lie flat in the drawn dcoc rather than under xota.
Fix: the model bench finds a MOS with drain and source either way, orients it by its bulk, and finds the OTA by its nets (pair on its own well, mirror on the pair's drains).

**With the drawn dcoc the chain's gain at 1 MHz rose by 0.15 dB at code 45 (0.02 dB at code 30), and the model's largest difference from the transistors grew from 0.11 to 0.26 dB at tt (row model_gain, 0.3).**
Why: the tracking strings' tap nodes carry 5 to 10 fF of wire each; on the 1.7 Mohm string of code 45 that lags the loop at 1 MHz further and lifts the gain, and the model's string deck held only the resistors' and switches' own capacitances.
Fix: the model bench puts the extracted wire capacitances on the strings' nets into the string's admittance deck (a wire to the other side's string at twice its value): 0.159 dB at tt with dcoc, the buffer and the bias block extracted (`signoff sim signoff/pga.toml model --corner tt`).

**With every block extracted the chain's code-45 bandwidth at slow read 15.14 MHz, 11.5 % under the run with only the gain stage extracted (layout budget 10 %; row bw45 15 MHz).**
Why: the third stage's outputs carried 135 fF of wiring each on its 11.4 kohm loads, 35 fF of it between outp and outn (which a differential signal sees twice): the drain bands ran 30 um side by side outside the pair, 0.3 um apart, and the PMOS drain buses 0.7 um apart.
Fix: the outputs leave the pair at its end, narrower bands 1.1 um apart, PMOS buses 0.8 um (stage 3) and 1.2 um (gain stage) wide and about 2.7 um apart: 16.46 MHz at slow (`signoff run signoff/pga.toml`, every block extracted).

**With the string drawn under the core (the first packing of review case R14) the chain's code-0 response peaked at 1.08 dB at cold (row response_peak, 1 dB).**
Why: the string's source end lay 110 and 150 um from the pair's source pins; the straps' 17 to 22 fF on each source node lower the zero of each stage's degeneration at its low taps.
Fix: the string keeps its place beside the pair (straps of 1.35 squares) and the cmfb group moves under it instead, turned half round: 0.78 dB at cold (`signoff sim signoff/pga.toml response --corner cold`, every block extracted; 0.82 dB on this revision, with the string's tie columns); doc/layout/gain_stage.md, Packing.

**In the packed drawing LVS found the pair's drains and the neutralisation cmims cut off the outputs.**
Why: the output risers were cut to end at the new metal4 tracks under the pair's foot, but the risers were also what joined the drain bands of both pair rows and the cmims' metal2 tracks above the pair.
Fix: each riser runs from its track up through both rows' drain bands to its cmim's track (or to the top band where a stage has no neutralisation); 110 devices and 23 ports match.

**Four drawn blocks broke the kit's rules M5.e, M1.e and LU.b in 56 places, and passed the sign-off's DRC (the kit's KLayout deck).**
Why: every cmim top-plate island (bias, dcoc, both gain stages) stood 0.21 um, Metal5's plain space, from its bottom plate, a wide line that asks 0.24 um; the tail dummies' Metal1 plate stood 0.20 um under the gate bus above it (0.22 um); the middle of the gain stage's top pair row lay 24 um, and the string's switches 21 um (gain stage) and 20.4 um (stage 3), from every tie (20 um). The kit's deck checks M1.e and Mn.e against each metal's own wide part with a shielded separation, in which the wide shape's own edge hides the line beside it, and flags N+Activ under LU.b only where no part of a shape is near a tie.
Fix: islands 0.25 um from their plates, the dummies' plate 0.24 um under the bus, a tie across the top of the pair and tie columns between the string's switches on a Metal4 vss line; `layout/rules.py` holds the three rules as the kit's rule table states them and `make test` runs it on every drawn block (tests/test_layout_rules.py): none left, N+Activ at most 15.4 um from a tie.

## Model

**The first model read 0.40 dB under the transistors at code 15 (row model_gain 0.3).**
Why: it took the offset loop as a first-order high-pass (0.07 dB of droop at 1 MHz), while on transistors the loop's gain at 1 MHz lags past -90 degrees and lifts the gain by about 0.28 dB at code 30.
Fix: the model's T(f) carries the OTA's own gain in the integrator, the aux gates' filters and the bias block's vref impedance: 0.108 dB at tt, 0.078 to 0.118 dB over the corners (model bench, signoff sim).

**The model's open-loop offset sigma was 33 mV against 151 mV on transistors.**
Why: it took the kit's threshold draw alone; the kit also draws each instance's L by 3 nm, which on the 0.45 um pair moves Vgs four times more.
Fix: the model reads each device's current against L at its operating point (149 mV against 151 mV, make mismatch-check).

**The model's input noise read 6 to 8 % under the .noise bench.**
Why: it used the operating point's sid and sfl with the kit's flicker exponents; a .noise of single devices showed the nmos 40 % above that (the gate resistance's noise) and the pmos between the two exponents.
Fix: each device's drain noise from its own .noise at 0.1 and 1 MHz (10.76 against 10.79 nV/rtHz at tt).

**The model bench first took 4.5 minutes a corner.**
Why: every .ac after an alter solved the chip's operating point from zero, through source stepping.
Fix: `.nodeset` on every node from the bench's first operating point (16 s for the 31 codes).

## Revision C: THD at the slow corner

**THD at 0.5 V peak differential output, 2 MHz, code 15 read -36.0 dBc at slow on transistors (`thd` bench; stretch -50).**
Why: with one common mode at 0.7 VDD, stage 2's PMOS sources had 0.9 V of Vsd at 3.0 V and 125 C against a Vdsat of 0.62 V and the tone's 0.3 V peak a side.
Fix: attempt 1, one common mode lowered to VDD - 1.2 V: -56.9 dBc at slow, but stage 2's tails went 0.08 V into triode at the P1dB tone's peak at slow (scratch runs, doc/blocks.md).

**Attempt 2, split common modes (vcmo 0.75, stage 1 0.667, stage 2 0.583 VDD), read -49.8 dBc at slow and -55.8 at fast (was -63.7).**
Why: stage 2's pair runs at Vds = vcm2 - vcm1 + Vgs, and 1/12 VDD between the levels left it 0.35 V at the tone's peak; its third harmonic rose as the PMOS sources' fell.
Fix: attempt 3, 15 units (11/15, 2/3, 0.6 VDD) and buffer sinks at half density: -58.3 (tt), -51.9 (slow), -59.3 (fast), -60.4 dBc (cold), every tail and source at least 0.14 V beyond Vdsat at slow.

## The 45 dB chain

**The three-stage chip's every .op took about 11 s at tt (signoff sim, steps bench: 10 min a corner for 46 codes).**
Why: Newton, dynamic gmin stepping and true gmin stepping each failed before source stepping converged, at every code and corner.
Fix: `noopiter gminsteps=0` in the chip's spice options go straight to source stepping: the same operating point at the four corners (outputs, out1, vint equal to 7 digits) in 2.5 to 5 s.

**After the blocks were joined, the step from code 44 to 45 read 1.47 dB at tt (steps bench, schematic; row 1.3).**
Why: stage 3's taps had been solved on a chain whose offset-loop corner rose with stage 3's gain, so the taps made up for a 1 MHz droop that the tracking integrator no longer has.
Fix: `make taps` on the joined chain. Segment 14's halves then needed 0.43 um at 2 um width, under the rppd's 0.5 um, so the string was widened to 3 um (the same ratios): codes 30..45 within 0.005 dB after four passes.

**The bias block's copies were 4.5 to 11.3 % high (review R13).**
Why: the PMOS diode's Vsd was about 1 V against 2 V and more at the outputs, and the NMOS copy's Vds far from its diode's, at L = 1 and 2 um.
Fix: self-biased cascodes (a 26 kohm rppd in each reference branch) on both mirrors: 0.05 to 0.25 % over the four corners (bias_out bench, schematic).

**dcoc_loop at the cold corner stopped with "phase moves 164 deg between adjacent points" (signoff sim, schematic blocks).**
Why: the loop gain passes through a zero on the jw axis at 24.6 MHz, 86 dB under unity (a feed-through cancelling the loop's own path); its phase flips 180 degrees there at any sweep density (172 deg at 100 points a decade).
Fix: the margins read the phase through such a flip where |T| is under -40 dB at its lowest point (tests with the zero on both sides of the axis, and a jump at a large |T| that must still fail): 90.9 deg, 35.5 dB at cold.

**With stage 3's selects, the high-pass corner at code 45 would be 584 kHz at tt against 138 kHz at code 30 (hp bench, a plain integrator resistor).**
Why: the corner goes as the forward gain from stage 1's output, G2 G3 Abuf, and G3 rises 5.6 times from code 30 to 45.
Fix: the integrator's resistors are rhigh strings tapped by s3_1..s3_15 (R_k = R_0 10^(k/20)), tap 0 from a NOR of the selects: code 45 within 0.7 % of code 30 at tt.

**The model read the gain at code 45 0.51 dB under the transistors with the tapped string (model bench, tt).**
Why: the 1.7 Mohm string's own capacitance lags the loop by about 21 degrees at 1 MHz, which lifts the 1 MHz gain; the model took the string as a resistance.
Fix: the model bench simulates the string's admittance at each tap with its capacitance, and the integrator uses it.

**The hp bench refused to measure the corner at code 45 whenever it rose towards 1 MHz (post step, phase check at every code).**
Why: a corner measured against the 1 MHz gain reads less than 45 degrees there, so a slip that moves code 45's corner stopped the bench instead of failing its row.
Fix: the phase check that refuses a wrong-signed loop runs at code 30; the loop's sign does not depend on the code, so the other codes print their phase and their figures.

## Benches and measurement, open

**After the revision C redraw, source stepping fails at the fast corner in the steps, bw, hp, p1db and thd decks, and in dcoc_loop at cold (signoff run notes); the transient fallback gives their operating points.**
Why: not found. `gminsteps=50 srcsteps=50`, `srcsteps=200` and `itl1=5000 itl6=500` on a copy of the steps deck at fast all failed the same way.
Not fixed: the fallback's point is the designed one (stage 2's outputs at 2.160 V = 0.6 VDD at 3.6 V, the buffer's at 1.180 V), and every figure at fast lies in line with the other corners.
With three stages the fallback also serves some operating points at tt and cold (15 of the steps bench's 46 codes at tt, all 46 at fast, in the sign-off run). The default sequence without `noopiter gminsteps=0` falls back as often (14 at tt, 43 at fast) and gives every code's gain within 0.001 dB of the sign-off run's, so the chip's options did not cause it.

**At the cold corner the cmfb_loop bench's operating point on the extracted stage comes from ngspice's transient fallback (signoff run note), as does one offset sample at fast (sample 5 in the last run).**
Why: Newton, gmin and source stepping fail on that netlist at cold; on the schematic they converged in the earlier sign-off runs.
Not fixed: the loop reads negative with 121 dB of DC loop gain and a margin (79.5 deg) in line with the other corners, and that sample's offset (1.24 mV) lies among the others, so the fallback point is taken as the settled one.

**With mismatch on (signoff sim --samples), cmfb_loop and dcoc_loop can read a loop as positive.**
Why: the reference copy of the break resistor draws its own mismatch, and near 1e5 of loop gain a 0.1 % difference from the resistor in the loop flips the sign of the result.
Not fixed: the loop rows run without mismatch, as the specification sets them; a sampled loop margin needs a bench that reads the break resistor's own impedance.
