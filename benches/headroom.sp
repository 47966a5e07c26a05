headroom: vds - vdsat of every tail and pmos source, and vgs - vth of the on-switches, under the row tones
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
* run 0: code 0, the p1db row's 0.35 v peak tone at 1 mhz, input common mode vcmo - 0.1 v
* run 1: code 15, the thd row's tone (0.5 v peak differential out, 2 mhz), input common mode vcmo
* run 2: code 30, the tone that gives 0.35 v peak differential out, stages 1 and 2 at tap 15
* run 3: code 45, the tone that gives 0.35 v peak differential out, every stage's tap 15 on
set appendwrite
foreach run 0 1 2 3
  if $run = 1
    alterparam code = 15
    alterparam fin = 2e6
    alterparam vcm_shift = 0
    alterparam vamp = 0
    alterparam acmag = 1
    reset
    ac lin 1 2e6 2e6
    let g = mag(v(outp) - v(outn)) / mag(v(sig))
    let a = 0.5 / g
    set amp = $&a
    alterparam vamp = $amp
    alterparam acmag = 0
  end
  if $run = 2
    alterparam code = 30
    alterparam fin = 1e6
    alterparam vamp = 0.011
  end
  if $run = 3
    alterparam code = 45
    alterparam vamp = 0.002
  end
  reset
  save @n.xdut.xs1.xmtp.nsg13_hv_nmos[vsat] @n.xdut.xs1.xmtn.nsg13_hv_nmos[vsat]
  save @n.xdut.xs2.xmtp.nsg13_hv_nmos[vsat] @n.xdut.xs2.xmtn.nsg13_hv_nmos[vsat]
  save @n.xdut.xs3.xmtp.nsg13_hv_nmos[vsat] @n.xdut.xs3.xmtn.nsg13_hv_nmos[vsat]
  save @n.xdut.xs1.xmpp.nsg13_hv_pmos[vsat] @n.xdut.xs1.xmpn.nsg13_hv_pmos[vsat]
  save @n.xdut.xs2.xmpp.nsg13_hv_pmos[vsat] @n.xdut.xs2.xmpn.nsg13_hv_pmos[vsat]
  save @n.xdut.xs3.xmpp.nsg13_hv_pmos[vsat] @n.xdut.xs3.xmpn.nsg13_hv_pmos[vsat]
  save @n.xdut.xbuf.xmb_p.nsg13_hv_nmos[vsat] @n.xdut.xbuf.xmb_n.nsg13_hv_nmos[vsat]
  save @n.xdut.xdcoc.xmt_int.nsg13_hv_nmos[vsat] @n.xdut.xdcoc.xmt_ref.nsg13_hv_nmos[vsat]
  save @n.xdut.xs1.xdeg.xsw15.nsg13_hv_nmos[vgt] @n.xdut.xs2.xdeg.xsw15.nsg13_hv_nmos[vgt]
  save @n.xdut.xs3.xdeg.xsw15.nsg13_hv_nmos[vgt]
  tran 5n 6u 0 5n
  write headroom.raw all
end
.endc
.end
