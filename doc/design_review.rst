Design review table
===================

Each row is a case that a review of the plan or of the landed design found, its
severity, the fix (or the reason for none), the test or run that covers it, and the
result. High means a binding row would fail; medium, a margin or a check that could
not see a failure; low, a reading or style fault. Figures name the run that made them
and say whether they come from the schematic or from the extracted gain stage.
``signoff run`` means the whole sign-off run of the configuration on this revision
(reports under ``build/signoff/NAME``); ``signoff sim`` runs are named with their
bench and corner. Crossings are recorded in ``doc/crossings.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 6 26 22 40

   * - case
     - severity
     - fix, or the reason for none
     - test or run
     - result
   * - DR1. The first gain plan reached about 25 dB at code 30: 1/gm was 38 % of the half degeneration.
     - high
     - gm*RL' >= 40 (gm 12 mS), 1/gm <= 10 %, taps solved on the loaded stage.
     - ``chain`` and ``steps`` at tt.
     - Chain gain 30.28 dB at tt (row 29.5..30.5); steps 0.997..1.028 dB at tt. Gain stage extracted, other blocks schematic, ``signoff run``.
   * - DR2. Code-30 gain moved about 3 dB between the slow and cold corners.
     - high
     - Every resistor in the gain ratio is rppd; current injection for the offset loop; PMOS sources 320u/4u and switches at 1 % Ron (the gm-tracking tail bias made slow worse in block runs and was not adopted).
     - ``chain`` at every corner (row chain_gain).
     - Met: 30.28 (tt), 29.32 (slow), 30.44 (fast), 30.43 (cold) dB against 29..31, gain stage extracted. Slow still sits 0.96 dB under typical, outside the plan's +-0.8 dB corner budget, though the row is met.
   * - DR3. A wrong offset-loop sign could pass every bench.
     - high
     - ``dcoc_loop`` unwraps the phase from DC and gives no margin for a positive loop; ``hp`` checks the phase at its corner; ``offset`` kicks vint 0.3 V and runs 20 loop time constants.
     - Fault ``dcoc_sign_swap`` (integrator inputs swapped) must fail dcoc_pm; measurement tests of both loop signs.
     - dcoc_pm 90.8..91.2 deg and dcoc_gm 31.1..36.3 dB at the four corners; the hp phase check passes at the four corners; ``dcoc_sign_swap`` caught (dcoc_pm -180 deg at every corner); the measurement tests of both signs pass.
   * - DR4. The offset loop could correct only about +-40..95 mV.
     - high
     - Current injection through an rppd-degenerated aux pair, range at least 5 sigma of the stage-1 offset plus 5 mV of input DC times stage 1's gain (+-120 mV at out1, doc/blocks.md).
     - ``offset``, 20 samples a corner at +-5 mV input DC; ``vint_v`` printed once a sample (the larger of the two polarities).
     - Offset at most 3.12 mV over 80 samples (limit 25). The larger vint - vref of each sample lies within 0.17..0.55 V (tt), 0.17..0.46 (slow), 0.17..0.62 (fast), 0.18..0.46 V (cold) of about 0.9 V available. Block range +-225 mV or more at out1 against +-120 mV needed (doc/blocks.md).
   * - DR5. f_HP spread about 5:1 and no CI corner held rhigh at its minimum.
     - medium
     - With current injection f_HP goes as 1/(rhigh cmim) only.
     - ``hp`` at every corner; crossings ff/bcs/125 C/3.0 V and tt/bcs/125 C.
     - 127 (tt), 106 (slow), 164 (fast), 83 (cold) kHz against 50..400; crossings in ``doc/crossings.md``: 209.5 (ff/bcs/125 C/3.0 V), 212.1 (tt/bcs/125 C), 83.6 (tt/wcs/-40 C), 126.2 (sf), 127.5 (fs) kHz.
   * - DR6. Headroom at slow, cold, 3.0 V.
     - medium
     - Tails at Vov about 0.3 V, vcm = 0.7 VDD, input CM VCMO +- 0.1 V.
     - ``p1db`` at the cold corner; the ``headroom`` bench (cold, input CM VCMO - 0.1 V, the P1dB tone).
     - P1dB 0.91 V at cold and 0.57 V at slow (limit 0.35). Headroom bench at cold with VCMO - 0.1 V and the 0.35 V tone: tails at least 0.27 V and PMOS sources at least 0.22 V beyond Vdsat, the tap-15 switches at Vgs - Vth of at least 0.97 V (``doc/crossings.md``).
   * - DR7. Thermometer-coded selects do not give the tap gain exactly.
     - low
     - Selects are one-hot per stage; benches and the tap solve share one coding. Several high is unsupported.
     - ``make steps-thermo`` (tt), against the one-hot ``steps`` run.
     - Thermometer minus one-hot at tt, gain stage extracted: code 0 0.000, code 8 +0.005, code 15 +0.004, code 23 +0.009, code 30 +0.007 dB; steps 0.997..1.028 dB. The review's +0.3 dB does not appear: with Ron at 1 % of Rd the segments that the lower switches short sit in parallel with about 11 ohm.
   * - DR8. The high-pass droop at 1 MHz shortens the 14->15 step.
     - low
     - f_HP centred near 140 kHz; the droop counts in the step budget.
     - ``steps`` at every corner (the 1 MHz gain includes the droop).
     - Step min/max: tt 0.997/1.028, slow 0.953/1.017, fast 0.991/1.054, cold 1.002/1.043 dB (0.7..1.3), gain stage extracted.
   * - Case 1. No planned run held the 15 MHz row with the gain stage extracted.
     - high
     - The gain stage is drawn; ``signoff/pga.toml`` names its layout, so every chip bench simulates the extracted stage in both instances.
     - ``bw`` at every corner in ``signoff run signoff/pga.toml``.
     - Met with the stage extracted: 24.1 (tt), 22.2 (slow), 25.4 (fast), 23.9 (cold) MHz against 15. The first extraction read 19.9 MHz at slow, under the layout budget of 20 MHz, so the neutralisation cmim grew from 10.6 to 12 um (``doc/failures.md``).
   * - Case 2. The offset range covered only the chip's own mismatch, though the inputs are DC-coupled.
     - medium
     - The pin table allows at most +-5 mV of differential input DC, and the range is sized for it.
     - ``offset`` runs each sample at +5 mV and at -5 mV.
     - At most 3.12 mV at both polarities, 20 samples a corner at the four corners.
   * - Case 3. One CMFB phase margin stood for two loops with different loads.
     - medium
     - ``cmfb_loop`` breaks each stage's loop in turn inside the chip and prints the smaller margin.
     - ``cmfb_loop`` at every corner.
     - Smaller of the two stages' margins, stage extracted: 75.0 (tt), 77.1 (slow), 71.3 (fast), 79.5 (cold) deg.
   * - R1. Files opened with headers of ports, performance and budgets; comments repeated.
     - low
     - Cells, includes, benches and Python modules open with their content; labels and reasons beside sizes only; the figures moved to the README and ``doc/blocks.md``.
     - Reading of every file.
     - Done: cells, includes, benches and Python modules read as in the style guide; performance and port figures are in the README and ``doc/blocks.md``.
   * - R2. The review table was not in the file that the specification names.
     - low
     - This table, ``doc/design_review.rst``; the documents folder is ``doc/``.
     - Reading.
     - Done.
   * - R3. The stretch noise miss was not on the pending list.
     - medium
     - A row ``noise_stretch`` in ``signoff/pending`` with its figure.
     - ``make test`` prints the pending list.
     - ``noise_stretch`` stands in ``signoff/pending`` with 12.89 nV/rtHz at slow (gain stage extracted).
   * - R4. Chain gain at slow (29.30 dB) and CMFB margin at fast (68.8 deg) have little room for layout.
     - medium
     - Both reported from the extracted stage; the cause is fixed in the circuit if they fall under 29.2 dB or 65 deg.
     - ``chain`` and ``cmfb_loop`` at every corner on the extracted stage.
     - Chain gain at slow 29.32 dB (budget 29.2, row 29): holds, with 0.1 dB to spare. CMFB margin at fast: 65.2 deg on the first extraction (budget 65), and 63.7 deg at the ff/bcs/125 C/3.0 V crossing; the drawn outputs and pgate moved the loop's non-dominant poles down, so Rz went from 2 to 4 kohm (same footprint, w 0.5 um): 71.3 deg at fast now.
   * - R5. ``vint_v`` was printed twice a sample.
     - low
     - The offset post step prints the larger magnitude once.
     - ``offset`` post log.
     - Done: one ``vint_v`` a sample, the larger magnitude.
   * - R6. The DR5 and DR6 runs were block runs.
     - medium
     - Chip-level crossings and the cold headroom bench.
     - ``make crossings`` (``doc/crossings.md``).
     - Every crossing meets every limit (``doc/crossings.md``, one ``make crossings`` run on the extracted stage); the smallest CMFB margin there is 68.9 deg (X1).
   * - L1. A single mirrored string row put about 400 um of metal in the tap-15 path.
     - high
     - Two facing rows from the source end, switch k between them under its taps; each tap path's metal resistance computed from the drawn geometry and kept under 0.5 % of Rd_15.
     - The layout's figures in ``doc/layout/gain_stage.md``; ``chain`` at slow on the extracted stage.
     - Every tap path under 0.5 % of Rd_15 (5.65 ohm) at typical: 0.60 ohm (tap 15) to 4.37 ohm (tap 1) inside the string, about 1.4 and 5.2 ohm pair to pair (``doc/layout/gain_stage.md``). The halves are not split between the rows: p and n are mirrored rows, so gradients cancel in Rd_k = p + n. Chain gain at slow 29.32 dB on the extracted stage.
   * - L2. The gate-swap fault patched only the schematic, which the chain no longer simulates once the stage is drawn.
     - high
     - The patch makes the same slip in the layout script, and its build step remakes the layout.
     - Fault ``degen_gate_swap`` must fail step_min in ``signoff run signoff/pga.toml``.
     - ``degen_gate_swap`` caught by step_min on the extracted stage: -1.02 dB at every corner.
   * - L3. The CMFB amplifier's 55 um Cc is larger than the kit's cmim generator draws.
     - medium
     - Cc is four 27.35 um units in the schematic and in the layout (no ``m=``).
     - LVS of the drawn stage; ``cmfb_loop`` at the four corners.
     - LVS matches the four 27.35 um units; ``cmfb_loop`` 71.3..79.5 deg at the four corners on the extracted stage.
   * - X1. On the first extraction the CMFB phase margin fell under the plan's 65 deg loop budget at the hot bcs crossings.
     - medium
     - The drawn outputs (about 265 fF a side) and pgate (440 fF) moved the loop's non-dominant poles down. Rz 2 -> 4 kohm (rppd w 0.5 um in the same footprint) puts its zero near 10 MHz.
     - ``cmfb_loop`` in ``make crossings`` and at the four corners.
     - Before: 63.7 (ff/bcs/125 C/3.0 V), 64.5 (tt/bcs/125 C), 65.2 (fast) deg. After: 68.9, 69.7 and 71.3 deg.
   * - X2. On the extracted stage, cmfb_loop at cold and one offset sample at fast reach their operating point only through ngspice's transient fallback.
     - low
     - None: the loop reads negative with 121 dB of DC gain and a margin in line with the other corners, and the sample's offset lies among the others (``doc/failures.md``).
     - ``signoff run signoff/pga.toml`` notes.
     - 79.5 deg at cold; that sample 1.24 mV.
   * - M1. The offset loop lifts the gain at 1 MHz: a model with a first-order high-pass read 0.40 dB under the transistors at code 15 (row model_gain 0.3).
     - medium
     - The model carries the loop's T(f): the integrator on the OTA's own gain (gm_in/sCc), the OTA input nodes' capacitance, the aux gates' filters and the bias block's vref impedance from an .ac of that block (C_ref drives vref, 39 kohm with 3.75 pF).
     - The ``model`` bench at the four corners (gain stage extracted, other blocks schematic).
     - Largest difference, all at code 15: 0.108 (tt), 0.118 (slow), 0.115 (fast), 0.078 (cold) dB. The model's T(1 MHz) at tt is 0.118 at -103.5 deg, the ``dcoc_loop`` bench's 0.149 at -99.2 deg: the rest of the lift is not modelled.
   * - M2. With the threshold draw alone the model gave 33 mV of open-loop output offset sigma; the transistors give 151 mV.
     - medium
     - The kit draws L once per instance (3 nm, sg13g2_hv_nmos_dl_mm), not scaled by area: on the merged 50-finger pair that moves Vgs by 1.9 mV against 0.47 mV from delvto. The model reads each device's current against L by simulation at its operating point.
     - ``make mismatch-check`` (40 samples, tt) against the model bench at tt.
     - Loop held open: 149 mV (model) and 151 mV (transistors); loop closed: 1.34 and 1.40 mV.
   * - M3. The kit's mismatch libraries draw each resistor's local deviation with mean one sigma (nsmm = gauss(1, 1)), not zero.
     - low
     - None in the design (the kit's file). The model's draws are centred; the transistor samples' mean is read as a kit effect.
     - A deck of rppd and nmos instances over 100 seeds (res_typ_mismatch, mos_tt_mismatch); ``make mismatch-check``.
     - nsmm_rsh mean 1.006, sigma 0.97 over 200 draws; delvto mean 0. The transistors' code-30 gain sits 0.024 dB under nominal over 40 samples.
   * - M4. The model's code-30 gain sigma is two thirds of the transistors'.
     - low
     - None yet: the model draws every resistor piece, the switches' Ron and the pair's gm; the spread of the loop's lift and of the buffer are not drawn. Reported in the datasheet.
     - ``make histograms`` against ``make mismatch-check``.
     - 0.020 dB (model, 4000 draws) against 0.029 dB (40 samples); no correlation of the transistors' gain with their offset state.
   * - M5. The model's noise read 6 to 8 % under the .noise bench when each device's noise came from its operating-point sid and sfl.
     - low
     - Each device's drain noise now comes from a .noise of the device alone at its operating point (0.1 and 1 MHz, white plus 1/f): the gate resistance's noise and the PMOS flicker slope are the kit's own.
     - The ``model`` bench (noise_model_nv against noise_tran_nv).
     - 10.76 against 10.79 nV/rtHz at tt, within 1 % at the four corners.
   * - M6. THD at 0.5 V peak output, 2 MHz, code 15 misses the stretch row at slow.
     - low (stretch)
     - None: at slow stage 2's DC transfer at tap 15 compresses at the 0.1 V peak its input needs (incremental gain 5.90 at zero, 4.61 at 0.1 V); the binding P1dB row is met (0.57 V). Listed in ``signoff/pending``.
     - The ``model`` bench at the four corners.
     - Revision B: -57.3 (tt), -33.8 (slow), -66.3 (fast), -53.4 (cold) dBc against -50. Revision C: met at every corner (R7).

   * - R7. THD on transistors missed -50 dBc at slow (-36.0) and at cold (-50.6), and the model erred by 1.3 to 3.9 dB, reading cold met.
     - medium (stretch)
     - A transistor bench ``thd`` and the project's stretch row ``thd_tran``. The common modes split for the 3.0 V stack: stage 1 at 2/3 VDD, stage 2 at 0.6 VDD, vcmo at 11/15 VDD from one divider (a PMOS-source replica would add nothing: both limits on stage 1's level lie at slow, ``doc/blocks.md``); buffer sinks at half density. The model's THD now comes from each block's DC transfer with the bias block's currents and the CMFB's hold at the harmonics.
     - ``thd`` and ``model`` at every corner; the ``headroom`` bench at slow and cold (``make crossings``).
     - Transistors -58.7 (tt), -53.0 (slow), -59.5 (fast), -61.2 (cold) dBc; model -59.3, -53.9, -60.0, -61.7 dBc, within 0.9 dB of them (``signoff run``, gain stage extracted). Headroom in ``doc/crossings.md``. Three attempts in ``doc/failures.md``.
   * - R8. Neither stretch row had a recorded attempt (noise 12.89 nV/rtHz at slow, THD above).
     - medium (stretch)
     - THD as in R7. Noise: each lever costed in volts at slow and cold (P3); the loads (46 -> 38.5 um) and the string (0.8 x) shortened together, which keeps the gain and raises the stage's Gm at tap 15 at no cost in volts; taps solved again on the chain and the stage redrawn.
     - ``noise`` at slow; ``signoff run signoff/gain_stage.toml`` (DRC, LVS, stage_steps).
     - Noise 11.36 nV/rtHz at slow (stretch 12: met), 9.46 at tt. Both stretch rows met; ``signoff/pending`` holds neither. Attempts in ``doc/failures.md``.
   * - R9. Code 0 peaked +0.79 dB near 50 MHz, and no bench looked at any code but 30 above 1 MHz.
     - low
     - Cause found by removing one element at a time: the fifteen tap switches, all off at code 0, whose capacitance bypasses the string's inner segments above some tens of MHz; at code 15 the neutralisation, through the smaller Miller load of stage 2 at tap 15. No circuit change: with revision C's shorter string every peak is under 1 dB. A ``response`` bench and the project's row ``response_peak`` (at most 1 dB).
     - ``response`` (codes 0, 15, 30) at every corner.
     - Largest peak (code 0) 0.54 (tt), 0.60 (slow), 0.61 (fast), 0.80 dB (cold); code 15 at most 0.39 dB (cold), code 30 0.10 dB (``make response-corners`` on this revision, stage extracted). Revision B read 1.04 dB at cold. The curve is in the datasheet.
   * - R10. The string's drawing (p and n halves in facing rows) departed from the plan's common centroid, and its comment said otherwise.
     - low
     - None in the layout: a cross-row gradient cancels in Rd_k = p + n. By the drawn positions, 0.5 % per 100 um along the rows moves a step by at most 0.004 dB (0.002 dB on average) and the 15 dB span by 0.033 dB; across the rows it leaves one factor 1 +- 0.0006 on every Rd_k and 0.11 % between the p and n halves. The comment in ``degen_string.spice`` now describes the drawing.
     - Arithmetic from ``layout/string.tcl`` (``doc/layout/gain_stage.md``); ``stage_steps``.
     - One stage's steps within 0.083 dB of 1 dB at the four corners (``signoff run signoff/gain_stage.toml``).
   * - R11. ``pga/model_bench.py`` without PDK_ROOT ended in a Python traceback.
     - low
     - It stops with one line and exit status 2.
     - ``tests/test_model.py``.
     - Passes.
   * - P3. The noise lever had no headroom left at 3.0 V.
     - medium
     - Each lever costed in volts at slow and cold before sizing (``doc/blocks.md``): PMOS sources +0.40 / +0.30 V, tails +0.84 / +0.64 V for 12 nV/rtHz alone, against no spare volts at slow. The lever taken costs none: the resistors in the gain ratio shortened together.
     - ``noise`` at slow, ``headroom`` at slow and cold.
     - 11.36 nV/rtHz at slow; every tail, PMOS source and switch keeps at least 0.1 V beyond saturation under both tones at slow and cold (``doc/crossings.md``).
   * - C1. The new levels and sizes leave some operating points at the fast corner to ngspice's transient fallback.
     - low
     - None: the fallback's point is the designed one (at 3.6 V stage 2's outputs at 2.160 V = 0.6 VDD, the buffer's at 1.180 V, read from the steps deck's operating point alone), and every figure at fast lies in line with the other corners. ``gminsteps``, ``srcsteps`` and ``itl6`` did not make source stepping converge there.
     - ``signoff run`` notes; the steps bench at tt and fast with ngspice's default operating-point sequence against the chip's options.
     - With three stages the fallback serves some .op of steps, bw, hp, response and offset at tt, fast and cold, cmfb_loop, ota_loop and dcoc_loop at fast or cold, and thd at fast and cold. With the default sequence (Newton, gmin stepping, then source stepping) the steps bench falls back as often (14 of 46 codes at tt, 43 at fast, against 15 and 46) and every code's gain agrees within 0.001 dB (``signoff sim`` of a copy of the configuration without ``noopiter gminsteps=0``), so the fallback's points are the designed ones (``doc/failures.md``).
   * - P1. A stage at tap 0 in the middle of the chain adds its whole tap-0 noise (about 56 nV/rtHz at its input) through less gain.
     - high
     - The third stage goes last (stage 3), at tap 0 up to code 30, where its noise is referred through 30 dB.
     - ``noise`` at slow, code 30.
     - 11.70 nV/rtHz at slow (row 18, stretch 12: met), against 11.36 with two stages: stage 3 adds about 2.8 nV/rtHz in power. ``signoff run``, stages 1 and 2 extracted, stage 3 and the other blocks schematic.
   * - P2. The current lines of the plan contradicted each other.
     - medium
     - Stage 3 at most 0.9 mA with its CMFB, the buffer at most 0.65 mA, the chip at most 5.6 mA at tt; the bias repair's saving goes to stage 3.
     - ``idd`` at tt; operating point of each block.
     - 5.33 mA at tt (``signoff run``); stage 3 0.885 mA and the buffer 0.634 mA (operating point, schematic).
   * - P4. Injecting after 30 dB of gain would have halved the code-45 correction range.
     - high
     - The injection stays at stage 1's output; the integrator's resistor is an rhigh string tapped by stage 3's selects (R_k = R_0 10^(k/20)), tap 0 from a NOR of the selects, so that the corner holds.
     - ``offset`` at codes 30 and 45, 20 samples a corner (rows offset, offset45); ``hp`` at codes 15..45 (rows hp, hp45, hp45_track); fault ``dcoc_tap_reverse``.
     - Offset at most 2.83 mV at code 30 and at code 45 over 80 samples (limit 25). Code 45's corner within 0.7 (tt), 2.6 (slow), 3.1 (fast), 2.0 % (cold) of code 30's. The reversed taps are caught: hp45 reads 393 to 580 kHz. ``signoff run``.
   * - P5. Three poles of about 35 MHz cannot give the plan's 18 MHz at code 30, and a stage at tap 0 loads the node before it with about 2 Cgd.
     - medium
     - Line of 17 MHz at slow; stage 3's pair narrower (240 um) and without neutralisation.
     - ``bw`` at codes 30 and 45 (rows bw, bw45).
     - Code 30: 23.4 (tt), 21.6 (slow), 24.8 (fast), 23.2 MHz (cold); code 45: 18.2, 17.1, 18.9, 18.3 MHz (limit 15). ``signoff run``.
   * - P8. Stage 3's tails had no headroom under the THD tone at stage 2's tail density.
     - medium
     - Stage 3's tails at L = 4 um (18 units of 6u/4u) for a small Vdsat; its noise is referred through 30 dB.
     - ``headroom`` at slow and cold under the P1dB, THD, code-30 and code-45 tones (``make crossings``).
     - Stage 3's tails keep at least 0.177 V (slow) and 0.232 V (cold) beyond Vdsat, its PMOS sources 0.220 and 0.403 V (``doc/crossings.md``, schematic).
   * - R12. With stage 3 after stage 2, two stages carry the full output swing at code 15.
     - medium
     - Stage 3 gets the vertical budget at its own input level (vcm2) with room beyond Vdsat at the tone's peak; the thd bench and the model cover three stages.
     - ``thd`` (row thd_tran) and the model (row thd_stretch) at four corners; ``headroom``.
     - Transistors -57.8 (tt), -57.7 (slow), -57.9 (fast), -64.9 dBc (cold); model -58.4, -60.7, -58.4, -65.3 dBc, within 0.7 dB of the transistors at tt, fast and cold, 3.1 dB under them at slow (stretch -50 met on both). ``signoff run``.
   * - R13. The bias mirror's copies were 4.5 to 11.3 % high.
     - medium
     - Self-biased cascodes on both mirrors (a 26 kohm rppd in each reference branch).
     - ``bias_out`` at four corners (project row bias_current, the bias block's locked row once drawn).
     - 0.17 (tt), 0.11 (slow), 0.25 (fast), 0.04 % (cold) (``signoff run``, schematic); within 0.32 % at three supply and temperature crossings (``signoff sim``).
   * - R14. The drawn stage leaves about 40 % of its 398 x 251 um box empty, beside and under the string.
     - low
     - Packed: the core and the string keep their places (the string beside the pair, source straps of 1.35 squares), and the cmfb group lies in the quadrant under the string, turned half round, its output risers facing a channel under the string; the outputs leave the core on Metal4 tracks under the pair's foot. Both stages share the frame (``layout/stage.tcl``). A first packing, the string under the core, needed 110 and 150 um source straps that lifted the code-0 peaking over its row and was set aside (``doc/layout/gain_stage.md``, Packing).
     - Each stage's box and device area from its built GDS (``doc/layout/``); DRC, LVS and the stage rows in ``signoff run signoff/gain_stage.toml`` and ``signoff/gain_stage3.toml``; the source-node and output wiring from the merged netlists; the chain's ``response`` and ``bw`` with every block extracted.
     - Gain stage 427.4 x 147.5 um (0.063 mm2 from 0.100), devices 24 899 um2 (39 % from 25 %); third stage 427.4 x 147.5 um (0.063 from 0.096 mm2, 18 %). Both SIGNOFF PASS, rows as first drawn (stage_steps 0.083 dB, stage3_steps 0.101 dB at slow). Source nodes +3 fF; code-0 peak 0.56/0.49/0.66/0.78 dB at tt/slow/fast/cold against 0.51/0.44/0.60/0.73 first drawn (row 1 dB; 0.60/0.52/0.70/0.82 on this revision, with the string's ties of L5); bw45 at slow 16.48 MHz (16.46). First packing: 1.08 dB at cold.
   * - P9. With more blocks drawn, the chip's faults and the model bench could miss what the chain simulates.
     - high
     - Each chip fault on a drawn block patches its layout script as well as its schematic and rebuilds the layouts and the extracted netlists (``build = "make layout netlist"``): dcoc_sign_swap and dcoc_tap_reverse patch layout/dcoc.tcl, degen_gate_swap the gain stage's gate list. The model bench finds every block's devices by their nets, so it reads the five extracted netlists.
     - The four chip faults in ``signoff run signoff/pga.toml`` with all five blocks extracted; the model bench in the same run.
     - dcoc_sign_swap caught by dcoc_pm (-180 deg at every corner), dcoc_tap_reverse by hp45 (393 to 580 kHz, outside 400 at three corners), degen_gate_swap by step_min (-1.00 to -1.02 dB), degen_gate_swap_model by model_gain (1.08 dB at tt); the model against the extracted chain 0.162 dB at tt (row 0.3). ``signoff run``, every block extracted.
   * - L4. With every block extracted the chain's code-45 bandwidth at slow fell 11.5 % under the run with only the gain stage extracted (15.14 against 17.11 MHz; budget 10 %, row 15 MHz).
     - medium
     - The third stage's outputs (11.4 kohm loads) carried 135 fF of wiring, 35 fF of it between outp and outn: they now leave the pair at its end, the drain bands inside the pair are narrower and further apart, and both stages' PMOS drain buses are narrower and further apart (stage 3's outputs 97 and 102 fF, 13 fF between them; the gain stage's 230 fF, 46 fF between them).
     - ``bw`` at four corners with all blocks extracted (rows bw, bw45), against the previous run's 21.56 and 17.11 MHz at slow.
     - Code 45: 17.4 (tt), 16.5 (slow, -3.8 %), 18.0 (fast), 17.7 MHz (cold). Code 30 rose to 27.9, 25.4, 29.8, 27.4 MHz (+18 % at slow); the drawn third stage carries about 190 fF on each source node (10 fF estimated on the schematic), which puts a zero of its degenerated pair at tap 0 near 90 MHz, and the gain stage's outputs carry less wiring (the two were not separated by a run). Code 0 (every stage at tap 0) now peaks 0.51 (tt), 0.44 (slow), 0.60 (fast) and 0.73 dB (cold) near 40 MHz, against 0.08 to 0.14 dB with only the gain stage drawn (row response_peak, 1 dB: met, 0.27 dB left at cold). ``signoff run``, every block extracted.
   * - L5. The kit's KLayout deck, which the sign-off's DRC runs, passes breaks of the kit's rules M1.e, M5.e and LU.b: it holds the wide-line space against each metal's own wide part with a shielded separation, and LU.b against a whole N+Activ shape, so that a shape with one part near a tie passes.
     - medium
     - The cmim top-plate islands stand 0.25 um from their bottom plates (bias, dcoc, both gain stages; M5.e 0.24), the tail dummies' Metal1 plate 0.24 um under the gate bus (M1.e 0.22); a substrate tie runs across the top of each stage's pair, and tie columns of thick-oxide p+ Activ stand between the string's switches on a 1 um Metal4 vss line (LU.b 20 um). ``layout/rules.py`` holds M1.e, M2.e to M5.e and LU.b as the kit's rule table states them, with the values from the kit's technology file.
     - ``tests/test_layout_rules.py`` under ``make test`` (small drawn cases and every drawn block's GDS); the kit's ``run_drc.py`` on the five GDS; each block's ``signoff run``; the chain in ``signoff run signoff/pga.toml`` and ``make crossings``.
     - No break of the three rules in the five blocks; N+Activ at most 15.4 um from a tie (gain stage; stage 3 13.4, dcoc 11.5, out_buffer 8.9, bias 7.4 um); the kit's deck clean. Block rows unchanged (stage_steps 0.083 dB, stage3_steps 0.101 dB at slow; LVS 110 devices, 23 ports; box 427.4 x 147.5 um). The string's tap nodes carry 0.3 to 1.2 fF more, and the code-0 peak reads 0.60 (tt), 0.52 (slow), 0.70 (fast) and 0.82 dB (cold), 0.04 dB higher at every corner (row 1 dB); no other chain figure moved at the datasheet's precision, and every crossing reads as before (``signoff run``, ``make crossings``, every block extracted).
   * - S1. The hp bench's phase window refuses a first-order corner above about 300 kHz, where the corner read against the 1 MHz gain lies under 30 degrees.
     - low
     - None for the locked row: the window guards the loop's sign at code 30, whose corner is at most 207 kHz in every run; the other codes print their phase and keep their figures, so a corner that rises fails its row.
     - ``hp`` at four corners and five crossings.
     - Phase at code 30 between 36.5 and 43.1 degrees at the crossings and the corners (``make crossings``, ``signoff run``); fault ``dcoc_tap_reverse`` reads 393 to 580 kHz at code 45 over the four corners and fails hp45 at three of them (``signoff run``, faults).

Tool traps of the project's notes, checked
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - trap
     - run
     - result
   * - A failed .op silently becomes a transient one.
     - The sign-off run's notes on every .op bench.
     - With ``itl1=2000 rshunt=1e12`` the schematic runs converged without the fallback; on the extracted stage two runs use it (X2).
   * - KLU breaks .noise.
     - The noise bench runs with ngspice's default Sparse solver.
     - No KLU option is set anywhere.
   * - Poly resistors must make noise; a fully-on switch must not show negative noise.
     - The noise deck at slow with per-device contributions, schematic (first cut).
     - The rppd string, loads and sense resistors appear among the contributors (about 16 % of the summed entries); no contribution is negative.
   * - Magic leaves EXTBlock off rppd and rhigh and nSD off rhigh.
     - ``layout/markers.py`` on every build; the kit's DRC deck and LVS in ``signoff run signoff/gain_stage.toml``.
     - 31 resistor cells marked; DRC clean and LVS matched.
   * - A command bench gets no start-up file from signoff: ngspice without the kit's OSDI models.
     - The ``model`` bench writes its own ``.spiceinit`` (the kit's OSDI files, one thread) in its run folder.
     - Every deck of the bench loads the PSP and r3_cmc models.
   * - Each .ac after an alter or a reset solves the chip's .op again from zero (gmin stepping fails, source stepping about 6 s).
     - The ``model`` bench sets ``.nodeset`` on every node from its first operating point.
     - 31 codes and four sweeps in 16 s instead of 215 s, gains unchanged to 0.001 dB.
