headroom: vds - vdsat of every tail and pmos source, and vgs - vth of the on-switches, at the p1db tone's peaks
.param code = 0
.param thermo = 0
.param vid_dc = 0
.param acmag = 0
.param vamp = 0.35
.param fin = 1e6
.param vcm_shift = -0.1

vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u
.include ../cells/pga.spice
.include lib/fixture.inc

.control
* code 0 with the p1db row's 0.35 v peak tone, then code 30 with the tone that gives the same output
set appendwrite
foreach run 0 1
  if $run = 1
    alterparam code = 30
    alterparam vamp = 0.011
    reset
  end
  save @n.xdut.xs1.xmtp.nsg13_hv_nmos[vsat] @n.xdut.xs1.xmtn.nsg13_hv_nmos[vsat]
  save @n.xdut.xs2.xmtp.nsg13_hv_nmos[vsat] @n.xdut.xs2.xmtn.nsg13_hv_nmos[vsat]
  save @n.xdut.xs1.xmpp.nsg13_hv_pmos[vsat] @n.xdut.xs1.xmpn.nsg13_hv_pmos[vsat]
  save @n.xdut.xs2.xmpp.nsg13_hv_pmos[vsat] @n.xdut.xs2.xmpn.nsg13_hv_pmos[vsat]
  save @n.xdut.xbuf.xmb_p.nsg13_hv_nmos[vsat] @n.xdut.xbuf.xmb_n.nsg13_hv_nmos[vsat]
  save @n.xdut.xdcoc.xmt_int.nsg13_hv_nmos[vsat] @n.xdut.xdcoc.xmt_ref.nsg13_hv_nmos[vsat]
  save @n.xdut.xs1.xdeg.xsw15.nsg13_hv_nmos[vgt] @n.xdut.xs2.xdeg.xsw15.nsg13_hv_nmos[vgt]
  tran 5n 4u 0 5n
  write headroom.raw all
end
.endc
.end
