* pga: caysel-gain top level, three gain stages, offset loop, output buffer and bias
.include gain_stage.spice
.include gain_stage3.spice
.include dcoc.spice
.include out_buffer.spice
.include bias.spice

.subckt pga inp inn outp outn vdd vss ibias vcmo
+ s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1_8 s1_9 s1_10 s1_11 s1_12 s1_13 s1_14 s1_15
+ s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2_8 s2_9 s2_10 s2_11 s2_12 s2_13 s2_14 s2_15
+ s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 s3_8 s3_9 s3_10 s3_11 s3_12 s3_13 s3_14 s3_15

* bias and references
xbias ibias vcm1 vcm2 vref vcmo ib_gs1 ib_gs2 ib_gs3 ib_dcoc ib_buf vdd vss bias

* signal path
xs1 inp inn out1p out1n vdd vss ib_gs1 vcm1
+ s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1_8 s1_9 s1_10 s1_11 s1_12 s1_13 s1_14 s1_15  gain_stage
xs2 out1p out1n out2p out2n vdd vss ib_gs2 vcm2
+ s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2_8 s2_9 s2_10 s2_11 s2_12 s2_13 s2_14 s2_15  gain_stage
xs3 out2p out2n out3p out3n vdd vss ib_gs3 vcm2
+ s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 s3_8 s3_9 s3_10 s3_11 s3_12 s3_13 s3_14 s3_15  gain_stage3
xbuf out3p out3n outp outn vdd vss ib_buf out_buffer

* offset cancellation
xdcoc outp outn vref out1p out1n vdd vss ib_dcoc
+ s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 s3_8 s3_9 s3_10 s3_11 s3_12 s3_13 s3_14 s3_15  dcoc

* estimated wire loads
xcw_o1p out1p vss cparasitic c=40f   $ stage 1 to stage 2 and the aux drains, ~200 um
xcw_o1n out1n vss cparasitic c=40f
xcw_o2p out2p vss cparasitic c=20f   $ stage 2 to stage 3, ~100 um
xcw_o2n out2n vss cparasitic c=20f
xcw_o3p out3p vss cparasitic c=20f   $ stage 3 to the buffer, ~100 um
xcw_o3n out3n vss cparasitic c=20f
xcw_ip  inp   vss cparasitic c=30f   $ pad to stage 1, ~150 um
xcw_in  inn   vss cparasitic c=30f

.ends pga
