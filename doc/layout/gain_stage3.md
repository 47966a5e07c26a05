# caysel-gain: the drawn third gain stage

The third stage (`gain_stage3`, with `degen_string3` and `cmfb_amp3`) is drawn by
`layout/gain_stage3.tcl`. It sets the stage's sizes in one dict and calls the gain stage's
own scripts: `layout/core.tcl`, `layout/string.tcl` and `layout/cmfb.tcl` draw the three
groups from those sizes, and `layout/stage.tcl` places them in the gain stage's packed
frame and joins them (doc/layout/gain_stage.md, Floorplan). `make layout` builds
`build/layout/gain_stage3.gds`; the GDS is never committed.

| group (cell) | devices | size |
|---|---|---|
| `gs3_core` | input pair, split tails and their reference diode, loads, reference cmim | 185.0 x 141.0 um |
| `gs3_string` | degeneration string (64 rppd halves, 3 um wide) and the 15 tap switches | 179.7 x 46.6 um |
| `gs3_cmfb` | CMFB amplifier and its Cc units, CM sense resistors and caps, PMOS current sources, xrbrk | 224.4 x 75.7 um |

The stage measures 427.4 x 147.5 um (0.063 mm2) over its bounding box (first drawn
382.7 x 250.7 um, 0.096 mm2). The devices (the kit's device cells, merged) cover
11 546 um2, 18 % of the box: the groups keep the gain stage's frame, whose wire positions
are fixed, while stage 3's devices are about half the gain stage's (24 899 um2); most of
what is left empty is the core's tail region, which holds three tail rows where the gain
stage's holds nine.

![the drawn third stage](gain_stage3.png)

## Arrangement

**Input pair.** Two rows, A6 B12 A6 over B6 A12 B6 (ABBA over BAAB in pieces of 6 and
12 fingers of 10 um), with a one-finger dummy at each row end and a substrate tie up both
ends and across the top, as in the gain stage.

**Tails and reference.** Two rows of 18 fingers of 6 um x 4 um whose drains alternate A
and B (ABABABABA, then BABABABAB), 18 + 18 fingers, with the reference diode in the row
between them, between two nine-finger dummies, and a one-finger dummy at each row end.
The reference row is the middle of the three, so the A and B tails and the reference
share one centroid.

**Loads.** The four rppd pieces (dummy, xrlp, xrln, dummy) of 2 um x 88 um in one guard
ring, with their top heads at the vdd strap as in the gain stage. At 88 um they reach
under the pair's substrate tie, which leaves a gap for them; the guard ring joins the tie
through its left side. Their bottom heads rise to the output straps on 0.8 um risers; the
two straps lie 2 um apart and run right to the outputs' risers at the pair's left end.

**No neutralisation.** The stage has no neutralisation cmim, so none is drawn.

**Degeneration string.** As in the gain stage: two facing rows from the source end, the
p side top and the n side bottom, each segment's halves side by side in its row, switch k
in the channel under its taps, a dummy piece at each row end, and a substrate tie column
before, between and after the switches on a Metal4 vss line along the channel (the ties
above and below the rows lie 20.4 um from the switches' middles, over rule LU.b's 20 um).
The pieces are 3 um wide.
The channel between the rows widens by half of what the widest switch finger (xsw3, one
finger of 14 um) has beyond the gain stage's 11.33 um, 1.34 um on each side. Switch 10 is
drawn as four fingers of 9.01 um (36.04 um against the schematic's 36 um, 0.1 %): at 9.00
um the kit's generator gave it the same cell name as switch 12 and drew both devices into
one cell.

**PMOS sources.** Two rows of 12 fingers (10 um x 4 um, a dummy finger at each row end) in
the gain stage's NWell and ntap ring, the drains ABBAA over BAABB. The rows sit at the
right of the ring beside the output risers, so that their drain buses are about 60 um long
(at the left end of the ring they were 160 um, 47 fF more on each output); the gate bus is
reached from xrbrk in Metal2 between the rows. The drain buses are 0.8 um wide (the gain
stage's are 2.7 um), outp's in the middle of each row 1.25 um from the vdd bus and outn's
on the gate side 2.65 um from outp's, for the stage's 0.27 mA a side.

**CM sense.** Each 440 um sense resistor is 16 straight pieces of 27.5 um x 0.5 um, the p
and n pieces alternating in one guard ring, joined in metal; the head pads are narrowed to
keep the Metal2 space at the 0.98 um pitch. The sense caps are 2.8 um cmim.

**CMFB amplifier.** As in the gain stage at cmfb_amp3's sizes: xm5 ten fingers of
10 um x 2 um, xm6 four fingers of 6 um x 4 um, xmt1 1.2 um x 4 um, Cc four 27.35 um units.

**Outputs.** Each output leaves the pair at its left end: the drain bands of both rows
end on a Metal3 riser beside the pair, outn's at x = 128 um and outp's at 134 um, which
takes the load strap and drops to the output's Metal4 track under the pair's foot (the
gain stage's risers stand 35 um further left, at 100 and 107 um, where its neutralisation
cmim is wired). Inside the pair the drain bands are 0.8 um wide and 1.1 um apart (the
gain stage's 1.2 um and 0.3 um). The risers are 2 um wide (the gain stage's 5 um) and the
tracks 2 um, for the stage's 0.27 mA a side.

## Output wiring

Against stage 3's 11.4 kohm loads the wiring on outp and outn sets most of what the
extracted stage loses in bandwidth at code 45. Each figure below is the wiring capacitance
on the net summed from `build/layout/gain_stage3.spice` (`make netlist`) over the other
node; outp-outn coupling counts twice for a differential signal. The chain's -3 dB
bandwidth at code 45 at slow is from `signoff sim signoff/pga.toml bw --corner slow` with
all five blocks extracted.

| drawing | outp, fF | outn, fF | outp-outn, fF | bw45 at slow | run |
|---|---|---|---|---|---|
| risers at 100 and 107 um, bands 0.3 um apart, PMOS buses 2.7 um | 135 | 138 | 35 | 15.14 MHz | build/run/bw0 (the previous revision's netlist) |
| risers at the pair's left end, bands 0.8 um wide 1.1 um apart | 115 | 118 | 20 | not run | |
| and PMOS drain buses 1.2 um wide, 2.7 um apart | 102 | 104 | 14 | 15.78 MHz | build/run/bw1 |
| and PMOS drain buses 0.8 um wide, 2.65 um apart (as drawn) | 97 | 102 | 13 | 15.83 MHz | the final_bw command below, before the gain stage's change (its folder since reused) |
| and the gain stage's PMOS buses 1.2 um wide (its outputs 266/270 -> 230/231 fF) | 97 | 102 | 13 | 16.46 MHz | build/run/final_bw |
| packed: outputs on Metal4 tracks under the pair's foot to the channel under the string | 104 | 100 | 14 | 16.48 MHz | `signoff sim signoff/pga.toml response bw --corner cold,fast,slow,tt` |
| and tie columns between the string's switches on a Metal4 vss line (this revision) | 104 | 100 | 14 | 16.47 MHz | `signoff run signoff/pga.toml` |

Where it sat in the first drawing (outp / outn, fF), from an extraction of a copy of the drawing with the
output wires cut at the pair's left end, at the loads' straps, in the core's risers and at
the cmfb group's pins (a check by hand, not a product file), before and after:

| part | before | as drawn | mostly to |
|---|---|---|---|
| drain bands inside the pair, both rows | 46.6 / 46.8 | 39.6 / 39.9 | the other side's source node (the fingers' own Metal1), 12 -> 6 fF outp-outn |
| bands outside the pair and the risers up to the core's top | 20.4 / 22.0 | 10.4 / 12.0 | vss; 10.6 -> 2.1 fF outp-outn |
| load straps and the loads' risers | 7.8 / 5.5 | 7.8 / 5.5 | vss, the load bodies |
| core's top, the channel | 9.3 / 14.3 | 6.5 / 11.4 | vss |
| cmfb group (PMOS drain buses, risers, sense heads) | 51.0 / 49.6 | 32.7 / 33.3 | vdd, the PMOS gates (pgate); 9.9 -> 3.1 fF outp-outn |

What is left inside the pair belongs to the pair's fingers: each drain's Metal1 strip lies
beside its own device's source strips (outp beside src_n, outn beside src_p), 8 to 12 fF a
row.

## Metal in series with the string

A capacitance-only extraction does not see metal resistance, so the metal in each tap path
is computed from the script's drawn positions (the same arithmetic that places the pieces
and switches in `layout/string.tcl`) and the kit's sheet resistance, Metal1 0.110 ohm/sq
(the kit's KLayout resistance deck `res_extraction.lvs`; Metal2 and Metal3 0.088 ohm/sq and
9 ohm a Via1 or Via2 cut). Each joint between two heads is taken as Metal1 alone from
contact centre to contact centre over the piece's width, which overstates it, since the
joints are Metal1 to Metal3 in parallel. On the gain stage this arithmetic gives 4.37 ohm
at tap 1 against 4.19 ohm joint by joint (doc/layout/gain_stage.md), and 0.10 against 0.56
ohm at tap 15, where the switch's buses and the source joins dominate; 0.77 ohm (that
0.46 ohm scaled by 5/3 for the narrower rows) is added to every path below for them.

| tap | metal, ohm | tap | metal, ohm | tap | metal, ohm |
|---|---|---|---|---|---|
| 15 | 0.94 | 10 | 2.25 | 5 | 3.37 |
| 14 | 1.28 | 9 | 2.48 | 4 | 3.60 |
| 13 | 1.57 | 8 | 2.70 | 3 | 3.82 |
| 12 | 1.80 | 7 | 2.93 | 2 | 4.05 |
| 11 | 2.03 | 6 | 3.15 | 1 | 4.27 |

The source routes from the pair to the core's src_p and src_n pins are the gain stage's
metal over a shorter pair (at most 0.23 and 0.32 ohm), and each strap from the core to
the string is about 1.35 squares of Metal3 (0.12 ohm). The whole tap-15 path, pair to
pair, is then about 1.7 ohm and the tap-1 path about 5.1 ohm, against 0.5 % of stage 3's
Rd_15 (2.58 kohm), 12.9 ohm, at typical.

The load's metal (between a load's head and the output's riser, where the drain current
joins it) is in series with the load: outp's 0.8 um riser of 39 um and 0.9 um strap of 58
um, about 113 squares of Metal2, 10 ohm; outn's 36 um riser and 49 um strap, about 100
squares, 9 ohm; one via2 array each (well under 1 ohm). That is 0.09 % of the 11.4 kohm
load, and the two sides differ by about 1 ohm (0.01 %).

