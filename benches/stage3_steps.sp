stage3_steps: the third gain stage, taps 0..15 at 1 mhz, at its place in the chip and loaded by the output buffer (row stage3_steps)
.param tap = 0

vdd vdd 0 {vdd}
.include ../cells/gain_stage3.spice
.include ../cells/out_buffer.spice

* references
* stage 3's place in the chip: its input at stage 2's output common mode and its own vcm, both
* vcm2 (0.6 vdd from 38 kohm, decoupled by 3.75 pf as the bias block does); 20 ua into each block
vcm2_src vcm2_src 0 {0.6*vdd}
rvcm2 vcm2_src vcm2 38k
cvcm2 vcm2 0 3.75p
ibias_dut 0 ib_dut dc 20u
ibias_buf 0 ib_buf dc 20u

* input driver at stage 2's output common mode
vdrv  drv_cm 0 {0.6*vdd}
vsig  sig 0 dc 0 ac 1
esigp drv_p drv_cm sig 0 0.5
esign drv_n drv_cm sig 0 -0.5
rsrcp drv_p inp 50 noisy=0
rsrcn drv_n inn 50 noisy=0

* tap selects through 1 kohm, one-hot from tap
vsel1 sel1_src 0 {vdd*((abs(tap - 1) < 0.5) ? 1 : 0)}
rsel1 sel1_src sel1 1k
vsel2 sel2_src 0 {vdd*((abs(tap - 2) < 0.5) ? 1 : 0)}
rsel2 sel2_src sel2 1k
vsel3 sel3_src 0 {vdd*((abs(tap - 3) < 0.5) ? 1 : 0)}
rsel3 sel3_src sel3 1k
vsel4 sel4_src 0 {vdd*((abs(tap - 4) < 0.5) ? 1 : 0)}
rsel4 sel4_src sel4 1k
vsel5 sel5_src 0 {vdd*((abs(tap - 5) < 0.5) ? 1 : 0)}
rsel5 sel5_src sel5 1k
vsel6 sel6_src 0 {vdd*((abs(tap - 6) < 0.5) ? 1 : 0)}
rsel6 sel6_src sel6 1k
vsel7 sel7_src 0 {vdd*((abs(tap - 7) < 0.5) ? 1 : 0)}
rsel7 sel7_src sel7 1k
vsel8 sel8_src 0 {vdd*((abs(tap - 8) < 0.5) ? 1 : 0)}
rsel8 sel8_src sel8 1k
vsel9 sel9_src 0 {vdd*((abs(tap - 9) < 0.5) ? 1 : 0)}
rsel9 sel9_src sel9 1k
vsel10 sel10_src 0 {vdd*((abs(tap - 10) < 0.5) ? 1 : 0)}
rsel10 sel10_src sel10 1k
vsel11 sel11_src 0 {vdd*((abs(tap - 11) < 0.5) ? 1 : 0)}
rsel11 sel11_src sel11 1k
vsel12 sel12_src 0 {vdd*((abs(tap - 12) < 0.5) ? 1 : 0)}
rsel12 sel12_src sel12 1k
vsel13 sel13_src 0 {vdd*((abs(tap - 13) < 0.5) ? 1 : 0)}
rsel13 sel13_src sel13 1k
vsel14 sel14_src 0 {vdd*((abs(tap - 14) < 0.5) ? 1 : 0)}
rsel14 sel14_src sel14 1k
vsel15 sel15_src 0 {vdd*((abs(tap - 15) < 0.5) ? 1 : 0)}
rsel15 sel15_src sel15 1k

* the stage, and the output buffer as its load into the adc's 2 pf across the pair and 0.2 pf a pin
xdut inp inn outp outn vdd 0 ib_dut vcm2 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 gain_stage3
xbuf outp outn bufp bufn vdd 0 ib_buf out_buffer
cadc bufp bufn 2p
cbufp bufp 0 0.2p
cbufn bufn 0 0.2p

.control
set appendwrite
let k = 0
while k <= 15
  alterparam tap = $&k
  reset
  ac lin 1 1e6 1e6
  write stage3_steps.raw v(inp) v(inn) v(outp) v(outn)
  let k = k + 1
end
.endc
.end
