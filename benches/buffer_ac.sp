buffer_ac: -3 dB bandwidth of the output buffer alone (row buffer_bw)
vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u

* the last stage's output: at vcm2 (0.6 vdd), 10 kohm a side
vcm cm 0 {0.6 * vdd}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 10k
rsn sn inn 10k

.include ../cells/out_buffer.spice
xbuf inp inn outp outn vdd 0 ibias out_buffer

* adc load
cdiff outp outn 2p
cpp outp 0 0.2p
cpn outn 0 0.2p

.control
op
print v(inp) v(outp) v(outn) v(ibias)
ac dec 40 1e5 1e10
write buffer_ac.raw v(sp) v(sn) v(outp) v(outn)
.endc
.end