## Extracted netlist

`make netlist` merges the extraction's 320 devices into 140 (`layout/merge.py`). The
wiring capacitance on each net of the packed drawing on this revision, summed from the merged netlist:
outp 104 fF, outn 100 fF (14 fF of it between them), pgate 146 fF, src_p and src_n 191 fF
each, inp 63 fF, inn 55 fF (first drawn: outp 97, outn 102, src_p and src_n 188 fF). The schematic carries none of these once drawn: its wire
estimates (20 fF on pgate, 10 fF on each source node) are removed. `signoff/pga.toml`
simulates this netlist in stage 3's instance of every chip bench, and
`signoff/gain_stage3.toml` in its own row.

## Checks

`signoff run signoff/gain_stage3.toml` holds the kit's KLayout DRC deck, the LVS match
(Magic extraction, netgen) and the row stage3_steps on the extracted netlist at the four
corners; benches/stage3_steps.sp drives the stage at stage 2's output common mode (vcm2),
with its own vcm at vcm2 from 38 kohm and 3.75 pF, into the output buffer
(cells/out_buffer.spice, 20 uA) and the ADC's 2 pF. The planted fault `pair_finger_slip`
(tests/faults/pair_finger_slip.patch: the last piece of each input-pair row typed with 5
fingers instead of 6) is caught by lvs (230 against 240 um). On the packed drawing
(`signoff run signoff/gain_stage3.toml` on this revision) it ends SIGNOFF PASS: no DRC
error, 108 devices and 23 ports matched, the fault caught, and the largest deviation of a
step from 1 dB on the extracted stage is 0.063 (tt), 0.101 (slow), 0.035 (fast) and
0.051 dB (cold) against 0.3 dB, as first drawn. `layout/rules.py` (`make test`) finds no
break of the kit's rules M1.e, Mn.e or LU.b, which the kit's deck holds more loosely, and
the stage's N+Activ lies at most 13.4 um from a tie.

