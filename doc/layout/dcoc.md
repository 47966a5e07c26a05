# caysel-gain: the drawn offset loop

The offset-cancellation block (`dcoc`, cells/dcoc.spice with cells/miller_ota.spice) is drawn
by `layout/dcoc.tcl`, a Magic Tcl script on the kit's device generators, with its wiring
procedures in `layout/dcoc_wire.tcl`. `make layout` builds `build/layout/dcoc.gds` (Magic's
GDS, then `layout/markers.py` for the resistor markers); `make netlist` extracts it
(capacitance only) and merges each device's parallel fingers (`layout/merge.py`: 154 devices
in, 126 out). Neither is committed.

![the drawn offset loop](dcoc.png)

## Box and devices

The block measures 301.1 x 342.2 um (0.103 mm2) over its bounding box (signoff's figure
dcoc.area_um2 = 103036). It holds 134 generator devices: 38 rhigh pieces, 15 rppd, 62
sg13_hv_nmos, 7 sg13_hv_pmos and 12 cap_cmim units, whose outlines cover 18,450 um2 (18 % of
the box; the rest is the wiring channels and the risers at both sides).

## Arrangement

Six rows from the bottom, with a wiring channel between each two rows:

| row | devices |
|---|---|
| 1 | the tap switches of taps 0, 2, .., 12 (gate contact at the bottom), and to their right the NOR's 15 NMOS |
| 2 | the two tracking strings, and to their right the NOR's eight rppd pull-up pieces |
| 3 | the tap switches of taps 1, 3, .., 13, 14 and 15 |
| 4 | on the left the aux tails, the aux pair between its degeneration, xrbrk and xrbrk_ref; on the right the OTA: its NMOS bias diode and copy, second stage and mirror, rz, the PMOS second-stage source, bias and tail in one vdd well, the input pair in its own well |
| 5, 6 | the cmim units: the integrator's and the reference's on the left, the aux-gate filter units beside them, the OTA's Cc units over the OTA |

**Tracking strings.** The p and n pieces alternate along one row (sp1 sn1 sp2 sn2 p1 n1 .. p15b
n15b, 4.5 um apart), so that piece k of each string stands beside the other's and tap k of
each string is the joint of the same two pieces of its own string, 4.5 um from the other's.
Every piece is one straight rhigh of the schematic's length (the 101 um units, the halves of
segments 14 and 15), `bar 0`, upright and centred on one line; the string runs as a
serpentine joined alternately at the top and the bottom. The switch of tap k of each string
stands in the row above or below its tap, 1.35 um beside the head of the piece that ends at
that tap. A gradient along the row acts on the p and n pieces of a segment alike (4.5 um
apart); one across the row cancels, as every piece is centred on the same line.

**NOR.** The pull-up string (eight 100 um rppd pieces) continues the resistor row to the
right of the tracking strings, and its 15 NMOS stand in row 1 beside the even taps' switches;
sel0 reaches the tap-0 switches along the channel under the row.

**OTA pair.** Two 2-finger PMOS a side in ABBA order in one n-well on tail_p (a 1 um n-tap bar
ties it), so that the pair's centroids coincide along the row.

**Aux pair.** Eight single fingers (10 um x 1 um) in ABABBABA order, between its
degeneration halves (xrd_i1, xrd_i2 to the left, xrd_r2, xrd_r1 to the right).

**Integrator capacitors.** The eight 25.47 um units of C_int (nm-vint) and C_ref (np-vref) are
interleaved in two rows of four, IRRI over RIIR, so that both capacitors share a centroid.
Beside them stand the aux-gate filter units xcf_int and xcf_ref, and the OTA's two Cc units
stand over the OTA, so that its first-stage output and comp_mid stay short. No unit is over
30 um, and the schematic holds the same units.

**Wiring.** Each device terminal drops a Metal2 stub straight into the channel above or below
its row onto its net's Metal3 track there. The strings' nets share two tracks in each channel
beside the strings (one for the p string, one for the n string, the nets end to end), so that
their stubs stay short; a net met in more than one channel, or a port, has a Metal4 riser at
the side of the block where most of its stubs lie. The script stops if two stubs of different nets would meet or two nets on one
track would overlap. Ports: senp senn vref corp corn vdd vss ibias s3_1..s3_15, each labelled
on its riser; vint, vintg, vrefg, nm, np and sel0 are labelled on a track, so that the
benches' probes reach them in a build under a layout fault.

## Metal in the strings' paths

A capacitance-only extraction does not see metal resistance, so the metal in series with each
R_k was computed by hand from the drawn widths and lengths the script places (Metal2 stubs
0.3 um wide, Metal3 tracks 0.5 um, Metal4 risers 0.5 um), with the kit's typical sheet
resistances (Magic's extraction rules and the KLayout resistance deck agree: Metal1 0.110,
Metal2 to Metal5 0.088 ohm/sq) and 9 ohm a Via1, Via2 or Via3 cut (Magic's extraction rules;
every stub end has one cut). The path of tap k runs from the sense pin's riser along its track
and stub into the first piece, through every joint (two stubs, a 9 um track and two cuts),
from the tap's joint along 1.35 um of track and the switch's drain stub to its drain, and
from the switch's source along its stub, the nm (np) track, the riser and the track of the
cmim row to the farthest integrator unit. The rhigh heads and the switch Ron belong to the
device models and are left out.

