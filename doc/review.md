# Design review table

The findings of the architecture's design review (DR1..DR8, `design-review.md`) and of a
second review of the plan (cases 1..3), each with the test or run that covers it and its
result. "Schematic" figures are from transistor-level runs of the first-cut cells with
the kit's estimated wire loads; nothing here is extracted or from the model yet.
Runs: `signoff sim signoff/pga.toml BENCH --corner C` and `signoff run signoff/pga.toml`
on this repository's head (the sign-off report is build/signoff/pga/report.json).

## First review (architecture)

| finding | test or run | result |
|---|---|---|
| DR1: the gain plan could not reach 30 dB at code 30 | `chain` bench at tt (row chain_gain_tt); `steps` at tt | 30.26 dB at tt, schematic (row 29.5..30.5 met); steps 0.999..1.027 dB at tt; code 30 reads 30.28 dB in .ac |
| DR2: code-30 gain moved ~3 dB between slow and cold | `chain` bench at every corner (row chain_gain) | met: tt 30.26, slow 29.30, fast 30.42, cold 30.42 dB (limit 29..31). The first cut read 28.65 dB at slow; temperature was the main cause (one factor at a time: 125 C -0.36 dB a stage at tap 15); the planned gm-tracking tail bias made it worse (it raises the PMOS sources' gds at their 0.3 VDD headroom) and was not adopted; longer PMOS sources and 1 % Ron fixed it (doc/failures.md). Slow still sits 0.96 dB under typical, outside the architecture's +-0.8 dB corner budget (section 5), though the row is met |
| DR3: the benches could not see a wrong offset-loop sign | `dcoc_loop` unwraps the phase from 1 mHz and prints no margin for a loop that is positive there (its figures then fail both rows); `hp` refuses unless the phase at the corner leads 1 MHz by 45 +- 15 deg; `offset` kicks vint 0.3 V from its operating point and runs 40 us (over 20 loop time constants at the slowest corner); planted fault `dcoc_sign_swap` (integrator inputs swapped) must fail dcoc_pm; `tests/test_measure.py` tests both loop signs | dcoc_pm 90.9..91.2 deg, dcoc_gm 31.4..36.7 dB at the four corners; the hp phase check passes at the four corners; fault dcoc_sign_swap caught in the sign-off run's faults check (2 of 2 faults caught); measurement tests of both signs pass |
| DR4: the offset loop could correct only ~+-40..95 mV | current injection through an rppd-degenerated aux pair; correction range by hand calculation from the kit's mismatch figures in cells/dcoc.spice (5 sigma of the stage-1 output offset plus 5 mV of input DC x 6.1: +-120 mV needed at out1); `offset` prints vint - vref at each sample (figure vint_v, recorded, no row) | block fixture: range at least +-225 mV at out1 at every corner; chip, 20 samples a corner, +-5 mV input DC (sign-off run): offset <= 3.23 mV; vint - vref (printed by each sample's post step) within -0.42..+0.55 V at tt, -0.35..+0.48 slow, -0.46..+0.61 fast, -0.36..+0.50 cold, of about +-0.9 V available |
| DR5: f_HP spread ~5:1 and no CI corner held rhigh at its minimum | `hp` at every corner (row hp); the crossings ff/bcs/125 C/3.0 V and tt/bcs/125 C | chip: tt 127, slow 106, fast 164, cold 82 kHz (50..400); crossings on the chip not run yet (pending `crossings`); the offset loop's block fixture read 252 and 250 kHz there |
| DR6: headroom at slow, cold, 3.0 V | `p1db` at the cold corner (row p1db); the cold bench at VCMO - 0.1 V with the P1dB tone printing Vds - Vdsat of every tail, source and switch | p1db 0.91 V at cold, 0.57 V at slow (limit 0.35); the gain stage's block run at cold, at rest, input CM vcm - 0.1 V: tails 0.45 V, PMOS sources 0.44 V beyond Vdsat, switch 15 Vgs - Vth 1.06 V; the chip-level bench with the tone is not built yet (pending `crossings`) |
| DR7: "highest select wins" is not exact | one `steps` run with thermometer-coded selects (`make steps-thermo`, selects.inc with thermo = 1) | see "DR7 run" below |
| DR8: HP droop at 1 MHz shortens the 14->15 step | `steps` at every corner (the 1 MHz gain includes the offset loop's droop) | step min/max: tt 0.999/1.027, slow 0.954/1.015, fast 0.992/1.051, cold 1.003/1.042 dB (0.7..1.3) |

### DR7 run

`make steps-thermo` (signoff sim, tt, thermometer-coded selects, schematic, the cells of
this revision), against the one-hot steps run of the sign-off run at tt:

| code | one-hot (dB) | thermometer (dB) | difference |
|---|---|---|---|
| 0 | 0.017 | 0.017 | 0.000 |
| 8 | 8.119 | 8.124 | +0.005 |
| 15 | 15.286 | 15.290 | +0.004 |
| 23 | 23.280 | 23.289 | +0.009 |
| 30 | 30.275 | 30.281 | +0.006 |

Steps with thermometer selects: 0.998 .. 1.027 dB. The review's +0.3 dB at code 30 does not
appear: with Ron at 1 % of Rd the inner segments that the lower switches short sit in
parallel with only ~11 ohm. One-hot stays the only supported coding (architecture,
section 2); the datasheet will state the several-high gains from this run.

## Second review of the plan (cases 1..3)

| case | test or run | result |
|---|---|---|
| 1: no planned run holds the 15 MHz row with the extracted gain stage in the chain | every deck includes cells/pga.spice; once gain_stage has its `layout` key in signoff/pga.toml, signoff simulates its extracted netlist in both instances in every bench at every corner, bw included | not built yet: the layout is later work; listed in signoff/pending as `bw_extracted` with the schematic figures (25.6 MHz at slow, 27.2 at tt; the neutralisation cmim in each stage lifted them from 16.7 / 17.8 MHz to leave room for layout capacitance) |
| 2: the offset range covered only the chip's own mismatch, though the inputs are DC-coupled | the pin table (cells/pga.spice, README) states at most +-5 mV of differential input DC; dcoc's range is sized for 5 sigma plus 5 mV x stage 1's largest gain (6.1); `offset` runs each sample with +5 mV and with -5 mV of input DC and prints the larger offset | fixed: 20 samples a corner at the four corners: <= 3.23 mV at both polarities; range +-225 mV or more against +-120 mV needed |
| 3: one phase-margin figure stood for two CMFB loops with different loads | `cmfb_loop` breaks each stage's CMFB loop in turn inside the whole chip, the other loops closed, and prints the smaller margin | fixed: the smaller of the two stages' margins, 72.4 (tt), 74.5 (slow), 68.8 (fast), 76.7 (cold) deg |

## The tool traps of the project's notes, checked

| trap | run | result |
|---|---|---|
| a failed .op silently becomes a transient one | the sign-off run's notes on every .op bench | with `itl1=2000 rshunt=1e12` (signoff/pga.toml) and the offset bench starting from a held vint, no bench's operating point comes from the transient fallback (runs at tt, slow, fast, cold) |
| KLU breaks .noise | the noise bench runs with ngspice's default Sparse solver | no KLU option is set anywhere |
| poly resistors must make noise; a fully-on switch must not show negative noise | the noise bench's deck at slow with per-device contributions (`noise ... 1`, `print all` of noise2) | the rppd string segments, loads and sense resistors appear among the contributors (about 16 % of the summed entries); no contribution is negative, the fully-on tap switches included |
