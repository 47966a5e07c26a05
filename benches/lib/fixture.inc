* input driver
* The driver takes its common mode from vcmo without loading it; vsig alone carries inp - inn, so
* .noise referred to it is the chip's input noise, and the noiseless 50 ohm leave their own out.
* vcm_shift moves the input common mode off vcmo (0 but for the headroom crossing).
ecm   drv_cm0 0 vcmo 0 1
vcms  drv_cm drv_cm0 {vcm_shift}
vsig  sig 0 dc {vid_dc} ac {acmag} sin({vid_dc} {vamp} {fin})
esigp drv_p drv_cm sig 0 0.5
esign drv_n drv_cm sig 0 -0.5
rsrcp drv_p inp 50 noisy=0
rsrcn drv_n inn 50 noisy=0

* ADC load
cadc   outp outn 2p
cpinp  outp 0 0.2p
cpinn  outn 0 0.2p

* the 45 tap selects from `code`
.include selects.inc

* the chip
xdut inp inn outp outn vdd 0 ibias vcmo
+ sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9 sel1_10 sel1_11 sel1_12 sel1_13 sel1_14 sel1_15
+ sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 sel2_7 sel2_8 sel2_9 sel2_10 sel2_11 sel2_12 sel2_13 sel2_14 sel2_15
+ sel3_1 sel3_2 sel3_3 sel3_4 sel3_5 sel3_6 sel3_7 sel3_8 sel3_9 sel3_10 sel3_11 sel3_12 sel3_13 sel3_14 sel3_15
+ pga
