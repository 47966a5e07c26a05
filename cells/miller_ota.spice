* miller_ota: the offset loop's integrating amplifier (architecture, section 4)
*
* Single-ended two-stage Miller OTA: PMOS input pair on an NMOS mirror, NMOS common-source
* second stage on a PMOS source, Miller capacitor with an rppd nulling resistor.
*
* Ports, in order:
*   inp    in   non-inverting input; CM 0.9..1.5 V (the chain's output CM through the
*               integrator's rhigh); gate load ~0.13 pF
*   inn    in   inverting input; same level and load
*   out    out  to the integrator capacitor (3.9 pF to inn's node) and, through 5.3 kohm,
*               to the aux-pair gate and its filter capacitor (~1.3 pF all told);
*               swing about 0.4 V .. VDD-0.4 V by hand (Vdsat ~0.39 V
*               of either output device); no DC load
*   vdd vss     supply, 3.0..3.6 V
*   ibias  in   20 uA sourced into the pin; sits at one NMOS Vgs (~0.93 V at tt); the diode
*               here is also the dcoc's mirror reference (its aux tails hang on this gate)
*
* Supply current (tt, 3.3 V): 20 uA into ibias (from the bias block) + 23 uA (PMOS bias
* diode) + 23 uA (input tail) + 69 uA (second stage) = 0.135 mA: the line "OTA 0.15" of the
* architecture's supply budget (section 5). (The copies run 15 % above the 20 uA unit: the
* NMOS copy sits at Vds 1.2 V against the diode's 0.94 V.)
* Performance, first-cut schematic run (open loop into 1 pF, and inside dcoc's integrator):
*   DC gain: tt 107 dB; slow 102 dB; fast 110 dB; cold 106 dB
*   unity-gain frequency into 1 pF: tt 5.7 MHz; slow 4.0; fast 7.7; cold 6.2 MHz
*   unity-gain phase margin in the integrator (Middlebrook at the output; load: the 3.9 pF
*   integrator cmim back to inn, 20 fF wire, 5.3 kohm to the aux gate with 1 pF + 10 fF):
*   tt 75 deg at 5.3 MHz; slow 74 deg; fast 74 deg; cold 82 deg
*   input offset sigma, kit mismatch with fixed seeds (seen as the chip's output offset in
*   the dcoc fixture): tt 1.42 mV (40 seeds); slow 1.66, fast 1.60, cold 1.60 mV (20 each)
* Offset by hand: pair 20u/2u (W*L 40 um^2): sigma(dVt) = sqrt(2)*4.5 mV*um/sqrt(40) = 1.0 mV;
* mirror 8u/8u (64 um^2): sqrt(2)*7 mV*um/8 = 1.24 mV times gm_mir/gm_in (47/76 uS) = 0.77 mV;
* total about 1.3 mV sigma (kit figures, sg13g2_moshv_mismatch.lib).
* Junction areas (as, ad, ps, pd) are left at 0: the sg13_hv models compute them from w
* and ng.
* Layout: input pair common centroid (ABBA) with dummies, in its own n-well tied to
* tail_p; mirror pair matched the same way; the second-stage NMOS beside the mirror
* (same L, same orientation) so its Vgs tracks the mirror's (systematic offset);
* keep stage1_out short and away from out.

.subckt miller_ota inp inn out vdd vss ibias

* bias: NMOS diode on the 20 uA input, one NMOS copy into a PMOS diode
xmb_dio   ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1      $ the chip's NMOS bias unit: 20 uA at Vov ~0.3 V (Vgs 0.94 V tt)
xmb_cp    pbias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1      $ same unit: 20 uA into the PMOS diode
xmp_dio   pbias pbias vdd vdd sg13_hv_pmos w=10u l=2u ng=2     $ PMOS unit: Vsg 1.22 V at 23 uA (tt); L=2u for copy accuracy

* input tail and pair (bulk on the tail: own n-well, no body effect)
xmp_tail  tail_p pbias vdd vdd sg13_hv_pmos w=10u l=2u ng=2    $ 1 unit: 23 uA tail; Vsd 1.14 V at tt, >= 0.6 V at 3.0 V (CM 1.0 V)
xmp_inp   stage1_out inp tail_p tail_p sg13_hv_pmos w=20u l=2u ng=4  $ 11.5 uA, gm 76 uS; W*L 40 um^2 for 1.0 mV dVt sigma
xmp_inn   stage1_mir inn tail_p tail_p sg13_hv_pmos w=20u l=2u ng=4  $ matched to xmp_inp (common centroid)

* first-stage load: NMOS mirror, diode on the inn side (stage1_out falls as inp rises; the
* second stage inverts again, so out follows inp)
xmn_mir   stage1_mir stage1_mir vss vss sg13_hv_nmos w=8u l=8u ng=2  $ 11.5 uA; long and 64 um^2: low gm (its mismatch counts x gm_mir/gm_in) and high ro for gain
xmn_mout  stage1_out stage1_mir vss vss sg13_hv_nmos w=8u l=8u ng=2  $ matched to xmn_mir

* second stage: NMOS common source on a PMOS source
xmn_cs    out stage1_out vss vss sg13_hv_nmos w=48u l=8u ng=8  $ 6 x the mirror at 6 x its current: Vgs equals the mirror's (no systematic offset); gm 0.28 mS at 69 uA
xmp_cs    out pbias vdd vdd sg13_hv_pmos w=30u l=2u ng=6       $ 3 units: 69 uA; Vdsat 0.37 V sets the top of the swing

* Miller compensation with a nulling resistor
xcc       stage1_out comp_mid cap_cmim w=37u l=37u             $ 2.05 pF: unity gain ~5.5 MHz with gm_in 76 uS (PM 75 deg in the integrator; 1.35 pF gave 62 deg)
xrz       comp_mid out vss rppd w=1u l=30u b=0                 $ ~7.9 kohm > 1/gm_cs (3.5 kohm): moves the right-half-plane zero into the left half plane

* estimated wire loads
xcw_out   out vss cparasitic c=20f                             $ ~100 um to the integrator capacitor and the aux gate resistor
xcw_s1    stage1_out vss cparasitic c=5f                       $ short, local

.ends miller_ota
