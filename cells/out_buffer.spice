* out_buffer: NMOS source followers that drive the ADC (architecture, section 4)
*
* Two NMOS source followers, one per side, each sunk by a 0.6 mA NMOS mirror from the
* block's 20 uA. Gain about 0.86 (-1.35 dB, body effect: the followers' bulk is vss);
* output common mode 1.24 V at tt 3.3 V (vcm - Vgs), 0.99 V at the cold corner (ss, wcs,
* 3.0 V, -40 C) (operating points of the idd bench's deck, schematic).
*
* Ports, in order:
*   inp inn    in   from gain stage 2's outputs, CM = vcm (2.1..2.5 V); gate load ~60 fF
*   outp outn  out  to the ADC: 2 pF across the pair plus 0.2 pF per pin to vss, and
*                   the offset loop's two rhigh sense resistors (hundreds of kohm)
*   vdd vss    supply, 3.0..3.6 V
*   ibias      in   20 uA sourced into the pin by the bias block; sits at ~0.95 V
*
* Supply current: 2 x 0.63 mA + 20 uA = 1.29 mA at tt (owns "buffer 1.2" of the
* architecture's supply budget, and "buffer >= 150 MHz" of its bandwidth budget:
* 193 MHz into 4.2 pF a side, first-cut schematic run, tt).
* Junction areas (as, ad, ps, pd) are left at 0: the sg13_hv models compute them from w
* and ng.
* Layout: the two followers matched (common centroid, dummies); the two sinks matched
* with the diode between them.

.subckt out_buffer inp inn outp outn vdd vss ibias

* followers: gm 4.6 mS at 0.63 mA (tt) keeps the output pole near 190 MHz into 4.2 pF
xmf_p  vdd inp outp vss sg13_hv_nmos w=60u l=0.45u ng=6   $ gm/ID ~7 at 0.63 mA: 193 MHz into 4.2 pF, gain 0.86
xmf_n  vdd inn outn vss sg13_hv_nmos w=60u l=0.45u ng=6   $ matched to xmf_p

* current sinks, mirrored x30 from the block's 20 uA diode
xmb_dio ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1   $ the chip's NMOS bias unit: 20 uA at Vov ~0.25 V
xmb_p   outp ibias vss vss sg13_hv_nmos w=120u l=1u ng=12 $ 30 units: 0.63 mA at tt (0.59 cold); Vdsat 0.27 V, Vds 0.99 V at the cold corner
xmb_n   outn ibias vss vss sg13_hv_nmos w=120u l=1u ng=12 $ matched to xmb_p

* estimated wire loads: the outputs run to the pads and to the offset loop
xcw_p outp vss cparasitic c=40f   $ about 200 um of Metal2 to the pad
xcw_n outn vss cparasitic c=40f   $ matched

.ends out_buffer
