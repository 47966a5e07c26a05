# caysel-gain: the drawn bias block

The bias block (`bias`: the NMOS and PMOS self-biased cascode references, the five PMOS
outputs, the gate decap, the fifteen-unit divider with its decoupling and the vcmo
isolation resistor) is drawn by `layout/bias.tcl`, a Magic Tcl script on the kit's device
generators. `make layout` builds `build/layout/bias.gds` (never committed), with the rppd
markers added by `layout/markers.py`.

![the drawn bias block](bias.png)

| figure | value |
|---|---|
| box | 168.0 x 173.7 um (0.029 mm2) |
| device area (sum of the generators' cells) | 9,916 um2: cmim 9,102, rppd 424, MOS 390 |

The cmim units fill 31 % of the box. Most of the rest is the spacing that the capacitor
columns need between them, the routing channel (13 tracks) and the area to the right of
the capacitor columns, which holds only the two 26 kohm resistors.

## Arrangement

The devices sit above a routing channel, the capacitors below it. The channel has one
Metal3 track for each net that leaves its group (vss, vcm1, vcm2, vref, vcmo_tap, vcmo,
vdd, pgate, pcas, nmid_cp, nmid, ngate, ibias), 1.4 um wide at a 2 um pitch. Every device
terminal and capacitor plate reaches its track on its own Metal2 riser with a Via2. The
script refuses to draw two risers of different nets that would meet.

**PMOS mirror and cascodes.** The six mirror devices (5 um x 2 um fingers, two each) are
one twelve-finger device with one gate bar (pgate): the even strips are the sources on
vdd, and the six drain strips are, from the left, gs1, gs2, gs3, the reference diode, dcoc
and buf. With six drains the diode cannot be exactly central; it is the fourth. Each
cascode (two 5 um x 1 um fingers) sits straight above its mirror drain, with its source
on that strip through a Metal2 riser, its two drains joined under it, and the gates
joined on one pcas bar. The reference cascode's drain goes down to pgate in Metal1. The
outputs ib_gs1 .. ib_buf leave upwards in Metal2 to their ports at the top. The group sits
in one NWell with a 1 um ntap row under the mirror.

**NMOS reference.** The four 4 um x 1 um devices side by side, gate bars at the bottom.
The two 26 kohm rppd (0.5 um x 50 um, straight) sit under the channel beside the
capacitors.

**Divider.** The fifteen 10.6 kohm units (0.5 um x 20 um) stand in one row at a 3 um
pitch, with a dummy of the same size at each end whose two heads are on vss. Neighbouring
units join head to head, at the top and at the bottom in turn, so every unit lies the same
way and the taps vcmo_tap (4), vcm1 (5), vcm2 (6) and vref (8 units from vdd) are joints of
the row. The vcmo resistor (1 um x 4 um) and the 10 um pgate decap follow the row.

**Decoupling.** Each 50 um x 50 um capacitor of the schematic is four 25 um units, in the
schematic too (the same area, 2,500 um2 a capacitor). vcm1, vcm2 and vref each take one
column of four units, with their top plates joined by a 6 um TopMetal1 strap down the
column, and the 26 um vcmo_tap unit stands alone in a fourth column. Every bottom plate is
on vss through Metal5 bridges between the units and the columns. Each top plate comes down
through TopVia1 onto a Metal5 island 0.25 um from the bottom plate, which is a wide line
(rule M5.e: 0.24 um beside a line wider than 0.39 um).

## Metal in the divider

The metal in the divider and in its taps is computed from the drawn widths and lengths,
with Metal1 0.110 ohm/sq and Metal2/Metal3 0.088 ohm/sq (the kit's `res_extraction.lvs`)
and 9 ohm per Via1 or Via2 cut (Magic's extraction rules for the kit), against the
10.6 kohm unit (0.5 % is 53 ohm).

Between two units: the joint is Metal1 0.48 um wide over the 3 um between the head
centres, 6.3 squares, 0.69 ohm (0.007 % of a unit). All 14 joints are alike, so they
scale the chain and move no tap.

From each tap (and each end of the chain) to its port: three Via1 cuts on the joint
(3.0 ohm), a 0.8 um Metal2 riser to the track, four Via2 cuts (2.25 ohm) and the 1.4 um
Metal3 track to the port at the channel's right end.

| path | riser, um (ohm) | track, um (ohm) | total, ohm | of a unit |
|---|---|---|---|---|
| vdd end (unit 1, with 1.5 um of 0.48 um Metal1 from its head to the cuts) | 20.5 (2.25) | 74.3 (4.67) | 12.5 | 0.12 % |
| vss end (unit 15, with its joint to the dummy) | 53.4 (5.87) | 32.3 (2.03) | 13.8 | 0.13 % |
| vcm1 | 51.4 (5.65) | 62.3 (3.91) | 14.8 | 0.14 % |
| vcm2 | 28.5 (3.13) | 59.3 (3.72) | 12.1 | 0.11 % |
| vref | 26.5 (2.92) | 53.3 (3.35) | 11.5 | 0.11 % |
| vcmo_tap to the vcmo resistor | 24.5 (2.69) | 39.8 (2.50) | 28 with the resistor's 0.5 um riser, 2 Via2 and 1 Via1 cut | 0.27 % |

Only the two ends carry the divider's 21 uA, and their 26 ohm together are 0.016 % of the
chain, so every tap moves by less than 0.01 % of VDD. The taps carry no DC current.

## Extracted netlist and checks

`make netlist` merges the extraction's parallel fingers (`layout/merge.py`): 62 devices
in, 48 out. `signoff/bias.toml` holds the kit's KLayout DRC deck, the LVS match and the
row bias_current on the extracted netlist at the four corners, with the bench
`benches/bias_out.sp` (each output into an NMOS diode like its block's reference device,
post step `python3 -m pga.post bias_out`).

| corner | schematic, % | extracted, % |
|---|---|---|
| tt | 0.171 | 0.171 |
| slow | 0.114 | 0.114 |
| fast | 0.246 | 0.246 |
| cold | 0.045 | 0.045 |

The schematic column is from `signoff sim signoff/bias.toml bias_out --corner
tt,slow,fast,cold --schematic` (the schematic with its capacitors as units and without its
wire estimates), the extracted column from `signoff run signoff/bias.toml -j 2`, which
ends SIGNOFF PASS (no DRC error, the LVS match, the row at the four corners and the fault
below). `layout/rules.py` (`make test`) finds no break of the kit's rules M1.e, Mn.e or
LU.b, which the kit's deck holds more loosely, and the block's N+Activ lies at most 7.4 um
from a tie. The limit is 5 %. The row is a DC figure, so the drawn capacitances leave it
unchanged. The chain's figures with this block and the buffer extracted are in
[out_buffer.md](out_buffer.md).

The planted fault `mirror_vdd_strips` (tests/faults/mirror_vdd_strips.patch: the loop that
straps the mirror's source strips to the vdd rail steps by one strip, so every drain strip
is strapped to vdd too) is caught by lvs.
