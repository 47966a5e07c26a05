bias_out: each block current of the bias block against ibias (row bias_current)
vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u

.include ../cells/bias.spice
xbias ibias vcm1 vcm2 vref vcmo ib_gs1 ib_gs2 ib_gs3 ib_dcoc ib_buf vdd 0 bias

* block reference diodes, each output through a 0 v ammeter
vm_gs1  ib_gs1  d_gs1  0
vm_gs2  ib_gs2  d_gs2  0
vm_gs3  ib_gs3  d_gs3  0
vm_dcoc ib_dcoc d_dcoc 0
vm_buf  ib_buf  d_buf  0
xmd_gs1  d_gs1  d_gs1  0 0 sg13_hv_nmos w=6.75u l=12u ng=1  $ gain stage reference
xmd_gs2  d_gs2  d_gs2  0 0 sg13_hv_nmos w=6.75u l=12u ng=1
xmd_gs3  d_gs3  d_gs3  0 0 sg13_hv_nmos w=6u l=4u ng=1     $ stage 3 reference
xmd_dcoc d_dcoc d_dcoc 0 0 sg13_hv_nmos w=4u l=1u ng=1      $ offset loop ota diode
xmd_buf  d_buf  d_buf  0 0 sg13_hv_nmos w=8u l=1u ng=2      $ buffer sink diode

.control
op
print v(ibias) v(ib_gs1) v(ib_dcoc) v(ib_buf)
write bias_out.raw i(vm_gs1) i(vm_gs2) i(vm_gs3) i(vm_dcoc) i(vm_buf)
.endc
.end
