dcoc_hp: high-pass corner of the offset loop alone, closed through an ideal stand-in for the chain (row dcoc_hp)
vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u
vref_src vref 0 {7/15*vdd}

* stand-in for the chain
* Stage 1's loads, 5 kohm a side to an ideal 2/3 vdd, carry the signal as a source in series
* (the Thevenin form of the pair's current); the aux pair's drains pull on the same nodes.
vload vload 0 {2/3*vdd}
vsigp sigp vload dc 0 ac 0.5
vsign sign vload dc 0 ac 0.5 180
rlp sigp corp 5k
rln sign corn 5k
* stages 2 and 3 and the buffer as one ideal gain of 4.8 to the sense pins at 0.3 vdd common
* mode; the chain does not invert, so senp - senn follows corp - corn
vcms cms 0 {0.3*vdd}
esp senp cms corp corn 2.4
esn senn cms corp corn -2.4

* every select of stage 3 low: tap 0
vs3 s3_lo 0 0
xdut senp senn vref corp corn vdd 0 ibias
+ s3_lo s3_lo s3_lo s3_lo s3_lo s3_lo s3_lo s3_lo s3_lo s3_lo s3_lo s3_lo s3_lo s3_lo s3_lo dcoc

.control
op
print v(corp) v(corn) v(senp) v(senn) v(xdut.vint) v(xdut.vintg) v(xdut.sel0)
ac dec 40 1e2 1e8
write dcoc_hp.raw v(sigp) v(sign) v(senp) v(senn)
.endc
.end
