* bias: 20 ua to each block from ibias, vcm = 0.7 vdd and vref = 0.5 vdd from one rppd divider
.subckt bias ibias vcm vref vcmo ib_gs1 ib_gs2 ib_dcoc ib_buf vdd vss

* reference input
xmn_ref  ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1   $ nmos bias unit: vov ~0.25 v at 20 ua
xmn_cp   pdiode ibias vss vss sg13_hv_nmos w=4u l=1u ng=1

* pmos diode and outputs
xmp_dio  pdiode pdiode vdd vdd sg13_hv_pmos w=10u l=2u ng=2  $ l 2u for output resistance and matching
xmp_gs1  ib_gs1 pdiode vdd vdd sg13_hv_pmos w=10u l=2u ng=2
xmp_gs2  ib_gs2 pdiode vdd vdd sg13_hv_pmos w=10u l=2u ng=2
xmp_dcoc ib_dcoc pdiode vdd vdd sg13_hv_pmos w=10u l=2u ng=2
xmp_buf  ib_buf pdiode vdd vdd sg13_hv_pmos w=10u l=2u ng=2
xcd_pd   pdiode vdd cap_cmim w=10u l=10u                     $ 0.15 pf against supply steps on the gate line

* reference divider
* Ten equal units, so that 0.7 and 0.5 are ratios of identical resistors: vdd -3- vcm -2- vref -5- vss.
xrd1  vdd  d1   vss rppd w=0.5u l=30u b=0  $ 15.7 kohm unit: 21 ua in all at 3.3 v
xrd2  d1   d2   vss rppd w=0.5u l=30u b=0
xrd3  d2   vcm  vss rppd w=0.5u l=30u b=0
xrd4  vcm  d4   vss rppd w=0.5u l=30u b=0
xrd5  d4   vref vss rppd w=0.5u l=30u b=0
xrd6  vref d6   vss rppd w=0.5u l=30u b=0
xrd7  d6   d7   vss rppd w=0.5u l=30u b=0
xrd8  d7   d8   vss rppd w=0.5u l=30u b=0
xrd9  d8   d9   vss rppd w=0.5u l=30u b=0
xrd10 d9   vss  vss rppd w=0.5u l=30u b=0
xcd_vcm  vcm  vss cap_cmim w=50u l=50u     $ 3.75 pf: 1.3 mhz pole on vcm's noise with its 33 kohm source
xcd_vref vref vss cap_cmim w=50u l=50u     $ 3.75 pf: 1.1 mhz pole with its 39 kohm source
xr_vcmo  vcm  vcmo vss rppd w=1u l=4u b=0  $ 1.1 kohm: isolates vcm from the driver's input capacitance

* estimated wire loads
xcw_vcm  vcm  vss cparasitic c=60f         $ ~300 um of metal2 to both stages and the offset loop
xcw_vref vref vss cparasitic c=30f         $ ~150 um of metal2

.ends bias
