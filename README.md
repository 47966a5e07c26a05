# caysel-gain

A dB-linear programmable gain amplifier for the IF chain of an automotive FMCW radar
receiver: 0 to 45 dB in 1 dB steps from static tap-select pins, fully differential,
DC-coupled, with an on-chip offset-cancellation loop (no external capacitor) and a
source-follower output that drives the ADC (2 pF differential). IHP SG13G2, sg13_hv
devices only, 3.0 to 3.6 V, -40 to 125 C. Each of its three gain stages is the ratio of an
rppd load to a tapped rppd degeneration string whose taps are exponential, so the gain is
linear in dB and the ratio tracks over process and temperature.

```
 INP/INN ─► gain_stage xs1 ─(out1)─► gain_stage xs2 ─(out2)─► gain_stage3 xs3 ─► out_buffer ─► OUTP/OUTN ─► ADC
 (DC-coupled,      ▲ corp/corn                                                  (NMOS source       │  2 pF diff
  CM = VCMO±0.1 V) │ (aux-pair drain currents)                                   followers)        │ sense
                   └──── dcoc: Miller OTA integrator, cmim, rhigh strings tapped by s3_1..s3_15 ◄──┘
 bias: IBIAS (20 uA) ─► one 20 uA per block (cascoded mirrors); vcm1 (2/3 VDD), vcm2 (0.6 VDD), vref, VCMO (11/15 VDD)
 code c: stage 2 at min(c,15), stage 1 at min(max(c-15,0),15), stage 3 at max(c-30,0) dB (one-hot selects)
```

## Key figures

Transistor level with every block drawn: the chip's benches simulate the extracted
layouts (capacitance only, parallel fingers merged) of the gain stage in stages 1 and 2, the
third stage, the offset loop, the output buffer and the bias block; the wires between the
blocks are still the kit's estimated wire loads in cells/pga.spice until the chip top is
drawn, and the OTA's own loop (ota_pm) is built around the OTA's schematic with the drawn
block's extracted wire loads. From `signoff run signoff/pga.toml` on this revision (report in
build/signoff/pga/report.json, table in build/signoff/pga/spec/table.md); it ends SIGNOFF
PASS, with its four faults caught. Corners: tt 3.3 V 27 C; slow ss/wcs 3.0 V 125 C; fast
ff/bcs 3.6 V -40 C; cold ss/wcs 3.0 V -40 C. The model rows come from the model
(pga/model.py), whose parameters come from block simulations at the same corner in the
`model` bench. The full tables, min/typ/max, are in the [datasheet](doc/datasheet.md).