| tap | string metal, ohm | tap to switch | switch to C_int | total | of R_k |
|---|---|---|---|---|---|
| 0 | 44.9 | 23.2 | 161.7 | 230 | 0.077 % |
| 1 | 77.8 | 22.5 | 142.7 | 243 | 0.072 % |
| 4 | 205.1 | 23.2 | 168.1 | 396 | 0.084 % |
| 8 | 357.8 | 23.2 | 174.4 | 555 | 0.074 % |
| 12 | 480.0 | 23.2 | 180.7 | 684 | 0.057 % |
| 15 | 634.8 | 22.5 | 168.1 | 825 | 0.049 % |

(p string; the n string reads 1 to 2 % more at each tap, the largest 0.085 % at tap 4.) Each
joint adds 21 to 44 ohm to the segment it closes, at most 0.12 % of the smallest segment
(36.5 kohm, tap 1). The vias carry most of it: at the kit's high corner (0.103 ohm/sq and
20 ohm a cut) every figure about doubles, still under 0.2 % of R_k. The difference between the
p and n paths is under 15 ohm at every tap, under 0.005 % of R_k.

## Checks and figures

All on this revision's layout, with dcoc's extracted netlist unless said otherwise:

- `signoff run signoff/dcoc.toml -j 2`: no DRC error under the kit's deck, the LVS match
  (Magic's extraction holds 154 devices), the row dcoc_hp at the four corners and the planted fault; it ends SIGNOFF
  PASS (the final run is build/run/signoff_dcoc).
- `layout/rules.py` (`make test`): no break of the kit's rules M1.e, Mn.e or LU.b, which the
  kit's deck holds more loosely; each cmim's top-plate island stands 0.25 um from its bottom
  plate (M5.e: 0.24 um beside a line wider than 0.39 um), and the block's N+Activ lies at
  most 11.5 um from a tie.
- The row dcoc_hp (`benches/dcoc_hp.sp`, post step `dcoc_hp`): the loop alone through the ideal
  stand-in for the chain reads 150.3, 122.1, 212.7 and 89.9 kHz at tt, slow, fast and cold on
  the extracted netlist, and 150.3, 122.1, 212.7 and 90.0 kHz on the schematic (`signoff sim
  signoff/dcoc.toml dcoc_hp --corner tt,slow,fast,cold --schematic`); the limits are 50 and
  400 kHz.
- The planted fault `dcoc_aux_finger` (tests/faults/dcoc_aux_finger.patch: the aux pair's
  finger order typed ABABBABB, so that one integrator-side finger is drawn on the reference
  side) is caught by lvs.
- The chip's faults on dcoc patch its layout script with the same slip as its schematic and
  rebuild the extracted netlist (`build = "make layout netlist"`). On patched copies of the
  project with dcoc extracted, at tt: dcoc_sign_swap reads dcoc_pm = -180 deg (row: at least
  60) in the dcoc_loop bench, and dcoc_tap_reverse reads hp45 = 520.9 kHz (row: at most 400)
  and hp45_track = 313 % in the hp bench: both caught.

The chip with dcoc extracted (`signoff sim signoff/pga.toml BENCH --corner ...`; stages 1 and
2 extracted, stage 3, the buffer and the bias block schematic), against today's figures with
dcoc as a schematic:

| bench | dcoc extracted | dcoc schematic |
|---|---|---|
| hp at tt: hp15 / hp (code 30) / hp45 | 150.1 / 126.1 / 126.4 kHz | 150 / 126 / 127 kHz |
| dcoc_loop, code 30, worst of the four corners | 90.3 deg (slow), 28.9 dB (slow) | 90.5 deg, 30.3 dB |
| ota_loop, worst of the four corners | 70.0 deg (fast) | 73.9 deg (fast) |
| offset at tt, 2 samples (`--samples 2`) | 1.12, 3.16 mV | at most 2.83 mV (20 samples, four corners) |
| model at tt: model_gain (largest model-transistor gain difference) | 0.262 dB (code 44) | 0.106 dB (code 15) |
| bw at slow: code 30 / code 45 | 21.2 / 16.8 MHz | 21.6 / 17.1 MHz |

The loop's corners stay within 1 % of the schematic's (budget 15 %), the offset loop's phase
margin within 0.2 degrees and the OTA's within 3.9 degrees (budget 5), the bandwidth at slow
within 2 % (budget 10 %). The ota_loop bench
simulates the OTA's schematic in its own loop: it now carries the drawn block's extracted wire
capacitance on nm, np, the tap-0 nodes, vint and the OTA's inner nodes (every coupling counted
to ground, so on the safe side), where it had the old estimates; with those estimates it read
76.3 deg at tt. The offset samples are not the same draws as the schematic's (the extracted
block's devices are other instances), and two samples are no worst case.

The wire capacitance on the strings' tap nodes (about 5 to 10 fF each in the extraction,
against 5 fF each in the old estimates, and a few fF on each joint) makes each string a
distributed RC line: at the high taps (R_15 = 1.68 Mohm) it adds phase to the loop at 1 MHz
and lifts the chain's 1 MHz gain, by 0.02 dB at code 30, 0.06 dB at code 35 and 0.15 dB at
code 45 at tt (the model bench's transistor runs: 30.032 / 35.049 / 45.038 dB extracted
against 30.011 / 34.993 / 44.887 dB with dcoc schematic). On an earlier cut of this layout,
the same netlist with the extracted capacitance on the strings' nets removed by hand read
44.902 dB at code 45 against 45.041 dB with it, which places the lift on those nets. The model
does not hold that capacitance, so the model-transistor difference grows at the high codes;
the locked row (at most 0.3 dB at tt) is still met. Stage 3's taps were solved on the
schematic chain; solving them again on the extracted offset loop (`make taps`) would take the
lift out of the code table.
