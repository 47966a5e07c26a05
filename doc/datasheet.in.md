# caysel-gain datasheet

caysel-gain is a dB-linear programmable gain amplifier for the IF chain of an automotive
FMCW radar receiver. It sets 0 to 45 dB in 1 dB steps from static tap-select pins, is
fully differential and DC-coupled, cancels its own offset on chip without an external
capacitor, and drives the ADC (2 pF differential) from source followers. It is built in
IHP SG13G2 with sg13_hv devices only and works from 3.0 to 3.6 V and from -40 to 125 C.
Each of its three gain stages is the ratio of an rppd load to a tapped rppd degeneration
string whose taps are exponential, so the gain is linear in dB and the ratio tracks over
process and temperature.

```
 INP/INN ─► gain_stage xs1 ─(out1)─► gain_stage xs2 ─(out2)─► gain_stage3 xs3 ─► out_buffer ─► OUTP/OUTN ─► ADC
 (DC-coupled,      ▲ corp/corn                                                  (NMOS source       │  2 pF diff
  CM = VCMO±0.1 V) │ (aux-pair drain currents)                                   followers)        │ sense
                   └──── dcoc: Miller OTA integrator, cmim, rhigh strings tapped by s3_1..s3_15 ◄──┘
 bias: IBIAS (20 uA) ─► one 20 uA per block (cascoded mirrors); vcm1 (2/3 VDD), vcm2 (0.6 VDD), vref, VCMO (11/15 VDD)
 code c: stage 2 at min(c,15), stage 1 at min(max(c-15,0),15), stage 3 at max(c-30,0) dB (one-hot selects)
```

## Features

- 0 to 45 dB in 1 dB steps, linear in dB, from 45 static select pins (three one-hot groups).
- Fully differential and DC-coupled, with an on-chip offset-cancellation loop that sets
  the high-pass corner without an external capacitor and holds it from code 15 to 45.
- Source-follower outputs for a 2 pF differential ADC load.
- 3.0 to 3.6 V supply, -40 to 125 C, one 20 uA bias current.

## Pins

| pin | kind | level / load |
|---|---|---|
| vdd, vss | supply | 3.0 .. 3.6 V |
| inp, inn | analog in | DC-coupled gates; common mode VCMO +- 0.1 V; differential DC at most +-5 mV |
| outp, outn | analog out | 2 pF across the pair plus 0.2 pF per pin to vss |
| ibias | bias in | 20 uA sourced into the pin |
| vcmo | ref out | the input common mode (11/15 VDD) for the input driver; no DC load |
| s1_1..s1_15, s2_1..s2_15, s3_1..s3_15 | static selects | 0 / vdd, one-hot per stage (none high: the stage's tap 0) |

## Gain codes

Code c sets stage 2 to tap min(c, 15), stage 1 to tap min(max(c - 15, 0), 15) and stage 3 to
tap max(c - 30, 0); tap k of a stage is its select s{n}_k high, tap 0 none of them. Stage 2
takes the first 15 dB so that the input stage stays at its most linear tap up to code 15,
and stage 3, at tap 0 up to code 30, comes last, where its own noise is referred through
the gain before it.

{{table codes}}

## Electrical characteristics

Every row below is a row of the specification, simulated by `signoff run` at the four
corners:

{{table corners}}

{{table electrical}}

The project's own rows, beside the specification's: the chain at its top code, the
transistor THD, the response's peaking and the bias block's copies.

{{table project}}

## Typical performance curves

{{figure gain_per_code}}

{{figure response_code30}}

{{figure response_codes}}

{{figure response_corners}}

{{figure highpass}}

{{figure highpass_codes}}

{{figure noise}}

{{figure compression}}

{{figure startup_tt}}

## The model

`pga/model.py` gives the gain at each code from resistor ratios, switch resistance and
mismatch, the offset before and after cancellation, the input noise by contributor, and
a third-order coefficient for compression. It takes every parameter from block
simulations at the same corner, made by the command bench `model`
(`pga/model_bench.py`, in `signoff/pga.toml`): the chip's operating point with every
select high (gm, gmb, gds, Vgs - Vth and the gate capacitance of each device; each
switch's on-resistance at Vds = 0, where the string carries no DC current),
the value at the corner of every resistor piece and capacitor in the netlist (the string
from its segment lengths with the rppd sheet and head resistance fitted on three lengths
at each string's width, 5 um in stages 1 and 2 and 3 um in stage 3; the integrator's tapped
rhigh string as its admittance at each tap, its own capacitance included), each device's current against its length (the kit draws L per
instance), each device's drain noise from a .noise of the device alone at its operating
point (0.1 and 1 MHz, taken as white plus 1/f), the bias block's vref impedance from an
.ac of that block, and DC transfer sweeps of each stage at taps 0 and 15 and of the
buffer. In the same command it runs the chain's .ac at codes 0 to 45 on transistors (every block
extracted) and compares.

