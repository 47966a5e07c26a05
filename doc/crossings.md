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
corners and the headroom bench. As in the sign-off run, stages 1 and 2 are the drawn
gain stage's extracted layout (capacitance only, parallel fingers merged) and the other
blocks (stage 3, the offset loop, the buffer, the bias) are schematics with estimated wire
loads; the OTA's own loop (ota_pm) is built around the OTA's schematic in its bench. The hp
bench reads codes 0 to 45 in steps of 5, so each crossing gives the corner at codes 15, 30
and 45; the offset bench runs codes 30 and 45 in each sample. All figures below come from
one `make crossings` run on the three-stage chain (45 dB) of this revision.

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
| smallest step, codes 0..45, dB | >= 0.7 | 0.897 | 0.901 | 0.975 | 0.954 | 0.958 |
| largest step, dB | <= 1.3 | 1.006 | 1.006 | 1.037 | 1.030 | 1.029 |
| input P1dB, V peak diff | >= 0.35 | 0.696 | 0.791 | 0.858 | 0.876 | 0.799 |
| high-pass corner, code 30, kHz | 50 .. 400 | 207.1 | 205.8 | 85.0 | 125.4 | 126.9 |
| high-pass corner, code 45, kHz | 50 .. 400 | 211.1 | 210.3 | 83.9 | 126.3 | 127.9 |
| code 45 against code 30, % | <= 20 | 1.9 | 2.2 | 1.3 | 0.7 | 0.8 |
| high-pass corner, code 15, kHz | - | 243.3 | 242.2 | 101.7 | 149.0 | 151.3 |
| output offset, code 30, 3 samples, mV | <= 25 | 1.03 | 1.03 | 0.90 | 0.93 | 1.00 |
| output offset, code 45, 3 samples, mV | <= 25 | 1.03 | 1.03 | 0.88 | 0.93 | 1.00 |
| CMFB phase margin, three stages, deg | >= 60 | 73.6 | 74.5 | 82.0 | 78.7 | 78.9 |
| OTA phase margin, deg | >= 60 | 69.9 | 69.9 | 82.8 | 75.7 | 76.5 |
| offset-loop phase margin, deg | >= 60 | 89.7 | 89.6 | 91.0 | 90.6 | 90.6 |
| offset-loop gain margin, dB | >= 10 | 25.5 | 25.5 | 35.5 | 31.4 | 31.4 |

Every crossing meets every limit and every project row that it runs. The high-pass corner
at the two hot crossings with rhigh at its minimum (bcs) reads 206 to 211 kHz, inside
400 kHz: with current injection the corner goes as 1/(rhigh cmim) alone, and the tapped
integrator string holds code 45 within 2.2 % of code 30 there. Code 15 reads 17 to 19 %
above code 30 at every crossing: with stage 1 at tap 0 its output resistance, into which
the offset loop injects, is higher. The smallest steps lie at the two hot crossings (0.897
and 0.901 dB, against 0.916 dB at the slow corner), and so do the smallest CMFB and OTA
margins (73.6 and 69.9 deg).

## Headroom at slow and cold

The headroom bench runs at the slow corner (ss, wcs, 3.0 V, 125 C) and the cold corner
(ss, wcs, 3.0 V, -40 C) under the rows' tones: code 0 with the P1dB row's 0.35 V peak
differential tone at 1 MHz and the input common mode at VCMO - 0.1 V; code 15 with the
THD row's tone (0.5 V peak differential at the pins, 2 MHz) at VCMO; code 30 and code 45
with the tone that gives 0.35 V peak differential at the pins, every stage's tap 15 that
the code selects on. It prints the smallest Vds - Vdsat of every tail and current source
over the last two periods, and the smallest Vgs - Vth of the on-switches. The bench reads
device quantities by instance name, so it runs on the schematic of the gain stage
(`--schematic`); the drawn stage adds only capacitance, so its DC operating point is the
same.

| device | slow: code 0 / 15 / 30 / 45, V | cold: code 0 / 15 / 30 / 45, V |
|---|---|---|
| stage 1 tails (xmtp, xmtn) | 0.263 / 0.451 / 0.482 / 0.486 | 0.389 / 0.581 / 0.612 / 0.614 |
| stage 2 tails | 0.158 / 0.283 / 0.292 / 0.310 | 0.280 / 0.411 / 0.418 / 0.436 |
| stage 3 tails | 0.240 / 0.177 / 0.253 / 0.389 | 0.292 / 0.232 / 0.294 / 0.440 |
| stage 1 PMOS sources (xmpp, xmpn) | 0.208 / 0.350 / 0.365 / 0.395 | 0.351 / 0.511 / 0.523 / 0.554 |
| stage 2 PMOS sources | 0.413 / 0.335 / 0.432 / 0.594 | 0.556 / 0.490 / 0.569 / 0.744 |
| stage 3 PMOS sources | 0.305 / 0.220 / 0.321 / 0.328 | 0.471 / 0.403 / 0.483 / 0.480 |
| offset-loop aux tails (xmt_int, xmt_ref) | 0.176 / 0.201 / 0.194 / 0.223 | 0.241 / 0.221 / 0.212 / 0.234 |
| buffer sinks (xmb_p, xmb_n) | 0.423 / 0.361 / 0.439 / 0.442 | 0.453 / 0.392 / 0.455 / 0.450 |
| stage 1 tap-15 switch, Vgs - Vth | - / - / 0.880 / 0.882 | - / - / 0.870 / 0.873 |
| stage 2 tap-15 switch, Vgs - Vth | - / 1.079 / 1.078 / 1.080 | - / 1.071 / 1.069 / 1.073 |
| stage 3 tap-15 switch, Vgs - Vth | - / - / - / 1.268 | - / - / - / 1.263 |

Each figure is the smaller of the pair. Every tail, source and switch keeps at least
0.158 V beyond saturation at slow and 0.212 V at cold (the budget is 0.1 V). The tightest
are stage 2's tails under the P1dB tone at slow, one Vgs under stage 1's output, then
the offset loop's aux tails and stage 3's tails and PMOS sources under the THD tone at
slow (0.177 and 0.220 V), where stage 3 at tap 0 carries the whole output swing.
