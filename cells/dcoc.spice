* dcoc: DC offset cancellation loop of caysel-gain (architecture, sections 1, 4 and 5;
* design review DR3, DR4, DR5)
*
* An rhigh/cmim differential integrator on one Miller OTA senses the chip outputs; its output
* vint drives one gate of an rppd-degenerated auxiliary NMOS pair whose drains pull current
* from stage 1's outputs. At DC the OTA forces OUTP - OUTN = its own input offset.
*
* Ports, in order:
*   senp  in   chip output OUTP (CM 1.0..1.5 V); load: one 300 kohm rhigh integrator resistor
*   senn  in   chip output OUTN; load: the matched 300 kohm rhigh resistor
*   vref  in   ~VDD/2 from the bias block's rppd divider (decoupled there); load: the 3.9 pF
*              integrator capacitor (np side) and, through 5.3 kohm, the aux gate and 1 pF;
*              no DC current
*   corp  out  aux-pair drain (gate on vref side), tied to stage 1's out1p (vcm = 0.7 VDD,
*              ~5 kohm rppd to vdd); sinks 36 uA at balance (tt), 24..48 uA over the range
*   corn  out  aux-pair drain (gate on vint side), tied to stage 1's out1n; same levels
*   vdd vss    supply, 3.0..3.6 V
*   ibias in   20 uA sourced into the pin by the bias block; sits at 0.94 V (tt); it is the
*              OTA's NMOS diode (shared: one 20 uA for the whole block)
* Fixed internal names (benches): vint (OTA output = integrator output), vintg (aux gate),
* xrbrk between them (the only element joining them), nm / np (OTA inverting /
* non-inverting inputs). A matched xrbrk_ref joins vref to the other aux gate vrefg.
*
* Loop sign (drain polarity): the integrator inverts, vint - vref = -(senp - senn)/(s*R*C).
* A positive OUTP - OUTN drives vint down; with split tails the current through the
* degeneration moves from the vint device to the vref device, so corp = drain of the vref
* device (xma_ref) and corn = drain of the vint device (xma_int): the pair then pulls MORE
* current from out1p than from out1n and out1p - out1n falls: negative feedback (the loop
* bench shows T > 0 with its phase unwrapped from DC, first-cut schematic run, tt).
*
* High-pass corner: f_HP = A2*Abuf*(RL'/(R_deg/2 + 1/gm_aux))/(2*pi*R*C), R_deg = 40 kohm
* between the sources (20 kohm a side), 1/gm_aux = 2.2 kohm (0.45 mS at 36 uA):
* 5.2*(4.95k/22.2k)/(2*pi*300k*3.9p) = 158 kHz by hand; 139 kHz simulated.
* RL'/R_deg is an rppd ratio, so f_HP tracks 1/(rhigh*cmim) only (DR5).
*
* Correction range (DR4): the stage-1 differential output offset, sigma, from the kit's
* mismatch figures (sg13g2_moshv_mismatch.lib: hv nmos delvto 7 mV*um, factuo 0.5 %*um;
* hv pmos 4.5 mV*um, 0.4 %*um; resistors_mod.lib rppd smm_rsh 1.5 %*um, which scales
* as 1/sqrt(W*L): a 16-seed run gave 0.27 % for a 2u x 46u pair against 0.22 % by hand),
* with gain_stage.spice's present sizes, stage 1 at 15 dB (A1 6.1, RL' 5.2 kohm):
*   input pair 500u/0.45u:  sqrt(2)*7/sqrt(225) = 0.66 mV x A1          =  4.0 mV
*   tails 270u/2u, 0.8 mA, gm/ID ~5: sqrt(2)*7/sqrt(540) = 0.43 mV x 5 = 0.21 % = 1.7 uA,
*     all of it at the drains (x(1 + 2/(gm*Rd_15)) = x1.1) x 5.2 kohm   =  9.8 mV
*   tail factuo: sqrt(2)*0.5 %/sqrt(540) = 0.03 % = 0.25 uA             =  1.3 mV
*   PMOS sources 80u/1u, 0.63 mA, gm/ID ~2.3: dVt 0.71 mV -> 0.16 %, factuo 0.063 %:
*     1.1 uA x 5.2 kohm                                                  =  5.7 mV
*   RL 2u/46u: sqrt(2)*1.5 %/sqrt(92) = 0.22 % of the 0.99 V drop       =  2.2 mV
*   root sum of squares: 12.3 mV sigma; 5 sigma = 61 mV (the architecture's ~80 mV is kept
*   as the design figure), plus 5 mV of input DC x A1 6.1 = 31 mV: at least +-120 mV at
*   out1, i.e. +-24 uA differential at RL' 5 kohm, at every corner.
*   The aux tails' own mismatch (7u/1u: sqrt(2)*7/sqrt(7) = 3.7 mV x gm/ID 6.5 = 2.4 % of
*   36 uA = 0.87 uA, 4.5 mV at out1) uses the same range.
* Measured range (stage-1 offset swept as a current at out1, edge where the
* output offset moves by 1 mV), first-cut schematic run:
*   tt -315..+260 mV (vint 2.26 V at -120 mV, 1.06 V at +120 mV); slow -245..+235 mV
*   (vint 2.20 / 0.92 V); fast -380..+290 mV (2.34 / 1.26 V); cold -270..+225 mV (2.16 / 0.96 V).
*
* Performance (first-cut schematic run; fixture: rppd 5 kohm loads as out1, stage 2 as a
* gain of 6.1 with a 60 MHz pole, the real out_buffer and bias blocks, 2 pF + 2 x 0.2 pF):
*   f_HP (-3 dB, phase +45 deg at the corner): tt 139 kHz; slow 124; fast 181; cold 88 kHz;
*     crossings: ff/bcs/125 C/3.0 V 252; tt/bcs/125 C 250; tt/wcs/-40 C 89; sf 138; fs 140 kHz
*   loop (Middlebrook at xrbrk): tt unity gain at 136 kHz, PM 91 deg, GM 32 dB (-180 deg at
*     7.1 MHz), |T(1 GHz)| -90 dB; worst GM 25 dB at tt/bcs/125 C; stage 2 at 0 dB: PM 90 deg
*   OTA (Middlebrook at its output, in this integrator): PM tt 75 deg, slow 74, fast 74, cold 82
*   output offset sigma (OTA offset, mismatch, fixed seeds): tt 1.42 mV (40 seeds, worst
*     3.5 mV); slow 1.66, fast 1.60, cold 1.60 mV (20 seeds each, worst 3.6 mV)
*   start-up from a 2 us supply ramp with vint at 0 V: settled (output within 5 mV, vint within
*     20 mV) 3.7 us after the ramp starts (tt), 10.2 us with a 120 mV stage-1 offset (cold)
* Supply current (tt, 3.3 V): 0.115 mA from vdd (OTA: PMOS bias 23 uA, tail 23 uA, second
* stage 69 uA) + 0.020 mA into ibias = 0.135 mA ("OTA 0.15" of the budget, section 5); the
* aux pair sinks 2 x 36 uA = 0.072 mA from stage 1's outputs ("aux 0.07").
* Owns: f_HP (row and budget), offset after dcoc, the dcoc gain margin, DR3's sign, DR4's
* range, DR5's tracking.
* Junction areas (as, ad, ps, pd) are left at 0: the sg13_hv models compute them from w
* and ng.
* Layout: the four rhigh units interleaved (ABAB) with dummies; the two 3.9 pF cmim side by
* side, same orientation; aux pair common centroid, the four R_deg units interleaved with
* the pair, tails matched beside the OTA's ibias diode; xrbrk/xrbrk_ref and the two filter
* caps matched; keep nm and np short, shielded from out1 and the outputs.

