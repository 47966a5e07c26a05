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
corners and the headroom bench. As in the sign-off run, every block is simulated from its
drawn layout's extracted netlist (capacitance only, parallel fingers merged): the gain stage
in stages 1 and 2, the third stage, the offset loop, the output buffer and the bias block;
the wires between the blocks are the estimates in cells/pga.spice, and the OTA's own loop
(ota_pm) is built around the OTA's schematic with the drawn block's extracted wire loads in
its bench. The hp
bench reads codes 0 to 45 in steps of 5, so each crossing gives the corner at codes 15, 30
and 45; the offset bench runs codes 30 and 45 in each sample. All figures below come from
one `make crossings` run on this revision, with every block drawn and both gain stages
packed (the cmfb group under the string, doc/layout/gain_stage.md, Packing).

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
| smallest step, codes 0..45, dB | >= 0.7 | 0.897 | 0.901 | 0.958 | 0.954 | 0.958 |
| largest step, dB | <= 1.3 | 1.007 | 1.008 | 1.040 | 1.031 | 1.030 |
| input P1dB, V peak diff | >= 0.35 | 0.696 | 0.791 | 0.858 | 0.876 | 0.799 |
| high-pass corner, code 30, kHz | 50 .. 400 | 207.1 | 205.8 | 84.9 | 125.3 | 126.8 |
| high-pass corner, code 45, kHz | 50 .. 400 | 212.3 | 211.5 | 82.9 | 125.6 | 127.2 |
| code 45 against code 30, % | <= 20 | 2.5 | 2.8 | 2.3 | 0.2 | 0.3 |
| high-pass corner, code 15, kHz | - | 243.4 | 242.3 | 101.6 | 148.8 | 151.2 |
| output offset, code 30, 3 samples, mV | <= 25 | 2.16 | 2.18 | 2.06 | 2.08 | 2.16 |
| output offset, code 45, 3 samples, mV | <= 25 | 2.16 | 2.18 | 2.06 | 2.08 | 2.16 |
| CMFB phase margin, three stages, deg | >= 60 | 73.8 | 74.7 | 82.1 | 78.8 | 79.0 |
| OTA phase margin, deg | >= 60 | 66.6 | 66.6 | 78.2 | 71.7 | 72.7 |
| offset-loop phase margin, deg | >= 60 | 89.5 | 89.5 | 90.9 | 90.6 | 90.6 |
| offset-loop gain margin, dB | >= 10 | 24.4 | 24.4 | 34.2 | 30.1 | 30.1 |

Every crossing meets every limit and every project row that it runs. The high-pass corner
at the two hot crossings with rhigh at its minimum (bcs) reads 206 to 212 kHz, inside
400 kHz: with current injection the corner goes as 1/(rhigh cmim) alone, and the tapped
integrator string holds code 45 within 2.8 % of code 30 there. Code 15 reads 17 to 19 %
above code 30 at every crossing: with stage 1 at tap 0 its output resistance, into which
the offset loop injects, is higher. The smallest steps lie at the two hot crossings (0.897
and 0.901 dB, against 0.916 dB at the slow corner), and so do the smallest CMFB and OTA
margins (73.8 and 66.6 deg). Against the run with only the gain stage drawn, the OTA margin
at the hot crossings fell from 69.9 to 66.6 deg, as at the corners (73.9 to 70.0 deg at
fast): its bench now carries the drawn offset loop's extracted wire loads in place of the
schematic's estimates. The steps moved by at most 0.02 dB, the high-pass corners by at
most 1 %, the offset loop's gain margin by up to 1.1 dB. The offset samples are other draws
than before (the extracted devices are other instances with their own mismatch), 2.06 to
2.18 mV against 0.88 to 1.03 mV; the sign-off run's 20 samples a corner read at most 2.19 mV. Against the previous run, with the stages as first
drawn, the packing moved no figure by more than 0.1 deg or 0.01 mV, and the largest step at
tt_wcs_cold by 0.002 dB (1.038 to 1.040 dB).

## Headroom at slow and cold

The headroom bench runs at the slow corner (ss, wcs, 3.0 V, 125 C) and the cold corner
(ss, wcs, 3.0 V, -40 C) under the rows' tones: code 0 with the P1dB row's 0.35 V peak
differential tone at 1 MHz and the input common mode at VCMO - 0.1 V; code 15 with the
THD row's tone (0.5 V peak differential at the pins, 2 MHz) at VCMO; code 30 and code 45
with the tone that gives 0.35 V peak differential at the pins, every stage's tap 15 that
the code selects on. It prints the smallest Vds - Vdsat of every tail and current source
over the last two periods, and the smallest Vgs - Vth of the on-switches. The bench reads
device quantities by instance name, so it runs on the blocks' schematics (`--schematic`);
the drawn blocks add only capacitance, so their DC operating points are the same.

| device | slow: code 0 / 15 / 30 / 45, V | cold: code 0 / 15 / 30 / 45, V |
|---|---|---|
| stage 1 tails (xmtp, xmtn) | 0.263 / 0.451 / 0.482 / 0.486 | 0.389 / 0.581 / 0.612 / 0.615 |
| stage 2 tails | 0.158 / 0.283 / 0.292 / 0.310 | 0.285 / 0.411 / 0.418 / 0.437 |
| stage 3 tails | 0.240 / 0.177 / 0.253 / 0.389 | 0.298 / 0.232 / 0.294 / 0.442 |
| stage 1 PMOS sources (xmpp, xmpn) | 0.208 / 0.350 / 0.365 / 0.395 | 0.369 / 0.511 / 0.523 / 0.552 |
| stage 2 PMOS sources | 0.414 / 0.335 / 0.432 / 0.595 | 0.574 / 0.490 / 0.569 / 0.742 |
| stage 3 PMOS sources | 0.305 / 0.220 / 0.321 / 0.330 | 0.489 / 0.402 / 0.483 / 0.482 |
| offset-loop aux tails (xmt_int, xmt_ref) | 0.176 / 0.201 / 0.193 / 0.222 | 0.201 / 0.221 / 0.212 / 0.236 |
| buffer sinks (xmb_p, xmb_n) | 0.423 / 0.361 / 0.439 / 0.444 | 0.460 / 0.391 / 0.455 / 0.455 |
| stage 1 tap-15 switch, Vgs - Vth | - / - / 0.879 / 0.882 | - / - / 0.870 / 0.872 |
| stage 2 tap-15 switch, Vgs - Vth | - / 1.079 / 1.078 / 1.080 | - / 1.071 / 1.069 / 1.071 |
| stage 3 tap-15 switch, Vgs - Vth | - / - / - / 1.268 | - / - / - / 1.262 |

Each figure is the smaller of the pair. Every tail, source and switch keeps at least
0.158 V beyond saturation at slow and 0.201 V at cold (the budget is 0.1 V). The tightest
are stage 2's tails under the P1dB tone at slow, one Vgs under stage 1's output, then
the offset loop's aux tails and stage 3's tails and PMOS sources under the THD tone at
slow (0.177 and 0.220 V), where stage 3 at tap 0 carries the whole output swing.