In the first drawing, with the output wiring as it then stood (stage 3's and the gain stage's) and all five blocks
extracted, `signoff sim
signoff/pga.toml bw cmfb_loop --corner tt,slow,fast,cold -j 2 --out build/run/final_bw`
gives:

| figure | tt | slow | fast | cold |
|---|---|---|---|---|
| -3 dB bandwidth, code 45 | 17.42 MHz | 16.46 MHz | 18.01 MHz | 17.72 MHz |
| -3 dB bandwidth, code 30 | 27.90 MHz | 25.36 MHz | 29.78 MHz | 27.44 MHz |
| CMFB phase margin, worst stage | 78.9 deg | 80.1 deg | 76.5 deg | 82.4 deg |

The model bench at tt (`signoff sim signoff/pga.toml model --corner tt --out
build/run/model`) finds stage 3's devices in the new netlist and reads 0.159 dB between the
model and the transistors at worst (code 45), against 0.3 dB.

At slow, code 45 is 3.8 % under the 17.11 MHz of the run with only the gain stage
extracted, within the layout budget's 10 % (15.40 MHz), and 9.8 % over the project row's
15 MHz.

On this revision (the packed drawing) the chip's sign-off run (`signoff run
signoff/pga.toml`, every block extracted) reads the code-45 bandwidth at 17.43, 16.47, 18.01
and 17.73 MHz and the code-30 bandwidth at 28.03, 25.46, 29.92 and 27.56 MHz (tt, slow,
fast, cold), the worst
CMFB margin at 76.5 deg (fast), and the model at 0.159 dB from the transistors at tt.

The figures below are the first drawing's (135 and 138 fF on the outputs). The chip's figures with stage 3 extracted (stages 1 and 2 extracted too, the other blocks
schematic), from `signoff sim signoff/pga.toml BENCH --corner C --out build/run/NAME`,
against the figures of this revision's chip sign-off run with stage 3 as a schematic
(README):

| figure | corner | stage 3 schematic | stage 3 extracted | run |
|---|---|---|---|---|
| -3 dB bandwidth, code 30 | tt | 23.4 MHz | 25.2 MHz | `bw`, build/run/bw3c |
| -3 dB bandwidth, code 45 | tt | 18.1 MHz | 16.5 MHz | `bw`, build/run/bw3c |
| -3 dB bandwidth, code 30 | slow | 21.6 MHz | 23.0 MHz | `bw`, build/run/bw3c |
| -3 dB bandwidth, code 45 | slow | 17.1 MHz | 15.5 MHz (-9.3 %) | `bw`, build/run/bw3c |
| CMFB phase margin, worst stage | tt | 78.8 deg | 78.8 deg (stage 3: 82.4) | `cmfb_loop`, build/run/cmfb3 |
| adjacent gain step, codes 0..45 | tt | 0.956 .. 1.030 dB | 0.956 .. 1.029 dB | `steps`, build/run/steps3 |
| model against transistors, codes 0..45 | tt | 0.223 dB (code 45) | 0.227 dB (code 45) | `model`, build/run/model3 |

At code 45 the bandwidth at slow falls by 9.3 %, within the 10 % that the layout budget
allows; most of it is the outputs' wiring against stage 3's 11.4 kohm loads. Codes 31 to
45 read 31.012 to 45.015 dB at tt on the extracted stage, so the taps are not solved again.
The model bench (pga/model_bench.py) finds stage 3's devices in the extracted netlist as
in the schematic.
