# caysel-gain: crossings of the specification's ranges

The four corners of the sign-off hold process, supply and temperature together (slow and
hot at 3.0 V, fast and cold at 3.6 V, slow and cold at 3.0 V). The crossings below take
the combinations that those four leave out, and the headroom cases at slow and cold. They run
outside CI because each adds a corner to every bench:

    make crossings

which runs `signoff sim crossings/pga_crossings.toml BENCH --corner C` for the benches
steps, hp, p1db, cmfb_loop, dcoc_loop and ota_loop, and the offset bench with three
mismatch samples, at each crossing, then the headroom bench at the slow and cold corners. The
configuration `crossings/pga_crossings.toml` includes the chip's and adds the five
corners and the headroom bench. As in the sign-off run, both gain stages are the
extracted layout (capacitance only, parallel fingers merged) and the other blocks are
schematics; the OTA's own loop (ota_pm) is built around the OTA's schematic in its bench.
All figures below come from one `make crossings` run on this revision.

| crossing | process | res, cap | VDD | temp |
|---|---|---|---|---|
| ff_bcs_hot_lv | ff | bcs | 3.0 V | 125 C |
| tt_bcs_hot | tt | bcs | 3.3 V | 125 C |
| tt_wcs_cold | tt | wcs | 3.3 V | -40 C |
| sf | sf | typical | 3.3 V | 27 C |
| fs | fs | typical | 3.3 V | 27 C |

## Figures against the specification's limits

| figure | limit | ff_bcs_hot_lv | tt_bcs_hot | tt_wcs_cold | sf | fs |
|---|---|---|---|---|---|---|
| smallest step, dB | >= 0.7 | 0.898 | 0.902 | 0.989 | 0.955 | 0.959 |
| largest step, dB | <= 1.3 | 1.003 | 1.004 | 1.038 | 1.030 | 1.028 |
| input P1dB, V peak diff | >= 0.35 | 0.705 | 0.801 | 0.864 | 0.882 | 0.806 |
| high-pass corner, kHz | 50 .. 400 | 211.2 | 210.5 | 83.8 | 125.9 | 127.1 |
| output offset, 3 samples, mV | <= 25 | 0.58 | 0.56 | 0.68 | 0.63 | 0.65 |
| CMFB phase margin, deg | >= 60 | 73.3 | 74.1 | 81.9 | 78.5 | 78.7 |
| OTA phase margin, deg | >= 60 | 70.2 | 70.3 | 83.3 | 76.1 | 76.9 |
| offset-loop phase margin, deg | >= 60 | 90.3 | 90.2 | 91.2 | 91.0 | 91.0 |
| offset-loop gain margin, dB | >= 10 | 25.8 | 25.8 | 37.0 | 32.2 | 32.2 |

Every crossing meets every limit. The high-pass corner at the two hot crossings with
rhigh at its minimum (bcs) reads 211 kHz, well inside 400 kHz: with current injection
f_HP goes as 1/(rhigh cmim) alone. The smallest steps lie at the two hot crossings
(0.898 and 0.902 dB, against 0.915 dB at the slow corner). The CMFB phase margin is
smallest at the same two crossings (73.3 and 74.1 deg; revision B read 68.9 and 69.7 deg
there).

## Headroom at slow and cold

The headroom bench runs at the slow corner (ss, wcs, 3.0 V, 125 C) and the cold corner
(ss, wcs, 3.0 V, -40 C) under the rows' tones: code 0 with the P1dB row's 0.35 V peak
differential tone at 1 MHz and the input common mode at VCMO - 0.1 V; code 15 with the
THD row's tone (0.5 V peak differential at the pins, 2 MHz) at VCMO; and code 30 with an
11 mV tone, both stages' tap-15 switches on. It prints the smallest Vds - Vdsat of every
tail and current source over the last two periods, and the smallest Vgs - Vth of the
on-switches. The bench reads device quantities by instance name, so it runs on the
schematic of the gain stage (`--schematic`); the drawn stage adds only capacitance, so its
DC operating point is the same.

| device | slow: code 0 / 15 / 30, V | cold: code 0 / 15 / 30, V |
|---|---|---|
| stage 1 tails (xmtp, xmtn) | 0.247 / 0.434 / 0.466 | 0.375 / 0.565 / 0.597 |
| stage 2 tails | 0.142 / 0.266 / 0.275 | 0.271 / 0.396 / 0.404 |
| stage 1 PMOS sources (xmpp, xmpn) | 0.194 / 0.335 / 0.351 | 0.355 / 0.496 / 0.509 |
| stage 2 PMOS sources | 0.397 / 0.316 / 0.418 | 0.561 / 0.470 / 0.555 |
| offset-loop aux tails (xmt_int, xmt_ref) | 0.168 / 0.193 / 0.185 | 0.194 / 0.213 / 0.205 |
| buffer sinks (xmb_p, xmb_n) | 0.304 / 0.236 / 0.318 | 0.375 / 0.301 / 0.370 |
| tap-15 switch, Vgs - Vth (stage 1, stage 2) | - / 1.083 (stage 2) / 0.883, 1.081 | - / 1.074 (stage 2) / 0.873, 1.072 |

Each figure is the smaller of the pair. Every tail, source and switch keeps at least
0.14 V beyond saturation at slow and 0.19 V at cold (the plan asks for 0.1 V). The
tightest are stage 2's tails under the P1dB tone at slow, one Vgs under stage 1's
output, which sets the lower end of vcm1 (`doc/blocks.md`, common modes).
