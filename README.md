# caysel-gain

A dB-linear programmable gain amplifier for the IF chain of an automotive FMCW radar
receiver: 0 to 30 dB in 1 dB steps from static tap-select pins, fully differential,
DC-coupled, with an on-chip offset-cancellation loop (no external capacitor) and a
source-follower output that drives the ADC (2 pF differential). IHP SG13G2, sg13_hv
devices only, 3.0 to 3.6 V, -40 to 125 C. Gain is the ratio of an rppd load to a tapped
rppd degeneration string whose taps are exponential, so the gain is linear in dB and the
ratio tracks over process and temperature.

```
 INP/INN ─► gain_stage xs1 ─(out1)─► gain_stage xs2 ─► out_buffer ─► OUTP/OUTN ─► ADC, 2 pF diff
 (DC-coupled,      ▲ corp/corn                            (NMOS source         │
  CM = VCMO±0.1 V) │ (aux-pair drain currents)             followers)          │ sense
                   └────────── dcoc: rhigh/cmim integrator on a Miller OTA ◄───┘
 bias: IBIAS (20 uA) ─► one 20 uA per block; vcm (0.7 VDD), vref (VDD/2), VCMO
 code c: stage 2 at min(c,15) dB, stage 1 at max(c-15,0) dB (one-hot selects per stage)
```

## Key figures

First-cut transistor-level schematic (the kit's estimated wire loads, no layout yet),
from `signoff run signoff/pga.toml` on this repository (report in
build/signoff/pga/report.json, table in build/signoff/pga/spec/table.md). Corners:
tt 3.3 V 27 C; slow ss/wcs 3.0 V 125 C; fast ff/bcs 3.6 V -40 C; cold ss/wcs 3.0 V -40 C.
Nothing here is from an extracted layout or from the model (neither exists yet).

| figure | condition | tt | worst of the four corners | limit | source |
|---|---|---|---|---|---|
| adjacent gain step | 1 MHz, codes 0..30 | 0.999 .. 1.027 dB | 0.954 (slow) .. 1.051 (fast) dB | 0.7 .. 1.3 dB | schematic, `steps` |
| gain at code 30 | 1 MHz tone, transient from a supply ramp | 30.26 dB | 29.30 (slow) .. 30.42 (fast, cold) dB | 29.5..30.5 tt; 29..31 every corner | schematic, `chain` |
| -3 dB bandwidth | code 30, 2 pF diff load | 27.2 MHz | 25.6 MHz (slow) | >= 15 MHz, with the gain stage extracted (not drawn yet) | schematic, `bw` |
| input-referred noise | 1 MHz, code 30 | 10.8 nV/rtHz (`signoff sim ... noise --corner tt`; the row is at slow) | 12.9 nV/rtHz (slow, the row's corner) | <= 18 at slow (stretch 12: missed) | schematic, `noise` (.noise) |
| input P1dB | code 0, 1 MHz | 0.98 V peak diff | 0.57 V (slow) | >= 0.35 V | schematic, `p1db` (transient) |
| output offset after cancellation | code 30, 20 mismatch samples a corner, +-5 mV input DC | 3.22 mV | 3.23 mV (slow) | <= 25 mV | schematic, `offset` |
| high-pass corner | code 30 | 127 kHz | 82 (cold) .. 164 (fast) kHz | 50 .. 400 kHz | schematic, `hp` |
| supply current | 3.3 V, code 30 | 5.47 mA | - | <= 6 mA at tt | schematic, `idd` |
| start-up | from a 1 us supply ramp | 2.7 us | 3.7 us (slow) | <= 50 us | schematic, `chain` |
| CMFB phase margin | code 30, each stage in the chip | 72.4 deg | 68.8 deg (fast) | >= 60 deg | schematic, `cmfb_loop` |
| offset-loop OTA phase margin | in its integrator | 76.5 deg | 74.3 deg (fast) | >= 60 deg | schematic, `ota_loop` |
| offset-loop margins | code 30 | 91.1 deg, 32.2 dB | 90.9 deg, 31.4 dB (slow) | >= 60 deg, >= 10 dB | schematic, `dcoc_loop` |

Main curves (schematic, from the same run; written by `make plots`, pga/plots.py):
[the code-30 response at the four corners](doc/response_code30.png),
[gain and steps against code](doc/gain_per_code.png),
[start-up at tt](doc/startup_tt.png).

What is not met or not built yet is listed, each with its figure and reason, in
[`signoff/pending`](signoff/pending); `make test` prints it.

## Pins

| pin | kind | level / load |
|---|---|---|
| vdd, vss | supply | 3.0 .. 3.6 V |
| inp, inn | analog in | DC-coupled gates; common mode VCMO +- 0.1 V; differential DC at most +-5 mV |
| outp, outn | analog out | 2 pF across the pair plus 0.2 pF per pin to vss |
| ibias | bias in | 20 uA sourced into the pin |
| vcmo | ref out | the chain's common mode (0.7 VDD) for the input driver; no DC load |
| s1_1..s1_15, s2_1..s2_15 | static selects | 0 / vdd, one-hot per stage (none high: 0 dB) |

## Commands

    make sim     # the main job at typical: the chain's gain at every code and the key figures
    make test    # measurement tests, then signoff run on every configuration, then signoff/pending

Both install what they import (numpy, scipy, pytest, matplotlib from PyPI).
`make steps-thermo` runs the design review's DR7 case (thermometer-coded selects).

## Tools the project needs

- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice).
- `signoff`, the project's sign-off command (`signoff help`): it runs the benches at the
  corners of the locked specification, holds each figure to its limit, plants the faults
  and compares the locked files. Its last line is the verdict, and **only SIGNOFF PASS is
  signed off**; SIGNOFF OPEN means that everything that failed is on the pending list.
- Python 3.11 with numpy, scipy, pytest and matplotlib.

## Repository

- `cells/` one block a file: `pga.spice` (top), `gain_stage.spice` (with
  `degen_string.spice`, `cmfb_amp.spice`), `dcoc.spice` (with `miller_ota.spice`),
  `out_buffer.spice`, `bias.spice`.
- `benches/` one plain ngspice deck per row group; `benches/lib/` the shared fixture
  (`fixture.inc`: driver through 2 x 50 ohm, ADC load, the chip) and `selects.inc` (the 30
  selects from one parameter `code`).
- `pga/` Python: `measure.py` (measurement functions), `post.py` (each bench's post step),
  `plots.py` (the main curves).
- `tests/` pytest of the measurement code; `tests/cases/` its small decks;
  `tests/faults/` the planted faults (patches; each says it is a deliberate test bug).
- `signoff/` `pga.toml` (the configuration), `pga.limits.toml` (the locked
  specification, copied unchanged), `pending`.
- `doc/` `review.md` (design-review findings and the runs that cover them),
  `failures.md` (design failures, cause and fix), and the PNGs that `make plots` writes.