Per stage, with gm' = gm + gmb + gds the conductance that a source node sees into a
device,

    G_k = (gm/gm') (RL'p + RL'n) / (Rd_k + Ron_k + 1/gm'p + 1/gm'n)
        = (gm/gm') RL' / (Rd_k/2 + Ron_k/2 + 1/gm')            per side,

where Rd_k is the string from the p source to the n source through tap k, Ron_k the
switch in parallel with the string beyond its taps (both shunted by the two tails in
series), and RL' the load in parallel with the sense resistor, the PMOS source, the
offset loop's aux drain (stage 1) and the degenerated pair's own output resistance. The
chain is H = G1 G2 G3 A_buf / (1 + T(f)) with the code partition of the selects, A_buf =
gm/(gm + gmb + gds + gds_sink), and T the offset loop's gain: A(out1 -> out) 2 RL'1
Gm_aux H_int(f), with A(out1 -> out) = G2 G3 A_buf and the integrator's R the string to
stage 3's tap, where H_int is the difference of the two aux gates per volt of output,
solved from the nodal equations at the integrator's nodes nm and np and at vref, through
both gates' filters R_gate C_gate, on the OTA's own gain A = gm_in / (s Cc); with vref
held it is A / (1 + sR(C + C_node) + A sRC) / (1 + s R_gate C_gate). T gives the high-pass corner
and, where the OTA's lag and the reference's own motion (C_ref drives vref, 39 kohm with
3.75 pF) turn T past -90 degrees, a lift of the gain at 1 MHz.

{{table model}}

{{table model_gain}}

The model reads low at every code, by 0.08 to 0.10 dB from code 15 to 30, and the
difference grows with stage 3's tap to 0.16 dB at code 45 at tt (0.11 to 0.19 dB over the
corners; the row model_gain holds it at tt). Two parts were found on the two-stage chain:
the offset loop lifts the gain at 1 MHz more than the model's T gives (at tt the model's
T(1 MHz) was 0.118 at -103.5 degrees against 0.149 at -99.2 degrees from the `dcoc_loop`
bench's Norton injection on transistors), and with the loop held open (`make
mismatch-check`, nominal, tt) the code-30 gain was 30.014 dB on transistors and 30.031 dB
in the model. The growth over codes 31..45, about 0.08 dB over stage 3's span, was not
traced to one parameter; the loop's forward gain and the string's own admittance both
change with stage 3's tap there.

Input noise by contributor (code 30, 1 MHz, model, summed in power) against the `noise`
bench's .noise on transistors:

{{table model_noise}}

Each device's noise is its own drain noise from the .noise of the device alone;
resistors give 4kT/R. The model leaves out the resistors' flicker noise, the CMFB
amplifier (common mode only) and the bias block; it reads within about 1 % of the .noise
bench at tt (the `model` table above gives both at each corner).

Offset at the output, code 30, one sigma (model, tt): before cancellation, with the loop
held open and the aux gates equal, 144 mV, of which stage 1's pair gives 139 mV (the kit's
3 nm length draw on the merged 50-finger pair moves its Vgs several times more than the
threshold draw), stage 2's pair 22 mV, the aux pair 16 mV, stage 1's PMOS sources 15 mV and
stage 3's tails 7 mV; after cancellation 1.33 mV, the OTA's input pair (1.07 mV) and its
mirror (0.79 mV), since the loop holds outp - outn at the OTA's input offset. At code 45 the
offset before cancellation is 766 mV at the output (model); the loop cancels it at stage 1's
output, where it does not depend on stage 3's tap, and the `offset` bench reads the same
offsets after cancellation at codes 30 and 45.

### Mismatch: the 46-code histograms

{{table histograms}}

{{figure histograms}}

The model's sigma was checked once against transistors on the two-stage chain of revision
B (`make mismatch-check`: the chip's own fixed-seed mismatch samples, `signoff sim
records/pga_records.toml mismatch --corner tt --samples 40`, gain stage extracted, other
blocks schematic); it was not run again on three stages:

| figure, code 30, tt | model, one sigma | transistors, 40 samples: sigma (mean - nominal) |
|---|---|---|
| gain at 1 MHz | 0.020 dB | 0.029 dB (-0.024 dB) |
| output offset, loop held open | 149 mV | 151 mV (+8 mV) |
| output offset, loop closed | 1.34 mV | 1.40 mV (-0.35 mV) |

The offsets agree within the sampling error of 40 samples (about 11 % on a sigma). The
gain sigma does not: the model gives two thirds of the transistors' spread. The model
leaves out the spread of the offset loop's lift at 1 MHz (rhigh, cmim, the OTA's gm and
the aux pair set T) and what the cancelled offset does to the stages' operating points.
The kit's mismatch libraries draw every resistor's local deviation with mean one sigma,
not zero (nsmm_rsh, nsmm_w, nsmm_l = gauss(1, 1) in resistors_mod_mismatch.lib, measured
over 100 seeds); the transistors' mean gain therefore sits 0.024 dB under nominal, while
the model's draws are centred.

### SNR against input level

{{table snr}}

{{figure snr}}

Noise is the model's input-referred density (white and flicker parts of each device)
times |H(f)|^2 integrated over 0.4 to 15 MHz (the high-pass row's top to the bandwidth
row); the output-stage poles are left out. The signal and HD3 come from the chain's
cubic, each block fitted over the amplitude that reaches it.

THD at 0.5 V peak differential output, 2 MHz, code 15 (the stretch row thd_stretch) comes
from a separate path of the model: the 0.5 V tone taken back through the buffer's and each
stage's DC transfer (sweeps fed by the bias block, with the CMFB closed and open, weighted
by the CMFB's hold at the second harmonic), the harmonics by FFT, each divided by the
offset loop's 1 + T. The project's transistor row thd_tran runs the same condition as a
transient (`thd` bench): -57.8 (tt), -57.7 (slow), -57.9 (fast) and -64.9 dBc (cold),
within 0.7 dB of the model at tt, fast and cold and 3.1 dB above it at slow
(`signoff run signoff/pga.toml` on this revision, every block extracted). With three stages, stage 3 at tap 0 carries the whole
output swing at code 15 as stage 2 does.

## Application notes

### Input drive and common mode

The inputs are DC-coupled gates (stage 1's pair, with its neutralisation capacitors). The
driver must hold the input common mode within VCMO +- 0.1 V, taking it from the vcmo pin
(a tap of the bias block's divider through 1.1 kohm), which carries no DC load. Every bench drives the inputs through
50 ohm each; the noise figures leave that source's own noise out. The `headroom` crossing
(doc/crossings.md) runs the slow and cold corners at VCMO - 0.1 V.

### Input DC

The chip is DC-coupled and its offset loop cancels both its own offset and the input's
differential DC, up to +-5 mV of input DC (the `offset` bench runs every sample at +5 and
-5 mV). The loop's range is set at stage 1's output: about +-225 mV there against
+-120 mV needed for 5 sigma of the chip's offset plus 5 mV times stage 1's gain
(doc/blocks.md). Larger input DC must be removed before the chip.

### The ADC load

The outputs are specified into 2 pF across the pair plus 0.2 pF from each pin to vss,
the load of every bench; the bandwidth rows are judged into it. The outputs are NMOS source
followers on 0.3 mA sinks, at stage 3's common mode (0.6 VDD) minus one Vgs: about 0.86 V at
3.0 V and 125 C and 1.06 V at 3.3 V (the buffer alone at its input level, schematic, slow and
typical corners). The benches load them with
capacitance only; a resistive ADC input was not simulated.

### Gain selects

The selects are static CMOS levels (0 or vdd). Each stage takes one-hot selects: s{n}_k
high sets stage n to its tap k, and none high to its tap 0. The code table above gives the
partition. Stage 3's selects also set the offset loop's integrator resistor, so that the
high-pass corner holds from code 15 to 45. Thermometer-coded selects (every select up to k high) are not
a supported code; they give the tap gain within +0.01 dB at tt (`make steps-thermo`, gain
stage extracted: +0.000 to +0.009 dB against one-hot), because the switches of the lower
taps only shunt the string beyond the highest switch, which is already in parallel with
its 1 % Ron (doc/design_review.rst, DR7); the thermometer case was run on the two-stage
chain and not again on three stages. A change of code is a step in the gain; the offset
loop re-settles within its time constant (the high-pass corner of the electrical
characteristics).

### Power-up

The chip has no power-down. The `chain` bench, from which the start-up row comes,
ramps the supply and the 20 uA bias current together from zero over 1 us, with the
selects at their full level from the start (through 1 kohm each); other sequences were not
simulated. From that ramp the chain passes a 1 MHz tone at
code 30 within the start-up time of the electrical characteristics (2.8 to 4.3 us over the
corners, row startup, limit 50 us); the offset loop settles within a few of its time
constants after that (the start-up curve above).

## The drawn blocks

Every leaf block is drawn in Magic on the kit's device generators (layout/BLOCK.tcl), and
every chip bench simulates the five blocks from their extracted netlists (capacitance only,
each device's parallel fingers merged); the wires between the blocks are still estimates in
cells/pga.spice, since the chip top is not drawn. Each block is signed off alone by its own
configuration, which holds the kit's DRC, an LVS match, its one locked row at the four
corners on its extracted netlist, and a planted layout fault. Arrangement, boxes and the
metal resistance in each ratio path: doc/layout/BLOCK.md.

{{table drawn}}

{{figure layout_gain_stage}}

{{figure layout_gain_stage3}}

{{figure layout_dcoc}}

{{figure layout_out_buffer}}

{{figure layout_bias}}