| figure | condition | tt | worst of the four corners | limit | bench |
|---|---|---|---|---|---|
| adjacent gain step | 1 MHz, codes 0..45 | 0.956 .. 1.030 dB | 0.916 (slow) .. 1.064 (fast) dB | 0.7 .. 1.3 dB | `steps` |
| gain at code 30 | 1 MHz tone, transient from a supply ramp | 30.01 dB | 29.66 (slow) .. 30.45 (cold) dB | 29.5..30.5 tt; 29..31 every corner | `chain` |
| -3 dB bandwidth | code 30, 2 pF diff load | 28.0 MHz | 25.5 MHz (slow) | >= 15 MHz | `bw` |
| -3 dB bandwidth | code 45 | 17.4 MHz | 16.5 MHz (slow) | >= 15 MHz (project row) | `bw` |
| input-referred noise | 1 MHz, code 30 | - | 11.70 nV/rtHz (slow, the row's corner) | <= 18 at slow (stretch 12: met) | `noise` (.noise) |
| input P1dB | code 0, 1 MHz | 0.84 V peak diff | 0.81 V (fast) | >= 0.35 V | `p1db` (transient) |
| output offset after cancellation | codes 30 and 45, 20 mismatch samples a corner, +-5 mV input DC | 2.12 mV | 2.19 mV (slow) | <= 25 mV | `offset` |
| high-pass corner | code 30 | 126 kHz | 85 (cold) .. 161 (fast) kHz | 50 .. 400 kHz | `hp` |
| high-pass corner | code 45; against code 30 | 126 kHz; 0.3 % | 82 (cold) .. 166 (fast) kHz; 3.2 % (slow) | 50 .. 400 kHz; <= 20 % (project rows) | `hp` |
| supply current | 3.3 V, code 30 | 5.33 mA | - | <= 6 mA at tt | `idd` |
| start-up | from a 1 us supply ramp | 4.3 us | 4.3 us (tt); 2.8 us (cold) the shortest | <= 50 us | `chain` |
| CMFB phase margin | code 30, each of the three stages in the chip | 78.9 deg | 76.5 deg (fast, stage 1) | >= 60 deg | `cmfb_loop` |
| offset-loop OTA phase margin | in its integrator | 72.2 deg | 70.0 deg (fast) | >= 60 deg | `ota_loop` (OTA schematic, extracted wire loads) |
| offset-loop margins | code 30 | 90.6 deg, 30.1 dB | 90.4 deg (slow), 29.2 dB (slow) | >= 60 deg, >= 10 dB | `dcoc_loop` |
| THD | 0.5 V peak diff out, 2 MHz, code 15 | -57.8 dBc | -57.7 dBc (slow) | stretch <= -50 (project row) | `thd` (transient) |
| response peaking | codes 0, 15, 30, 45, above the 1 MHz gain | 0.60 dB (code 0, 41 MHz) | 0.82 dB (cold, code 0) | <= 1 dB (project row) | `response` |
| bias block's copies | each block current against 20 uA | 0.17 % | 0.25 % (fast) | <= 5 % | `bias_out` (signoff/bias.toml, extracted block) |
| one stage's steps | taps 0..15, 1 MHz, loaded by the next stage | 0.043 dB from 1 dB | 0.083 dB (slow) | <= 0.3 dB | `stage_steps` (signoff/gain_stage.toml) |
| model against transistors | largest gain difference, codes 0..45, 1 MHz | 0.159 dB (code 45) | 0.108 (cold) .. 0.191 (fast) dB | <= 0.3 dB at tt | `model` |
| THD, model | 0.5 V peak diff out, 2 MHz, code 15 | -58.4 dBc | -58.4 dBc (fast) | stretch <= -50 | `model` |
| input P1dB, model | code 0, the tone through each block's DC transfer | 0.85 V | 0.81 (fast) .. 0.95 (cold) V | (bench row above) | `model` |
| input noise, model | code 30, 1 MHz, contributors in power | 9.63 nV/rtHz | 11.64 (slow) | (against `noise`: 11.70 at slow) | `model` |
| output offset sigma, model | code 30; loop held open / closed | 144 / 1.33 mV | - | (transistors, revision B's two stages, 40 samples: 151 / 1.40) | `model`, `make mismatch-check` |

Main curves (from the same run; written by `make plots`, pga/plots.py):
[the code-30 and code-45 response at the four corners](doc/response_code30.png),
[gain and steps against code](doc/gain_per_code.png),
[start-up at tt](doc/startup_tt.png).
The crossings of the specification's ranges (outside CI) are in
[doc/crossings.md](doc/crossings.md), the design notes and block-level figures in
[doc/blocks.md](doc/blocks.md), the review cases in
[doc/design_review.rst](doc/design_review.rst).

## The drawn blocks

Every leaf block is drawn by a short Magic Tcl script on the kit's device generators
(`layout/BLOCK.tcl`; `make layout` builds build/layout/BLOCK.gds, never committed), and
`make netlist` extracts each one (capacitance only) and merges its parallel fingers. Every
chip bench simulates the five extracted blocks; the wires between blocks are still the
estimates in cells/pga.spice until the chip top is drawn. Each block has its own
configuration, `signoff/BLOCK.toml` (kind analog), which holds the kit's DRC deck, an LVS
match, the block's one locked row on its extracted netlist at the four corners, and a planted
layout fault. From `signoff run signoff/BLOCK.toml` on this revision, each ending SIGNOFF
PASS:

| block | drawn by | box, um | row (limit) | tt / slow / fast / cold | planted fault, caught by |
|---|---|---|---|---|---|
| gain_stage (stages 1, 2) | `gain_stage.tcl` (sizes) with `stage.tcl`, `core.tcl`, `string.tcl`, `cmfb.tcl` | 427.4 x 147.5 | stage_steps (<= 0.3 dB) | 0.043 / 0.083 / 0.042 / 0.019 dB | channel_short: lvs |
| gain_stage3 | `gain_stage3.tcl` (sizes) with the same files | 427.4 x 147.5 | stage3_steps (<= 0.3 dB) | 0.063 / 0.101 / 0.035 / 0.051 dB | pair_finger_slip: lvs |
| dcoc | `dcoc.tcl` with `dcoc_wire.tcl` | 301.1 x 342.2 | dcoc_hp (50 .. 400 kHz) | 150.3 / 122.1 / 212.7 / 89.9 kHz | dcoc_aux_finger: lvs |
| out_buffer | `out_buffer.tcl` | 100.2 x 28.6 | buffer_bw (>= 100 MHz) | 134.1 / 115.7 / 147.1 / 141.4 MHz | follower_order: lvs |
| bias | `bias.tcl` | 168.0 x 173.7 | bias_current (<= 5 %) | 0.171 / 0.114 / 0.246 / 0.045 % | mirror_vdd_strips: lvs |

Arrangement, matching, the metal resistance in each ratio path and the extracted wiring:
[doc/layout/](doc/layout/) (gain_stage.md, gain_stage3.md, dcoc.md, out_buffer.md,
bias.md, each with its render). The two gain stages share one packed frame: the string
beside the pair at its sources' height and the cmfb group under the string, turned half
round (review case R14; first drawn 398.0 x 250.7 um with an empty quadrant beside and
under the string).

![the drawn gain stage](doc/layout/gain_stage.png)

The kit's KLayout deck, which the sign-off's DRC runs, holds three of the kit's rules more
loosely than its rule table states them: M1.e and Mn.e (the space beside a line wider than
0.3 um on Metal1, 0.39 um on Metal2 to Metal5, over a run of more than 1 um) and LU.b (every
part of N+Activ in the p-well within 20 um of a substrate tie). `layout/rules.py` holds them
as the table states them, with the values read from the kit's technology file, and `make
test` runs it on every drawn block's GDS (tests/test_layout_rules.py). On this revision it
finds none in the five blocks, whose N+Activ lies at most 15.4 um from a tie (the gain
stage; stage 3 13.4, dcoc 11.5, out_buffer 8.9, bias 7.4 um).

What is not met or not built yet is listed, each with its figure and reason, in
[`signoff/pending`](signoff/pending); `make test` prints it.

## Known issues

Breaks of the kit's rules or the project's own limits that the sign-off command does not
judge are listed here by name (BLOCK:drc:BLOCK/RULE), not in `signoff/pending`. None is
open: `layout/rules.py` finds no break of M1.e, M2.e to M5.e or LU.b in the five drawn
blocks on this revision.

## Pins

| pin | kind | level / load |
|---|---|---|
| vdd, vss | supply | 3.0 .. 3.6 V |
| inp, inn | analog in | DC-coupled gates; common mode VCMO +- 0.1 V; differential DC at most +-5 mV |
| outp, outn | analog out | 2 pF across the pair plus 0.2 pF per pin to vss |
| ibias | bias in | 20 uA sourced into the pin |
| vcmo | ref out | the input common mode (11/15 VDD) for the input driver; no DC load |
| s1_1..s1_15, s2_1..s2_15, s3_1..s3_15 | static selects | 0 / vdd, one-hot per stage (none high: the stage's tap 0) |

## Commands

    make sim     # the main job at typical: the chain's gain at every code and the key figures
    make test    # measurement tests, then signoff run on every configuration, then signoff/pending

Records on the model, outside CI: `make histograms` (the gain error at each code over
4000 seeded mismatch draws of the model at typical, codes 0..45) and `make snr` (SNR against
input level at 0, 15, 30 and 45 dB), both after `make model-tt` (the model bench at typical into
build/model/sim); tables in build/model, curves in doc/. `make mismatch-check` runs the
chip's own 40 mismatch samples at typical (records/pga_records.toml) for the check of the
model's sigma.

`make datasheet` writes doc/datasheet.md from doc/datasheet.in.md and the last
`signoff run` of each configuration, with its curves (pga/datasheet.py); the file is
generated and never edited by hand. Its noise curve reads the sign-off run, which holds
the noise spectrum at the slow corner alone; `make noise-corners` simulates it at the four
corners into build/noise, and `make datasheet NOISE_RUN=build/noise` draws those. The
response at codes 0, 15, 30 and 45 comes from the sign-off run (row response_peak), or from
`make response-corners` alone (build/response) with `RESPONSE_RUN=build/response`.

`sim` and `test` build what they need first: `make layout` (the GDS of every drawn block,
one for each configuration beside the chip's, under build/layout, never committed) and
`make netlist` (their extracted netlists with the parallel fingers merged). Every target installs what it imports from PyPI (numpy, scipy, pytest,
matplotlib, klayout). Longer runs outside CI: `make crossings` (doc/crossings.md) and
`make steps-thermo` (thermometer-coded selects). `make taps` solves the third stage's taps
again on the chain at typical (pga/taps.py writes cells/degen_string3.spice); rerun it after
any change to the chain's currents, loads or offset loop.

## Tools the project needs

- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice, the
  Magic and KLayout technology files).
- Magic (the layout script and the extraction), netgen and KLayout's DRC deck (run by
  signoff), and the klayout Python module (markers and pictures).
- `signoff`, the project's sign-off command (`signoff help`): it runs the benches at the
  corners of the locked specification, holds each figure to its limit, checks the drawn
  blocks' DRC and LVS, plants the faults and compares the locked files. Its last line is
  the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that everything
  that failed is on the pending list.
- Python 3.11 with numpy, scipy, pytest, matplotlib and klayout.

## Repository

- `cells/` one block a file: `pga.spice` (top), `gain_stage.spice` (with
  `degen_string.spice`, `cmfb_amp.spice`), `gain_stage3.spice` (with `degen_string3.spice`,
  `cmfb_amp3.spice`), `dcoc.spice` (with `miller_ota.spice`), `out_buffer.spice`, `bias.spice`.
- `benches/` one plain ngspice deck per row group; `benches/lib/` the shared fixture
  (`fixture.inc`: driver through 2 x 50 ohm, ADC load, the chip) and `selects.inc` (the 45
  selects from one parameter `code`).
- `layout/` the drawn blocks, one script each: `gain_stage.tcl` and `gain_stage3.tcl` (each
  stage's sizes), with `stage.tcl` (assembly), `core.tcl`, `string.tcl`, `cmfb.tcl` (the three
  groups, drawn from the sizes); `dcoc.tcl` with `dcoc_wire.tcl`; `out_buffer.tcl`; `bias.tcl`;
  `lib.tcl` (placing and painting, shared); `markers.py`, `merge.py`, `render.py`; `rules.py`
  (the kit's rules M1.e, Mn.e and LU.b as its rule table states them).
- `pga/` Python: `measure.py` (measurement functions), `post.py` (each bench's post step),
  `plots.py` (the main curves), `model.py` (the model's equations), `model_bench.py` (the
  `model` command bench: block simulations, the model, the chain on transistors),
  `netlist.py` (reads and flattens the netlists), `records.py` (histograms and SNR),
  `spread.py` (sample statistics), `datasheet.py` (the datasheet's tables and curves),
  `taps.py` (the third stage's tap solver, `make taps`).
- `tests/` pytest of the measurement code, the model, the datasheet generator and the three
  kit rules on every drawn block (`layout/rules.py`);
  `tests/cases/` their small decks and files;
  `tests/faults/` the planted faults (patches; each says it is a deliberate test bug).
- `signoff/` `pga.toml` (the chip), one configuration for each drawn block
  (`gain_stage.toml`, `gain_stage3.toml`, `dcoc.toml`, `out_buffer.toml`, `bias.toml`), the
  locked `*.limits.toml` copied unchanged, each included by its configuration, and `pending`. `crossings/` the configuration of the
  crossings, run outside CI; `records/` the mismatch check's configuration, also outside CI.
- `doc/` `datasheet.md` (generated from `datasheet.in.md`), `design_review.rst` (review
  cases), `failures.md` (design failures, cause and fix), `blocks.md` (block design
  notes), `layout/` (the drawn blocks' notes and pictures), `crossings.md`, and the PNGs.
