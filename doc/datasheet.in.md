# caysel-gain datasheet

caysel-gain is a dB-linear programmable gain amplifier for the IF chain of an automotive
FMCW radar receiver. It sets 0 to 30 dB in 1 dB steps from static tap-select pins, is
fully differential and DC-coupled, cancels its own offset on chip without an external
capacitor, and drives the ADC (2 pF differential) from source followers. It is built in
IHP SG13G2 with sg13_hv devices only and works from 3.0 to 3.6 V and from -40 to 125 C.
The gain is the ratio of an rppd load to a tapped rppd degeneration string whose taps are
exponential, so the gain is linear in dB and the ratio tracks over process and
temperature.

```
 INP/INN ─► gain_stage xs1 ─(out1)─► gain_stage xs2 ─► out_buffer ─► OUTP/OUTN ─► ADC, 2 pF diff
 (DC-coupled,      ▲ corp/corn                            (NMOS source         │
  CM = VCMO±0.1 V) │ (aux-pair drain currents)             followers)          │ sense
                   └────────── dcoc: rhigh/cmim integrator on a Miller OTA ◄───┘
 bias: IBIAS (20 uA) ─► one 20 uA per block; vcm (0.7 VDD), vref (VDD/2), VCMO
 code c: stage 2 at min(c,15) dB, stage 1 at max(c-15,0) dB (one-hot selects per stage)
```

## Features

- 0 to 30 dB in 1 dB steps, linear in dB, from 30 static select pins.
- Fully differential and DC-coupled, with an on-chip offset-cancellation loop that sets
  the high-pass corner without an external capacitor.
- Source-follower outputs for a 2 pF differential ADC load.
- 3.0 to 3.6 V supply, -40 to 125 C, one 20 uA bias current.

## Pins

| pin | kind | level / load |
|---|---|---|
| vdd, vss | supply | 3.0 .. 3.6 V |
| inp, inn | analog in | DC-coupled gates; common mode VCMO +- 0.1 V; differential DC at most +-5 mV |
| outp, outn | analog out | 2 pF across the pair plus 0.2 pF per pin to vss |
| ibias | bias in | 20 uA sourced into the pin |
| vcmo | ref out | the chain's common mode (0.7 VDD) for the input driver; no DC load |
| s1_1..s1_15, s2_1..s2_15 | static selects | 0 / vdd, one-hot per stage (none high: 0 dB) |

## Electrical characteristics

Every row below is a row of the specification, simulated by `signoff run` at the four
corners:

{{table corners}}

{{table electrical}}

## Typical performance curves

{{figure gain_per_code}}

{{figure response_code30}}

{{figure response_codes}}

{{figure highpass}}

{{figure noise}}

{{figure compression}}

{{figure startup_tt}}

## The model

The model (pga/model.py) gives the gain at each code from resistor ratios, switch
resistance and mismatch, the offset before and after cancellation, the input noise by
contributor and a third-order coefficient for compression. It takes its parameters from
block simulations at the same corner and is compared with the transistors at every code.

{{table model}}

{{table model_gain}}

{{table model_noise}}

{{table histograms}}

{{figure histograms}}

{{table snr}}

{{figure snr}}

## Application notes

### Input drive and common mode

The inputs are DC-coupled gates. The driver must hold the input common mode within
VCMO +- 0.1 V, taking it from the vcmo pin, which carries no DC load.

### Input DC

The offset-cancellation loop removes at most +-5 mV of differential DC at the input,
together with the chip's own offset. Larger input DC must be removed before the chip.

### The ADC load

The outputs are specified into 2 pF across the pair plus 0.2 pF from each pin to vss.

### Gain selects

The selects are static. Each stage takes one-hot selects: s{n}_k high sets stage n to
k dB, and none high sets 0 dB. Code c sets stage 2 to min(c, 15) and stage 1 to
max(c - 15, 0). Thermometer-coded selects (every select up to k high) are not a
supported code, but give nearly the tap gain because the switches of the lower taps
short segments that the highest switch already bypasses (`make steps-thermo`,
doc/design_review.rst, DR7).

### Power-up

The chip needs no sequencing: from a supply ramp the chain settles within the start-up
time of the electrical characteristics (the start-up curve above).

## The drawn gain stage

One gain stage is drawn in Magic on the kit's device generators, and both stage
instances of the chip are simulated from its extracted netlist. Arrangement and
extraction: doc/gain_stage_layout.md.

{{figure gain_stage_layout}}
