# caysel-gain: the drawn gain stage

One gain stage (`gain_stage`, with its degeneration string and its CMFB amplifier) is
drawn by `layout/gain_stage.tcl`, a Magic Tcl script on the kit's device generators.
`make layout` builds `build/layout/gain_stage.gds`; the GDS is never committed. The
script sets the stage's sizes in one dict (finger counts, widths and lengths, the
string's segment lengths and switches, the gate of each switch, the wire widths of the
outputs) and calls the drawing files, which read every size from that dict:
`layout/core.tcl`, `layout/string.tcl` and `layout/cmfb.tcl` draw the three groups as
cells, and `layout/stage.tcl` places them and joins them in a routing channel. The third
stage is drawn by the same files from its own dict (doc/layout/gain_stage3.md).

| group (file, cell) | devices | size |
|---|---|---|
| `layout/core.tcl`, `gs_core` | input pair, split tails and their reference diode, loads, neutralisation cmim, reference cmim | 185.0 x 141.0 um |
| `layout/string.tcl`, `gs_string` | degeneration string (64 rppd halves) and the 15 tap switches | 195.0 x 47.9 um |
| `layout/cmfb.tcl`, `gs_cmfb` | CMFB amplifier and its Cc units, CM sense resistors and caps, PMOS current sources, xrbrk | 224.4 x 75.7 um |

