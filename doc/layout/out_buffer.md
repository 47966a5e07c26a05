# caysel-gain: the drawn output buffer

The output buffer (`out_buffer`: two NMOS source followers and their current sinks) is
drawn by `layout/out_buffer.tcl`, a Magic Tcl script on the kit's device generators.
`make layout` builds `build/layout/out_buffer.gds`; the GDS is never committed. The block
has no resistor, so `layout/markers.py` adds no marker to it (it still refuses a resistor
cell that has no PolyRes body).

![the drawn output buffer](out_buffer.png)

| figure | value |
|---|---|
| box | 100.2 x 28.6 um (2865 um2) |
| device area (sum of the generators' cells) | 588 um2 |
| devices drawn | 8 follower devices of two fingers, one sink row of 58 fingers |

## Arrangement

**Followers.** Eight two-finger devices of 10 um x 0.45 um in one row, in the order
A B B A A B B A (A is xmf_p, B is xmf_n), so that both followers share one centroid.
Each device has its drains (the outer strips) on vdd and its source (the middle strip) on
its output. Three Metal2 buses run across the fingers: outp at the top, vdd in the middle
and outn at the bottom, so the two outputs are kept apart by the vdd bus. The gates are
taken up to two Metal2 buses above the row, inp and inn.

**Sinks and their diode.** One 58-finger device (4 um x 1 um fingers) with one gate bar:
every even strip is a source on the vss rail below the row, and the 29 drain strips run
A B A B ... A B D B A ... B A B A, fourteen of xmb_p (A) and fourteen of xmb_n (B) on each
side of the diode's strip (D) in the middle. The diode's drain strip is joined to the gate
bar in Metal1. The sinks' outp and outn buses run over the fingers in Metal2, with a
vss shield (Metal2 on the source strips) between them.

**Outputs.** Each output rises in Metal3, 3 um wide, from the sinks' bus to the
followers' bus at its own end of the follower row (outp at the right, outn at the left,
26 um apart), and its port is on that riser at the followers' bus. Substrate taps run
under the sinks, between the rows and above the followers, joined at both ends.

The output wires carry 0.3 mA each. The narrowest piece of an output path is the
followers' 3.2 um Metal2 bus, far wider than the current needs.

## Metal in the output path

A capacitance-only extraction does not see metal resistance, so the metal from each
follower's source to its port is computed from the drawn widths and lengths, with Metal1
0.110 ohm/sq and Metal2/Metal3 0.088 ohm/sq (the kit's `res_extraction.lvs`) and 9 ohm
per Via1 or Via2 cut (Magic's extraction rules for the kit). The reference is the
follower's output resistance, 1/gm of about 0.29 kohm; 0.5 % of it is 1.45 ohm.

| piece | how it is computed | ohm |
|---|---|---|
| source strip, Metal1 0.26 um | 6.55 um below the Via1 row carries 0.67 of the strip's current, injected along it: (0.67)^2 x 2.77 ohm / 3 = 0.41 ohm a strip, four strips in parallel | 0.10 |
| Via1 onto the bus | 8 cuts a strip (1.13 ohm), four strips in parallel | 0.28 |
| followers' bus, Metal2 3.2 um | the four sources sit 4.3, 13.2, 16.2 and 25.1 um from the riser (outn: 7.3, 10.3, 19.1 and 22.1 um); mean 14.7 um = 4.6 sq | 0.40 |
| Via2 onto the riser | 30 cuts | 0.30 |
| total, each output | | 1.08 |

Each output has 1.08 ohm in series, 0.37 % of 1/gm, and the two outputs are drawn alike.
The sinks' buses carry only the bias current to the sinks and are not in the signal path
to the port.

## Extracted netlist and checks

`make netlist` takes Magic's extraction (`signoff extract`, capacitance only) and merges
each device's parallel fingers (`layout/merge.py`): 74 devices in, 5 out. The extraction
adds about 10 fF from each output to vdd, 24 fF to vss, 8 fF to ibias and 4.3 fF from outp
to outn (11.9 fF before the shield between the sinks' buses).

`signoff/out_buffer.toml` holds the kit's KLayout DRC deck, the LVS match and the row
buffer_bw on the extracted netlist at the four corners. The bench (`benches/buffer_ac.sp`)
drives the buffer differentially from 0.6 VDD (vcm2, where stage 3's outputs sit) through
10 kohm a side into 2 pF differential and 0.2 pF a pin, with 20 uA into ibias; its post
step (`python3 -m pga.post buffer_ac`) prints the -3 dB frequency above the 1 MHz gain.

| corner | schematic, MHz | extracted, MHz |
|---|---|---|
| tt | 142.7 | 134.1 |
| slow | 122.6 | 115.7 |
| fast | 156.6 | 147.1 |
| cold | 150.6 | 141.4 |

The schematic column is from `signoff sim signoff/out_buffer.toml buffer_ac --corner
tt,slow,fast,cold --schematic` (the schematic without its wire estimates), the extracted
column from `signoff run signoff/out_buffer.toml -j 2`, which ends SIGNOFF PASS (no DRC
error, the LVS match, the row at the four corners and the fault below). `layout/rules.py`
(`make test`) finds no break of the kit's rules M1.e, Mn.e or LU.b, which the kit's deck
holds more loosely, and the block's N+Activ lies at most 8.9 um from a tie. The limit is
100 MHz. The drawn wires cost 6 % of the bandwidth at every corner. The gain at 1 MHz is
-1.435 dB at tt (schematic). The schematic figures are those of
doc/blocks.md.

The planted fault `follower_order` (tests/faults/follower_order.patch: one letter of the
follower order mistyped, so that the p follower is drawn 100 um wide and the n follower
60 um) is caught by lvs.

## In the chain

With the buffer and the bias block both extracted in `signoff/pga.toml` (stages 1 and 2
extracted as before, stage 3 and the offset loop still schematics), the chip benches at tt
and the bandwidth at slow read as follows, against the same benches with the buffer and
the bias block as schematics (the README's figures of the previous revision's sign-off run):

| bench, corner | both schematic | both extracted |
|---|---|---|
| bw, code 30 / code 45, tt | 23.4 / 18.1 MHz | 23.18 / 18.03 MHz |
| bw, code 30 / code 45, slow | 21.6 / 17.1 MHz | 21.38 / 17.00 MHz |
| idd, tt | 5.326 mA | 5.326 mA |
| hp, codes 15 / 30 / 45, tt | 150 / 126 / 127 kHz | 150.1 / 126.2 / 127.1 kHz |
| cmfb_loop, tt (stages 1, 2, 3) | 78.8 deg | 78.8, 80.7, 85.1 deg |
| model, tt: gain error, THD | 0.223 dB, -58.4 dBc | 0.223 dB, -58.43 dBc |

The extracted figures are from `signoff sim signoff/pga.toml bw --corner tt,slow`,
`signoff sim signoff/pga.toml idd hp --corner tt`, `signoff sim signoff/pga.toml cmfb_loop
--corner tt` and `signoff sim signoff/pga.toml model --corner tt` on this revision. The
drawn buffer costs about 1 % of the chain's bandwidth at slow, within the 10 % that the
layout budget allows. The model bench finds the followers whichever way the extraction
names their drain and source.