.include miller_ota.spice

.subckt dcoc senp senn vref corp corn vdd vss ibias

* integrating amplifier; its NMOS diode on ibias is also the aux tails' mirror reference
xota      np nm vint vdd vss ibias miller_ota                 $ 4 MHz-class OTA, far above the loop's 0.14 MHz

* differential integrator: R senp -> nm, C nm -> vint; R senn -> np, C np -> vref
xr_sp1    senp sen_midp vss rhigh w=1u l=101u b=0    $ 150 kohm unit (w=1u: width tolerance small); two in series: R = 300 kohm
xr_sp2    sen_midp nm   vss rhigh w=1u l=101u b=0    $ second unit of R on the senp side
xr_sn1    senn sen_midn vss rhigh w=1u l=101u b=0    $ matched to xr_sp1 (interleaved)
xr_sn2    sen_midn np   vss rhigh w=1u l=101u b=0    $ matched to xr_sp2
xc_int    nm vint cap_cmim w=51u l=51u               $ 3.9 pF: R*C = 1.17 us; bottom plate on vint, the driven node
xc_ref    np vref cap_cmim w=51u l=51u               $ matched to xc_int; bottom plate on vref (decoupled)

* loop-break resistor and high-frequency filter on the aux gates
xrbrk     vint vintg vss rppd w=1u l=20u b=0         $ 5.3 kohm (size fixed by the loop benches)
xcf_int   vintg vss cap_cmim w=26u l=26u             $ 1.0 pF: 30 MHz pole with xrbrk, cuts feed-through to the aux gate
xrbrk_ref vref vrefg vss rppd w=1u l=20u b=0         $ matched to xrbrk: same gate network on both sides
xcf_ref   vrefg vss cap_cmim w=26u l=26u             $ matched to xcf_int

* auxiliary pair (drains: vref side -> corp, vint side -> corn, see the loop sign above)
xma_int   corn vintg src_int vss sg13_hv_nmos w=40u l=1u ng=4  $ 36 uA, gm 0.45 mS (1/gm 2.2k << R_deg/2); Vgs 0.91 V keeps src at 0.69 V (tt)
xma_ref   corp vrefg src_ref vss sg13_hv_nmos w=40u l=1u ng=4  $ matched to xma_int (common centroid)

* degeneration between the sources: 4 x 10 kohm rppd = 40 kohm (20 kohm a side)
xrd_i1    src_int deg_i   vss rppd w=1u l=38.8u b=0  $ 10 kohm unit: sets f_HP = 139 kHz at tt with R*C above
xrd_i2    deg_i   deg_mid vss rppd w=1u l=38.8u b=0  $ unit
xrd_r2    deg_mid deg_r   vss rppd w=1u l=38.8u b=0  $ unit
xrd_r1    deg_r   src_ref vss rppd w=1u l=38.8u b=0  $ unit

* split tails from the OTA's 4u/1u diode on ibias
xmt_int   src_int ibias vss vss sg13_hv_nmos w=7u l=1u ng=1  $ 1.75 x the 4u/1u unit: 35 uA (36 at Vds 0.74 V); Vdsat 0.27 V
xmt_ref   src_ref ibias vss vss sg13_hv_nmos w=7u l=1u ng=1  $ matched to xmt_int

* estimated wire loads
xcw_nm    nm    vss cparasitic c=5f                  $ short, local to the OTA
xcw_np    np    vss cparasitic c=5f                  $ matched
xcw_vintg vintg vss cparasitic c=10f                 $ ~50 um to the aux pair
xcw_vrefg vrefg vss cparasitic c=10f                 $ matched

.ends dcoc