The stage measures 427.4 x 147.5 um (0.063 mm2) over its bounding box, and its devices
(the kit's device cells, merged) cover 24 899 um2, 39 % of the box. As first drawn it
measured 398.0 x 250.7 um (0.100 mm2, devices 25 %), with the cmfb group above the core
and an empty quadrant, about 40 % of the box, beside and under the string (review case
R14). The groups are now packed: the string keeps its place beside the pair, and the cmfb
group lies under it, turned half round (Floorplan, below; Packing gives the trials). The
box and device areas are read from the built GDS (`build/layout/gain_stage.gds`, the
bounding box and the merged boxes of the kit's device cells).
Every device comes from the kit's generator, and `layout/markers.py` adds the resistor
markers that Magic leaves out of its GDS (EXTBlock over rppd and rhigh, nSD over rhigh
with the Rhi.c enclosure). `layout/render.py` writes the picture below from the built GDS.

![the drawn gain stage](gain_stage.png)

## Floorplan

`layout/stage.tcl` places the three groups in one frame that both gain stages share:

- **Core** at the origin (185 x 141 um): tails at the bottom, the pair above them at
  88 um, the loads and the reference cmim at its left.
- **String** 12 um to the right of the core, at the height of the pair's sources, as in
  the first drawing: its source end faces the core's src_p and src_n pins across Metal3
  straps of 1.35 squares, and its select pins face up.
- **cmfb group** under the string, turned half round: its PMOS sources and its vdd rail
  at the bottom, its output risers and its ground strip at the top, facing a routing
  channel between the group and the string.
- **Outputs.** Each output's Metal3 riser joins its load strap, its drain bands in both
  pair rows and its neutralisation cmim, and takes the output down to a Metal4 track
  under the pair's foot (outn at 80.3 um, outp at 84.2 um; 2 um wide). The tracks run
  right past the core's source spines, drop in the 12 um gap between the core and the
  cmfb group, and run along the channel to the group's risers: outn on the lower track
  to the riser nearer the gap, outp on the upper one, so that the two never cross. The
  stage's outp and outn ports are the channel tracks.
- **Supplies.** A Metal4 vdd rail runs under the whole stage on the cmfb group's supply
  rail, and the loads' top heads reach it in Metal5 straight down across the core (a
  common-mode path: the loads' 0.4 mA through about 33 squares, 3 ohm, by hand from the
  drawn 4.3 um x 145 um with Metal5 taken at Metal3's 0.088 ohm/sq). vss runs in Metal5 along
  the cmfb group's ground strip from the string's vss pin to the gap, down the gap and
  under the core to the core's ground pin.
- **ibias** leaves the core's top pin in Metal4 over the core and the string and drops
  past the string's end to the cmfb amplifier.
- **Ports.** inp, inn and ibias on the left edge, vcm on the right edge, vdd (Metal4) and
  vss (Metal5) under the stage, s1..s15 on the string's top edge, outp and outn on the
  channel tracks.

## Arrangement

**Input pair.** Two rows, A12 B26 A12 over B12 A26 B12 (ABBA over BAAB in pieces of
12 and 26 fingers of 10 um; the middle pieces of each row share one 26-finger device),
with a one-finger dummy at each row end, and a substrate tie up both ends and across the
top (under the neutralisation tracks), joined to the tie under the rows: no part of the pair
lies more than 20 um from a tie (rule LU.b), where the middle of the top row would lie
24 um from the ties at the ends and under the rows. The source
straps are Metal2 and Metal3 in parallel, 3.1 um wide, and leave to the right towards
the string.

**Tails and reference.** Eight rows of ten 6.75 um x 12 um fingers whose drains
alternate A and B (ABABA, then BABAB on the next row), 40 + 40 fingers, with the
reference diode in a middle row between two five-finger dummies and a one-finger
dummy at each row end.

**Loads.** One rppd group of four straight 2 um x 38.5 um resistors in one guard ring:
dummy, xrlp, xrln, dummy. The loads are side by side, not split into ABBA halves,
because a split adds contact-head resistance that the schematic does not have (about
1 % of RL).

**Neutralisation cmim.** Above the pair, mirrored about its axis.

**Degeneration string.** Two facing rows start at the source end, beside the pair: the
p side is the top row and the n side the bottom row, mirrored about the channel
between them. Each piece lies along its row, and neighbouring halves join head to head.
Switch k sits in the channel under its taps t{k}p and t{k}n, and its gate runs down to
its select pin in Metal3. A dummy piece ends each row. The substrate ties above and below
the rows lie 21 um from the switches' middles, over rule LU.b's 20 um, so a tie column
(0.6 x 7 um of thick-oxide p+ Activ) stands in the channel before, between and after the
switches, each on a 1 um Metal4 vss line along the middle of the channel that drops to the
string's vss pin at the rows' end. The halves of a segment are not
split between the rows, as the plan suggested: a split would cross the switch channel
in every joint (30 crossings in the tap-1 path) and make the two chains cross once per
segment. With the p and n halves of each segment at the same x, a gradient across the
rows raises one side and lowers the other by the same amount, which cancels in
Rd_k = p + n: it leaves one factor on every Rd_k and an imbalance between p and n. A
gradient along the rows acts on p and n alike but on each segment by its own x, so it
moves the steps a little. By the drawn positions (revision B's string: segment 15 centred 16 um from the row's
start, the inner segment at 189 um; each segment taken at its halves' length-weighted
centre, with G_k = RL'/(Rd_k/2 + 0.23 kohm)), 0.5 % per 100 um along the rows moves a
stage's steps by at most 0.004 dB (step 0 to 1; 0.002 dB on average, 0.001 dB at 14 to 15)
and its 15 dB span by 0.033 dB. The same gradient across the rows (23 um between the row
centres) puts the factor 1 +- 0.0006 on every Rd_k (every tap 0.004 dB, every step
0.0002 dB) and leaves 0.11 % between the p and n halves. The kit's
generator centres each piece, so a length that is an odd multiple of 5 nm is drawn as
two halves 5 nm apart (for example 0.510 and 0.520 um for segment 14, whose halves sit at
the rppd's 0.5 um minimum length); every segment's total equals the schematic's.

**PMOS sources.** Two rows of 34 fingers (10 um x 4 um) in one NWell with a 1 um ntap
ring; the drains run ABBA on one row and BAAB on the other, with a dummy finger (every
terminal on vdd) at each row end. Each row's drain buses are 1.2 um wide, outp's in the
middle 0.7 um from the vdd bus and outn's on the gate side 2.7 um from outp's (at first
both were 2.7 um wide and 0.7 um apart over the rows' 150 um). The output wiring summed
from the merged netlist went from 266 and 270 fF on outp and outn to 230 and 231 fF, and
the coupling between them from 65 to 46 fF.

**CM sense.** Each 464 um sense resistor is 16 straight pieces of 29 um, joined in
metal; the pieces of xrsp and xrsn alternate in one guard ring.

**CMFB amplifier.** Beside the PMOS sources: xrd2, xm2, xm1, xrd1 mirror-symmetric,
xm3/xm4 one two-finger device with a shared source. Cc is four 27.35 um cmim units side
by side (the kit's generator draws 30 um at most), joined by Metal5 and TopMetal1.
cmfb_out runs through xrbrk to the gate bus between the two PMOS rows, about 63 um.

## Assembly

`layout/stage.tcl` draws the three groups as cells and places them: `gs_string` upside
down (so that sp faces src_p and sn faces src_n, each joined by one straight Metal3 strap),
`gs_cmfb` turned half round (Magic's upsidedown and sideways). The groups keep Metal4 and
above free but for their cmim stacks, the vias at their pins and the string's Metal4 vss
line, whose drop to the vss pin lies on the assembly's own vss riser, so the assembly's
Metal4 and Metal5 wires cannot touch them.

## Packing

The string was drawn under the core, mirrored so that its source end lay under the pair's
source pins, with the two sources brought down straps beside the core (src_p onto the top
row, src_n on an outer strap and in under it to the bottom row), for both stages from
`layout/stage.tcl`. Both boxes came to 230.4 x 295.6 um and 230.4 x 294.3 um (0.068 mm2
each, devices 37 % and 17 %), DRC clean and LVS matched, the outputs' wiring unchanged
(outp/outn 230/231 fF here, 97/102 fF in stage 3). But the straps are about 110 um (src_p)
and 150 um (src_n) long, where the first drawing's are 1.35 squares, and their capacitance
on the source nodes lowers the zero of each stage's degeneration at its low taps: the
chain's code-0 response peaks.

| straps | src_p / src_n, gain stage, fF | src_p / src_n, stage 3, fF | code-0 peak, fast | cold | metal added to each tap path |
|---|---|---|---|---|---|
| first drawing (string beside the pair) | 523 / 532 | 188 / 188 | 0.60 dB | 0.73 dB | 0.24 ohm |
| Metal2 to TopMetal1, 12.5 and 16 um wide | 595 / 644 | 260 / 300 | 2.70 dB | not run | 0.29 ohm |
| TopMetal1, 10 um wide | 543 / 563 | 207 / 220 | 1.04 dB | not run | about 0.9 ohm |
| TopMetal2, 6 um wide, 13 um apart | 540 / 554 | 205 / 211 | 0.96 dB | 1.08 dB | about 1.1 ohm |

The capacitances are summed from the merged netlists (`make netlist`) over the other node;
the peaks are the row response_peak's figure (`signoff sim signoff/pga.toml response
--corner C`, every block extracted; the first drawing's in a scratch clone of the previous
revision). With the TopMetal2 straps tt read 0.85 dB and slow 0.75 dB (0.51 dB at tt as
first drawn), the code-45 bandwidth at slow 16.47 MHz and the worst CMFB margin at fast
76.5 deg (`bw cmfb_loop --corner slow,fast`), the same as first drawn; code 30 at slow rose
from 25.4 MHz to 25.8 MHz (28.2 MHz with the widest straps) from the same zeros. With only
one stage packed the code-0 peak at cold was 0.88 dB (the gain stage packed) and 0.92 dB
(stage 3 packed), against 0.73 dB. The row allows 1 dB, so packing both stages this way
fails it at cold, and section 7's source routes of a few tens of um do not hold; that
packing was set aside. The string turned on end beside the core, its source joins level
with src_p, would give a box of about 246 x 332 um (0.082 mm2, by the groups' sizes), with
about 190 x 92 um empty under the core; it was not drawn.

The packing as drawn leaves the core and the string where the first drawing had them and
moves the cmfb group into the empty quadrant under the string, turned half round so that
its output risers face the channel under the string and its PMOS sources and vdd rail lie
at the bottom (Floorplan, above). Both stages come to 427.4 x 147.5 um (0.063 mm2 each,
from 0.100 and 0.096), DRC clean and LVS matched, and their rows stage_steps and
stage3_steps read as before (Checks). The wiring from the merged netlists (`make netlist`),
summed over the other node, as first drawn and packed:

| net | gain stage, first drawn | packed | stage 3, first drawn | packed |
|---|---|---|---|---|
| src_p / src_n | 523 / 532 fF | 526 / 536 fF | 188 / 188 fF | 191 / 191 fF |
| outp / outn | 230 / 231 fF | 232 / 223 fF | 97 / 102 fF | 104 / 100 fF |
| outp-outn | 45.5 fF | 44.9 fF | 13.2 fF | 13.9 fF |
| outp-src_n / outn-src_p | 41.9 / 34.4 fF | 43.1 / 35.7 fF | 20.3 / 16.6 fF | 21.4 / 17.6 fF |
| ibias | 1238 fF | 1267 fF | 244 fF | 273 fF |

The source nodes gain 3 fF each, where the output tracks cross the core's source spines
and pass under the string's source joins, and each output couples 1 to 2.5 fF more to the
source nodes; the straps to the string are those of the first drawing. The chain with
every block extracted, from `signoff run signoff/pga.toml` on this revision (rows
response_peak, bw, bw45) and from the same benches on the first drawing:

| figure | tt | slow | fast | cold |
|---|---|---|---|---|
| code-0 peak, first drawn | 0.51 dB | 0.44 dB | 0.60 dB | 0.73 dB |
| code-0 peak, packed | 0.60 dB | 0.52 dB | 0.70 dB | 0.82 dB |
| bandwidth code 30, packed (first drawn) | 28.0 (27.9) MHz | 25.5 (25.4) MHz | 29.9 (29.8) MHz | 27.6 (27.4) MHz |
| bandwidth code 45, packed (first drawn) | 17.4 (17.4) MHz | 16.5 (16.5) MHz | 18.0 (18.0) MHz | 17.7 (17.7) MHz |

The peaks rise by 0.08 to 0.10 dB and stay 0.18 dB under the row's 1 dB at cold. The
source nodes' 3 fF lower the zero of each stage's degeneration at its low taps (0.05 dB in
a run of the packing before the string's ties); the string's tie columns and Metal4 vss
line add 0.3 to 1.2 fF on its tap nodes, and the rest, 0.04 dB at every corner, came with
them (no run separates the two). The third
stage's core keeps the gain stage's 185 x 141 um frame with three tail rows where the gain
stage has nine, so its box is 18 % devices; its groups' wire positions are fixed by the
shared frame.

## Extracted netlist

`make netlist` takes Magic's extraction of the GDS (`signoff extract`, capacitance only)
and merges each device's parallel fingers into one device with ng fingers, the summed
width and the summed junction areas (`layout/merge.py`; shorted dummies are dropped, every
capacitance is kept). The extraction writes every finger as its own device, 579 in all,
which made the chip benches about 20 times slower than the 142 merged devices. On the
code-30 chain at the slow corner the merged netlist reads the same gain (within
0.001 dB) and a 1.6 % lower bandwidth than the unmerged one (22.2 against 22.6 MHz,
bw bench by hand on both netlists), so the figures from it err on the safe side.
`signoff/pga.toml` and `signoff/gain_stage.toml` simulate this netlist.

## Metal in series with the string

A capacitance-only extraction does not see metal resistance, so the metal in every tap
path (from the sp pin through switch k to the sn pin) is computed from the drawn widths
and lengths, with Metal1 0.110 ohm/sq and Metal2/Metal3 0.088 ohm/sq (the kit's
KLayout resistance deck, `res_extraction.lvs`, equal to the typical ITF values) and 9
ohm per Via1/Via2 cut, each joint solved as stacked sheets tied by its cut arrays.
The rppd head contacts and the switch Ron belong to the device models and are left out.

| tap | metal, ohm | tap | metal, ohm | tap | metal, ohm |
|---|---|---|---|---|---|
| 15 | 0.56 | 10 | 2.32 | 5 | 3.30 |
| 14 | 0.96 | 9 | 2.63 | 4 | 3.49 |
| 13 | 1.34 | 8 | 2.86 | 3 | 3.77 |
| 12 | 1.70 | 7 | 3.05 | 2 | 3.80 |
| 11 | 2.03 | 6 | 3.23 | 1 | 4.19 |

The figures of revision B's string were computed joint by joint as above. Revision C
shortened every segment (0.8 times the lengths) but kept the joints, the switches and
the channel between the rows, so its rows are only 2 to 7 um shorter, since the gaps
between the pieces are set by the switches' widths. The table above scales each of
revision B's figures by the ratio of its tap's drawn distance from the row's start (the
script's own placement, computed again for the new lengths), which the metal in each
path follows. Every path is under 0.5 % of Rd_15 (4.75 ohm) at typical. The tap paths
grow towards tap 1, where Rd_1 is 6.3 kohm, so the largest is 0.07 % of its own Rd. The
kit gives no temperature coefficient for its metals in the files read; with an assumed
0.35 %/K, tap 15 reads about 0.8 ohm and tap 1 about 5.7 ohm at 125 C (0.09 % of Rd_1,
about 0.008 dB). The source routes from the pair to the string pins add 0.23 ohm (src_p)
and 0.32 ohm (src_n) inside `gs_core`, and the straps between the core and the string
0.12 ohm a side (1.35 squares of Metal3), by the same sheet values. The whole tap-15
path, pair to pair, is then about 1.4 ohm and the tap-1 path 5.0 ohm at typical.

## Checks

`signoff run signoff/gain_stage.toml` holds the kit's KLayout DRC deck, the LVS match
(Magic extraction, netgen), and the row stage_steps on the extracted netlist at the four
corners. On this revision (`signoff run signoff/gain_stage.toml`) it ends SIGNOFF PASS:
no DRC error, 110 devices and 23 ports matched, and the largest deviation of a step from
1 dB on the extracted stage is 0.043 (tt), 0.083 (slow), 0.042 (fast) and 0.019 dB (cold)
against 0.3 dB, as on the first drawing. The kit's rules M1.e, Mn.e and LU.b, which the
kit's deck holds more loosely than its rule table states them, are held by
`layout/rules.py` under `make test`: it finds none in the stage, whose N+Activ lies at
most 15.4 um from a tie. The bench loads
the stage as in its place as stage 1 (vcm1, the input at vcmo, stage 2 at vcm2 as its
load); the taps are solved for the chain, where one string serves both stages. The planted fault
`channel_short` (tests/faults/channel_short.patch: the outp track in the channel drawn
10 um too far left, across the gap where outn drops on the same metal; the channel is
drawn by layout/stage.tcl, so the third stage gets the short too) is caught by lvs. The chip
fault `degen_gate_swap` swaps the gates of switches 7 and 8 in cells/degen_string.spice
and in the gate list of layout/gain_stage.tcl (stages 1 and 2), and leaves the third
stage's drawing as it is. In the chip's sign-off run on the packed drawing (`signoff run
signoff/pga.toml`, every block extracted) it is caught by step_min, which reads -1.004 to
-1.018 dB at the four corners (step 7 to 8). The chip's figures
on the extracted stage are in the README and `doc/design_review.rst`.
