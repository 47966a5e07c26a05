# caysel-gain: crossings of the specification's ranges

The four corners of the sign-off hold process, supply and temperature together (slow and
hot at 3.0 V, fast and cold at 3.6 V, slow and cold at 3.0 V). The crossings below take
the combinations that those four leave out, and the cold headroom case. They run
outside CI because each adds a corner to every bench:

    make crossings

which runs `signoff sim crossings/pga_crossings.toml BENCH --corner C` for the benches
steps, hp, p1db, cmfb_loop, dcoc_loop and ota_loop, and the offset bench with three
mismatch samples, at each crossing, then the headroom bench at the cold corner. The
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
| smallest step, dB | >= 0.7 | 0.947 | 0.952 | 1.002 | 0.996 | 0.996 |
| largest step, dB | <= 1.3 | 1.018 | 1.017 | 1.034 | 1.029 | 1.028 |
| input P1dB, V peak diff | >= 0.35 | 0.637 | 0.830 | 1.050 | 1.007 | 0.949 |
| high-pass corner, kHz | 50 .. 400 | 209.5 | 212.1 | 83.6 | 126.2 | 127.5 |
| output offset, 3 samples, mV | <= 25 | 3.14 | 3.12 | 3.06 | 3.06 | 3.18 |
| CMFB phase margin, deg | >= 60 | 68.9 | 69.7 | 79.0 | 74.8 | 75.1 |
| OTA phase margin, deg | >= 60 | 70.2 | 70.2 | 83.3 | 76.1 | 76.9 |
| offset-loop phase margin, deg | >= 60 | 90.4 | 90.4 | 91.2 | 91.1 | 91.1 |
| offset-loop gain margin, dB | >= 10 | 25.6 | 25.4 | 36.6 | 31.8 | 31.8 |

Every crossing meets every limit. The high-pass corner at the two hot crossings with
rhigh at its minimum (bcs) reads 210 to 212 kHz, well inside 400 kHz: with current
injection f_HP goes as 1/(rhigh cmim) alone. The CMFB phase margin is smallest at the
two hot bcs crossings (68.9 and 69.7 deg). With Rz at 2 kohm it read 63.7 and 64.5 deg
there, under the plan's 65 deg loop budget, which is why Rz is now 4 kohm
(`doc/failures.md`).

## Cold headroom

The headroom bench runs at the cold corner (ss, wcs, 3.0 V, -40 C) with the input common
mode at VCMO - 0.1 V: code 0 with the P1dB row's 0.35 V peak differential tone, and code 30
with an 11 mV tone that gives the same output. It prints the smallest Vds - Vdsat of every
tail and PMOS current source over the last two periods, and the smallest Vgs - Vth of the
on-switches (tap 15 of each stage at code 30; no switch is on at code 0). The bench reads
device quantities by instance name, so it runs on the schematic of the gain stage
(`--schematic`); the drawn stage adds only capacitance, so its DC operating point is the
same.

| device | code 0, V | code 30, V |
|---|---|---|
| stage 1 tails (xmtp, xmtn) | 0.293, 0.292 | 0.430, 0.429 |
| stage 2 tails | 0.362, 0.369 | 0.495, 0.499 |
| stage 1 PMOS sources (xmpp, xmpn) | 0.243, 0.242 | 0.395, 0.397 |
| stage 2 PMOS sources | 0.239, 0.237 | 0.227, 0.223 |
| offset-loop aux tails (xmt_int, xmt_ref) | 0.270, 0.307 | 0.279, 0.307 |
| buffer sinks (xmb_p, xmb_n) | 0.574, 0.581 | 0.562, 0.570 |
| tap-15 switch, Vgs - Vth (stage 1, stage 2) | - | 1.062, 0.965 |

Every tail, source and switch keeps at least 0.22 V beyond saturation (the plan asks for
0.1 V).
