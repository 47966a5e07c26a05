* fixture.inc: what every bench of pga puts around the chip (architecture, sections 2 and 6)
*
* The including deck gives the supply node `vdd` (from {vdd}) and the 20 uA into `ibias`,
* and defines these parameters:
*   code    gain code 0..30 (the 30 selects come from it, lib/selects.inc)
*   thermo  0: one-hot selects (the supported coding); 1: thermometer selects (DR7 run)
*   vid_dc  differential DC at the input, V (0 unless the bench says otherwise)
*   acmag   AC magnitude of the differential input for .ac and .noise (1 or 0)
*   vamp    peak differential amplitude of the input sine for .tran, V
*   fin     frequency of the input sine, Hz
*
* Input driver: the system's driver takes its common mode from the chip's VCMO (a unity
* buffer of vcmo, which draws no current from it) and drives inp/inn through 2 x 50 ohm.
* One source `vsig` carries the whole differential signal: inp - inn = v(sig) at the
* driver, so .noise referred to vsig is the input-referred noise of the chip. The two
* 50 ohm resistors are noiseless (noisy=0): their own noise is taken out of .noise.
* Output load: the ADC, 2 pF across the pair plus 0.2 pF per pin to vss.

* input driver
ecm   drv_cm 0 vcmo 0 1
vsig  sig 0 dc {vid_dc} ac {acmag} sin({vid_dc} {vamp} {fin})
esigp drv_p drv_cm sig 0 0.5
esign drv_n drv_cm sig 0 -0.5
rsrcp drv_p inp 50 noisy=0
rsrcn drv_n inn 50 noisy=0

* ADC load
cadc   outp outn 2p
cpinp  outp 0 0.2p
cpinn  outn 0 0.2p

* the 30 tap selects from `code`
.include selects.inc

* the chip
xdut inp inn outp outn vdd 0 ibias vcmo
+ sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9 sel1_10 sel1_11 sel1_12 sel1_13 sel1_14 sel1_15
+ sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 sel2_7 sel2_8 sel2_9 sel2_10 sel2_11 sel2_12 sel2_13 sel2_14 sel2_15
+ pga
