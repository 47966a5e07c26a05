* bias: the chip's bias distribution and reference voltages (architecture, section 4)
*
* Takes the 20 uA reference current that the system sources into IBIAS and hands
* one 20 uA current to each block (sourced into the block's own NMOS diode), and
* makes the two reference voltages from one rppd divider: vcm = 0.7*VDD (the
* gain stages' output common mode and the chip's input common mode) and
* vref = 0.5*VDD (the offset loop's reference). vcmo brings vcm out to the driver.
*
* Ports, in order:
*   ibias    in   20 uA sourced into the pin by the system; sits at one NMOS Vgs (~0.9 V)
*   vcm      out  0.7*VDD reference; load: CMFB amplifier gates only (no DC current)
*   vref     out  0.5*VDD reference; load: offset-loop OTA capacitor and aux gate only
*   vcmo     out  vcm through 1.1 kohm, for the input driver's common mode; no DC load
*   ib_gs1   out  20 uA sourced into gain stage 1's ibias (compliance: vdd - 0.5 V)
*   ib_gs2   out  20 uA sourced into gain stage 2's ibias
*   ib_dcoc  out  20 uA sourced into the offset loop's ibias
*   ib_buf   out  20 uA sourced into the output buffer's ibias
*   vdd vss  supply, 3.0..3.6 V
*
* Supply current (own, not counting the four outputs): 20 uA (NMOS leg into the PMOS
* diode) + 21 uA (divider at 3.3 V) = 41 uA; the four outputs are counted in the blocks
* they feed. Owns the budget line "bias 0.2" of architecture section 5 (with the outputs:
* 0.12 mA).
* Not self-biased: it starts as soon as the supply and the reference current are there
* (the chain bench starts the whole chip from a supply ramp).
* Junction areas (as, ad, ps, pd) are left at 0: the sg13_hv models compute them from w
* and ng.
* Layout: the PMOS diode and its four outputs are one matched row (same unit, dummies
* at the ends); the ten divider units are one interleaved array so that 0.7 and 0.5
* are ratios of identical units.

.subckt bias ibias vcm vref vcmo ib_gs1 ib_gs2 ib_dcoc ib_buf vdd vss

* reference input: NMOS diode on IBIAS, and an NMOS copy feeding the PMOS diode
xmn_ref  ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1   $ 5 A/m at 20 uA: Vov ~0.25 V, the unit of every block's NMOS diode
xmn_cp   pdiode ibias vss vss sg13_hv_nmos w=4u l=1u ng=1  $ same unit as the diode: 20 uA into the PMOS diode

* PMOS diode and its four 20 uA outputs (one matched row)
xmp_dio  pdiode pdiode vdd vdd sg13_hv_pmos w=10u l=2u ng=2  $ L=2u for output resistance and matching; Vsg 1.20 V at 20 uA (tt), 1.26 V cold
xmp_gs1  ib_gs1 pdiode vdd vdd sg13_hv_pmos w=10u l=2u ng=2  $ copy of the diode: 20 uA to gain stage 1
xmp_gs2  ib_gs2 pdiode vdd vdd sg13_hv_pmos w=10u l=2u ng=2  $ copy of the diode: 20 uA to gain stage 2
xmp_dcoc ib_dcoc pdiode vdd vdd sg13_hv_pmos w=10u l=2u ng=2 $ copy of the diode: 20 uA to the offset loop
xmp_buf  ib_buf pdiode vdd vdd sg13_hv_pmos w=10u l=2u ng=2  $ copy of the diode: 20 uA to the output buffer
xcd_pd   pdiode vdd cap_cmim w=10u l=10u                     $ 0.15 pF: filters the PMOS gate line against supply steps

* reference divider: ten identical rppd units, 15.7 kohm each (157 kohm, 21 uA at 3.3 V)
* vdd -3 units- vcm -2 units- vref -5 units- vss: vcm = 0.7*VDD, vref = 0.5*VDD
xrd1  vdd  d1   vss rppd w=0.5u l=30u b=0  $ unit: 60 squares of 260 ohm; 21 uA keeps the divider's share of the budget small
xrd2  d1   d2   vss rppd w=0.5u l=30u b=0  $ unit
xrd3  d2   vcm  vss rppd w=0.5u l=30u b=0  $ unit
xrd4  vcm  d4   vss rppd w=0.5u l=30u b=0  $ unit
xrd5  d4   vref vss rppd w=0.5u l=30u b=0  $ unit
xrd6  vref d6   vss rppd w=0.5u l=30u b=0  $ unit
xrd7  d6   d7   vss rppd w=0.5u l=30u b=0  $ unit
xrd8  d7   d8   vss rppd w=0.5u l=30u b=0  $ unit
xrd9  d8   d9   vss rppd w=0.5u l=30u b=0  $ unit
xrd10 d9   vss  vss rppd w=0.5u l=30u b=0  $ unit
xcd_vcm  vcm  vss cap_cmim w=50u l=50u     $ 3.75 pF: with the 33 kohm source, a 1.3 MHz pole on vcm's noise
xcd_vref vref vss cap_cmim w=50u l=50u     $ 3.75 pF: with the 39 kohm source, a 1.1 MHz pole on vref's noise
xr_vcmo  vcm  vcmo vss rppd w=1u l=4u b=0  $ 1.1 kohm: isolates vcm from the driver's input capacitance

* estimated wire loads: vcm and vref run across the chip to both stages and the offset loop
xcw_vcm  vcm  vss cparasitic c=60f         $ about 300 um of Metal2
xcw_vref vref vss cparasitic c=30f         $ about 150 um of Metal2

.ends bias
