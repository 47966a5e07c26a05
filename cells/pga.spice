* pga: caysel-gain, a dB-linear programmable gain amplifier, 0..30 dB in 1 dB steps
* (architecture, sections 1 and 2). Top level: two gain stages, the offset loop, the
* output buffer and the bias block, with the kit's wire loads on the long nets; no other
* devices.
*
*  INP/INN -> gain_stage xs1 (out1p/out1n) -> gain_stage xs2 (out2p/out2n) -> out_buffer -> OUTP/OUTN
*                  ^ corp/corn (aux-pair drains)                                   |
*                  +------------- dcoc: rhigh/cmim integrator on a Miller OTA <-----+
*  bias: IBIAS (20 uA from the system) -> one 20 uA per block; vcm (0.7 VDD), vref (VDD/2), VCMO
*
* Ports, in order:
*   inp inn      in   DC-coupled gates of stage 1; CM = VCMO +- 0.1 V; driven through 2 x 50 ohm;
*                    differential DC at most +-5 mV (the offset loop's range holds 5 sigma of
*                    the chip's own offset plus 5 mV times stage 1's largest gain: dcoc.spice)
*   outp outn    out  to the ADC: 2 pF across the pair plus 0.2 pF per pin to vss
*   vdd vss      supply, 3.0..3.6 V
*   ibias        in   20 uA sourced into the pin
*   vcmo         out  the chain's common mode (= vcm, 0.7 VDD) for the input driver; no DC load
*   s1_1..s1_15  in   stage 1 tap selects, 0 / vdd, one-hot (none high: 0 dB)
*   s2_1..s2_15  in   stage 2 tap selects, 0 / vdd, one-hot (none high: 0 dB)
* Gain partition (architecture, section 2): code c sets stage 2 to min(c,15) and stage 1
* to max(c-15,0); benches/lib/selects.inc derives the 30 selects from one parameter.
* Non-inverting by naming: outp follows inp.

.include gain_stage.spice
.include dcoc.spice
.include out_buffer.spice
.include bias.spice

.subckt pga inp inn outp outn vdd vss ibias vcmo
+ s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1_8 s1_9 s1_10 s1_11 s1_12 s1_13 s1_14 s1_15 
+ s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2_8 s2_9 s2_10 s2_11 s2_12 s2_13 s2_14 s2_15 

* bias and references
xbias ibias vcm vref vcmo ib_gs1 ib_gs2 ib_dcoc ib_buf vdd vss bias

* signal path
xs1 inp inn out1p out1n vdd vss ib_gs1 vcm
+ s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1_8 s1_9 s1_10 s1_11 s1_12 s1_13 s1_14 s1_15  gain_stage
xs2 out1p out1n out2p out2n vdd vss ib_gs2 vcm
+ s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2_8 s2_9 s2_10 s2_11 s2_12 s2_13 s2_14 s2_15  gain_stage
xbuf out2p out2n outp outn vdd vss ib_buf out_buffer

* offset cancellation: senses the chip outputs, injects at stage 1's outputs
xdcoc outp outn vref out1p out1n vdd vss ib_dcoc dcoc

* estimated wire loads on the long nets (the kit's cparasitic)
xcw_o1p out1p vss cparasitic c=40f   $ stage 1 to stage 2 and the aux-pair drains, ~200 um
xcw_o1n out1n vss cparasitic c=40f   $ matched
xcw_o2p out2p vss cparasitic c=20f   $ stage 2 to the buffer, ~100 um
xcw_o2n out2n vss cparasitic c=20f   $ matched
xcw_ip  inp   vss cparasitic c=30f   $ pad to stage 1, ~150 um
xcw_in  inn   vss cparasitic c=30f   $ matched

.ends pga
