* bias: 20 ua to each block from ibias; vcmo, the stages' common modes and vref from one rppd divider
.subckt bias ibias vcm1 vcm2 vref vcmo ib_gs1 ib_gs2 ib_gs3 ib_dcoc ib_buf vdd vss

* reference input
* Self-biased cascode: the 26 kohm drop sets the bottom device's vds and the cascode's gate, so
* every copy's bottom device sits at the reference's vds whatever its output voltage.
xrn_ref  ibias   ngate   vss rppd w=0.5u l=50u b=0          $ 26 kohm: 0.53 v: the bottom devices 0.1 v or more beyond vdsat
xmn_cas  ngate   ibias   nmid    vss sg13_hv_nmos w=4u l=1u ng=1
xmn_ref  nmid    ngate   vss     vss sg13_hv_nmos w=4u l=1u ng=1   $ nmos bias unit: vov ~0.25 v at 20 ua
xmn_ccp  pcas    ibias   nmid_cp vss sg13_hv_nmos w=4u l=1u ng=1
xmn_cp   nmid_cp ngate   vss     vss sg13_hv_nmos w=4u l=1u ng=1

* pmos reference and outputs
* The same self-biased cascode: pgate drives the mirror devices, pcas their cascodes.
xrp_ref  pgate   pcas    vss rppd w=0.5u l=50u b=0          $ 26 kohm
xmp_cas  pgate   pcas    pmid    vdd sg13_hv_pmos w=10u l=1u ng=2
xmp_dio  pmid    pgate   vdd     vdd sg13_hv_pmos w=10u l=2u ng=2  $ l 2u for output resistance and matching
xmp_cgs1 ib_gs1  pcas    m_gs1   vdd sg13_hv_pmos w=10u l=1u ng=2
xmp_gs1  m_gs1   pgate   vdd     vdd sg13_hv_pmos w=10u l=2u ng=2
xmp_cgs2 ib_gs2  pcas    m_gs2   vdd sg13_hv_pmos w=10u l=1u ng=2
xmp_gs2  m_gs2   pgate   vdd     vdd sg13_hv_pmos w=10u l=2u ng=2
xmp_cgs3 ib_gs3  pcas    m_gs3   vdd sg13_hv_pmos w=10u l=1u ng=2
xmp_gs3  m_gs3   pgate   vdd     vdd sg13_hv_pmos w=10u l=2u ng=2
xmp_cdcoc ib_dcoc pcas   m_dcoc  vdd sg13_hv_pmos w=10u l=1u ng=2
xmp_dcoc m_dcoc  pgate   vdd     vdd sg13_hv_pmos w=10u l=2u ng=2
xmp_cbuf ib_buf  pcas    m_buf   vdd sg13_hv_pmos w=10u l=1u ng=2
xmp_buf  m_buf   pgate   vdd     vdd sg13_hv_pmos w=10u l=2u ng=2
xcd_pd   pgate vdd cap_cmim w=10u l=10u                     $ 0.15 pf against supply steps on the gate line

* reference divider
* Fifteen equal units: vdd -4- vcmo_tap -1- vcm1 -1- vcm2 -2- vref -7- vss (0.733, 0.667, 0.6, 0.467 vdd).
* Stage 1's outputs (vcm1) sit above stage 2's (vcm2): stage 2's tails need room under stage 1's
* swing at code 0, and stage 2's pmos sources room above the thd tone's swing. vcmo sits above
* vcm1 so that stage 1's tails keep their room at vcmo - 0.1 v.
xrd1  vdd      d1       vss rppd w=0.5u l=20u b=0  $ 10.6 kohm unit: 21 ua in all at 3.3 v
xrd2  d1       d2       vss rppd w=0.5u l=20u b=0
xrd3  d2       d3       vss rppd w=0.5u l=20u b=0
xrd4  d3       vcmo_tap vss rppd w=0.5u l=20u b=0
xrd5  vcmo_tap vcm1     vss rppd w=0.5u l=20u b=0
xrd6  vcm1     vcm2     vss rppd w=0.5u l=20u b=0
xrd7  vcm2     d7       vss rppd w=0.5u l=20u b=0
xrd8  d7       vref     vss rppd w=0.5u l=20u b=0
xrd9  vref     d9       vss rppd w=0.5u l=20u b=0
xrd10 d9       d10      vss rppd w=0.5u l=20u b=0
xrd11 d10      d11      vss rppd w=0.5u l=20u b=0
xrd12 d11      d12      vss rppd w=0.5u l=20u b=0
xrd13 d12      d13      vss rppd w=0.5u l=20u b=0
xrd14 d13      d14      vss rppd w=0.5u l=20u b=0
xrd15 d14      vss      vss rppd w=0.5u l=20u b=0
xcd_vcm1_1 vcm1 vss cap_cmim w=25u l=25u     $ 3.75 pf in four 25 um units: 1.2 mhz pole on vcm1's noise with its 35 kohm source
xcd_vcm1_2 vcm1 vss cap_cmim w=25u l=25u
xcd_vcm1_3 vcm1 vss cap_cmim w=25u l=25u
xcd_vcm1_4 vcm1 vss cap_cmim w=25u l=25u
xcd_vcm2_1 vcm2 vss cap_cmim w=25u l=25u     $ 3.75 pf in four units: 1.1 mhz pole with its 38 kohm source
xcd_vcm2_2 vcm2 vss cap_cmim w=25u l=25u
xcd_vcm2_3 vcm2 vss cap_cmim w=25u l=25u
xcd_vcm2_4 vcm2 vss cap_cmim w=25u l=25u
xcd_vref_1 vref vss cap_cmim w=25u l=25u     $ 3.75 pf in four units: 1.1 mhz pole with its 39 kohm source
xcd_vref_2 vref vss cap_cmim w=25u l=25u
xcd_vref_3 vref vss cap_cmim w=25u l=25u
xcd_vref_4 vref vss cap_cmim w=25u l=25u
xcd_vcmo vcmo_tap vss cap_cmim w=26u l=26u  $ 1.0 pf: the driver's reference, filtered
xr_vcmo  vcmo_tap vcmo vss rppd w=1u l=4u b=0  $ 1.1 kohm: isolates the tap from the driver's input capacitance

.ends bias
