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
     - RESULT_DR1
   * - DR2. Code-30 gain moved about 3 dB between the slow and cold corners.
     - high
     - Every resistor in the gain ratio is rppd; current injection for the offset loop; PMOS sources 320u/4u and switches at 1 % Ron (the gm-tracking tail bias made slow worse in block runs and was not adopted).
     - ``chain`` at every corner (row chain_gain).
     - RESULT_DR2
   * - DR3. A wrong offset-loop sign could pass every bench.
     - high
     - ``dcoc_loop`` unwraps the phase from DC and gives no margin for a positive loop; ``hp`` checks the phase at its corner; ``offset`` kicks vint 0.3 V and runs 20 loop time constants.
     - Fault ``dcoc_sign_swap`` (integrator inputs swapped) must fail dcoc_pm; measurement tests of both loop signs.
     - RESULT_DR3
   * - DR4. The offset loop could correct only about +-40..95 mV.
     - high
     - Current injection through an rppd-degenerated aux pair, range at least 5 sigma of the stage-1 offset plus 5 mV of input DC times stage 1's gain (+-120 mV at out1, doc/blocks.md).
     - ``offset``, 20 samples a corner at +-5 mV input DC; ``vint_v`` printed once a sample (the larger of the two polarities).
     - RESULT_DR4
   * - DR5. f_HP spread about 5:1 and no CI corner held rhigh at its minimum.
     - medium
     - With current injection f_HP goes as 1/(rhigh cmim) only.
     - ``hp`` at every corner; crossings ff/bcs/125 C/3.0 V and tt/bcs/125 C.
     - RESULT_DR5
   * - DR6. Headroom at slow, cold, 3.0 V.
     - medium
     - Tails at Vov about 0.3 V, vcm = 0.7 VDD, input CM VCMO +- 0.1 V.
     - ``p1db`` at the cold corner; the ``headroom`` bench (cold, input CM VCMO - 0.1 V, the P1dB tone).
     - RESULT_DR6
   * - DR7. Thermometer-coded selects do not give the tap gain exactly.
     - low
     - Selects are one-hot per stage; benches and the tap solve share one coding. Several high is unsupported.
     - ``make steps-thermo`` (tt), against the one-hot ``steps`` run.
     - RESULT_DR7
   * - DR8. The high-pass droop at 1 MHz shortens the 14->15 step.
     - low
     - f_HP centred near 140 kHz; the droop counts in the step budget.
     - ``steps`` at every corner (the 1 MHz gain includes the droop).
     - RESULT_DR8
   * - Case 1. No planned run held the 15 MHz row with the gain stage extracted.
     - high
     - The gain stage is drawn; ``signoff/pga.toml`` names its layout, so every chip bench simulates the extracted stage in both instances.
     - ``bw`` at every corner in ``signoff run signoff/pga.toml``.
     - RESULT_C1
   * - Case 2. The offset range covered only the chip's own mismatch, though the inputs are DC-coupled.
     - medium
     - The pin table allows at most +-5 mV of differential input DC, and the range is sized for it.
     - ``offset`` runs each sample at +5 mV and at -5 mV.
     - RESULT_C2
   * - Case 3. One CMFB phase margin stood for two loops with different loads.
     - medium
     - ``cmfb_loop`` breaks each stage's loop in turn inside the chip and prints the smaller margin.
     - ``cmfb_loop`` at every corner.
     - RESULT_C3
   * - R1. Files opened with headers of ports, performance and budgets; comments repeated.
     - low
     - Cells, includes, benches and Python modules open with their content; labels and reasons beside sizes only; the figures moved to the README and ``doc/blocks.md``.
     - Reading of every file.
     - RESULT_R1
   * - R2. The review table was not in the file that the specification names.
     - low
     - This table, ``doc/design_review.rst``; the documents folder is ``doc/``.
     - Reading.
     - Done.
   * - R3. The stretch noise miss was not on the pending list.
     - medium
     - A row ``noise_stretch`` in ``signoff/pending`` with its figure.
     - ``make test`` prints the pending list.
     - RESULT_R3
   * - R4. Chain gain at slow (29.30 dB) and CMFB margin at fast (68.8 deg) have little room for layout.
     - medium
     - Both reported from the extracted stage; the cause is fixed in the circuit if they fall under 29.2 dB or 65 deg.
     - ``chain`` and ``cmfb_loop`` at every corner on the extracted stage.
     - RESULT_R4
   * - R5. ``vint_v`` was printed twice a sample.
     - low
     - The offset post step prints the larger magnitude once.
     - ``offset`` post log.
     - RESULT_R5
   * - R6. The DR5 and DR6 runs were block runs.
     - medium
     - Chip-level crossings and the cold headroom bench.
     - ``make crossings`` (``doc/crossings.md``).
     - RESULT_R6
   * - L1. A single mirrored string row put about 400 um of metal in the tap-15 path.
     - high
     - Two facing rows from the source end, switch k between them under its taps; each tap path's metal resistance computed from the drawn geometry and kept under 0.5 % of Rd_15.
     - The layout's figures in ``doc/gain_stage_layout.md``; ``chain`` at slow on the extracted stage.
     - RESULT_L1
   * - L2. The gate-swap fault patched only the schematic, which the chain no longer simulates once the stage is drawn.
     - high
     - The patch makes the same slip in the layout script, and its build step remakes the layout.
     - Fault ``degen_gate_swap`` must fail step_min in ``signoff run signoff/pga.toml``.
     - RESULT_L2
   * - L3. The CMFB amplifier's 55 um Cc is larger than the kit's cmim generator draws.
     - medium
     - Cc is four 27.35 um units in the schematic and in the layout (no ``m=``).
     - LVS of the drawn stage; ``cmfb_loop`` at the four corners.
     - RESULT_L3
