* tap selects
* Code c sets stage 2 to min(c, 15), stage 1 to min(max(c - 15, 0), 15) and stage 3 to
* max(c - 30, 0), one-hot; thermo = 1 sets every select up to the tap instead (the unsupported
* several-high case). Each is driven through 1 kohm.
.param c2 = {min(code, 15)}
.param c1 = {min(max(code - 15, 0), 15)}
.param c3 = {max(code - 30, 0)}
vsel1_1 sel1_1_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 1) ? 1 : 0) : ((abs(c1 - 1) < 0.5) ? 1 : 0))}
rsel1_1 sel1_1_src sel1_1 1k
vsel1_2 sel1_2_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 2) ? 1 : 0) : ((abs(c1 - 2) < 0.5) ? 1 : 0))}
rsel1_2 sel1_2_src sel1_2 1k
vsel1_3 sel1_3_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 3) ? 1 : 0) : ((abs(c1 - 3) < 0.5) ? 1 : 0))}
rsel1_3 sel1_3_src sel1_3 1k
vsel1_4 sel1_4_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 4) ? 1 : 0) : ((abs(c1 - 4) < 0.5) ? 1 : 0))}
rsel1_4 sel1_4_src sel1_4 1k
vsel1_5 sel1_5_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 5) ? 1 : 0) : ((abs(c1 - 5) < 0.5) ? 1 : 0))}
rsel1_5 sel1_5_src sel1_5 1k
vsel1_6 sel1_6_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 6) ? 1 : 0) : ((abs(c1 - 6) < 0.5) ? 1 : 0))}
rsel1_6 sel1_6_src sel1_6 1k
vsel1_7 sel1_7_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 7) ? 1 : 0) : ((abs(c1 - 7) < 0.5) ? 1 : 0))}
rsel1_7 sel1_7_src sel1_7 1k
vsel1_8 sel1_8_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 8) ? 1 : 0) : ((abs(c1 - 8) < 0.5) ? 1 : 0))}
rsel1_8 sel1_8_src sel1_8 1k
vsel1_9 sel1_9_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 9) ? 1 : 0) : ((abs(c1 - 9) < 0.5) ? 1 : 0))}
rsel1_9 sel1_9_src sel1_9 1k
vsel1_10 sel1_10_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 10) ? 1 : 0) : ((abs(c1 - 10) < 0.5) ? 1 : 0))}
rsel1_10 sel1_10_src sel1_10 1k
vsel1_11 sel1_11_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 11) ? 1 : 0) : ((abs(c1 - 11) < 0.5) ? 1 : 0))}
rsel1_11 sel1_11_src sel1_11 1k
vsel1_12 sel1_12_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 12) ? 1 : 0) : ((abs(c1 - 12) < 0.5) ? 1 : 0))}
rsel1_12 sel1_12_src sel1_12 1k
vsel1_13 sel1_13_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 13) ? 1 : 0) : ((abs(c1 - 13) < 0.5) ? 1 : 0))}
rsel1_13 sel1_13_src sel1_13 1k
vsel1_14 sel1_14_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 14) ? 1 : 0) : ((abs(c1 - 14) < 0.5) ? 1 : 0))}
rsel1_14 sel1_14_src sel1_14 1k
vsel1_15 sel1_15_src 0 {vdd*((thermo > 0.5) ? ((c1 >= 15) ? 1 : 0) : ((abs(c1 - 15) < 0.5) ? 1 : 0))}
rsel1_15 sel1_15_src sel1_15 1k
vsel2_1 sel2_1_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 1) ? 1 : 0) : ((abs(c2 - 1) < 0.5) ? 1 : 0))}
rsel2_1 sel2_1_src sel2_1 1k
vsel2_2 sel2_2_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 2) ? 1 : 0) : ((abs(c2 - 2) < 0.5) ? 1 : 0))}
rsel2_2 sel2_2_src sel2_2 1k
vsel2_3 sel2_3_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 3) ? 1 : 0) : ((abs(c2 - 3) < 0.5) ? 1 : 0))}
rsel2_3 sel2_3_src sel2_3 1k
vsel2_4 sel2_4_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 4) ? 1 : 0) : ((abs(c2 - 4) < 0.5) ? 1 : 0))}
rsel2_4 sel2_4_src sel2_4 1k
vsel2_5 sel2_5_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 5) ? 1 : 0) : ((abs(c2 - 5) < 0.5) ? 1 : 0))}
rsel2_5 sel2_5_src sel2_5 1k
vsel2_6 sel2_6_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 6) ? 1 : 0) : ((abs(c2 - 6) < 0.5) ? 1 : 0))}
rsel2_6 sel2_6_src sel2_6 1k
vsel2_7 sel2_7_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 7) ? 1 : 0) : ((abs(c2 - 7) < 0.5) ? 1 : 0))}
rsel2_7 sel2_7_src sel2_7 1k
vsel2_8 sel2_8_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 8) ? 1 : 0) : ((abs(c2 - 8) < 0.5) ? 1 : 0))}
rsel2_8 sel2_8_src sel2_8 1k
vsel2_9 sel2_9_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 9) ? 1 : 0) : ((abs(c2 - 9) < 0.5) ? 1 : 0))}
rsel2_9 sel2_9_src sel2_9 1k
vsel2_10 sel2_10_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 10) ? 1 : 0) : ((abs(c2 - 10) < 0.5) ? 1 : 0))}
rsel2_10 sel2_10_src sel2_10 1k
vsel2_11 sel2_11_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 11) ? 1 : 0) : ((abs(c2 - 11) < 0.5) ? 1 : 0))}
rsel2_11 sel2_11_src sel2_11 1k
vsel2_12 sel2_12_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 12) ? 1 : 0) : ((abs(c2 - 12) < 0.5) ? 1 : 0))}
rsel2_12 sel2_12_src sel2_12 1k
vsel2_13 sel2_13_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 13) ? 1 : 0) : ((abs(c2 - 13) < 0.5) ? 1 : 0))}
rsel2_13 sel2_13_src sel2_13 1k
vsel2_14 sel2_14_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 14) ? 1 : 0) : ((abs(c2 - 14) < 0.5) ? 1 : 0))}
rsel2_14 sel2_14_src sel2_14 1k
vsel2_15 sel2_15_src 0 {vdd*((thermo > 0.5) ? ((c2 >= 15) ? 1 : 0) : ((abs(c2 - 15) < 0.5) ? 1 : 0))}
rsel2_15 sel2_15_src sel2_15 1k
vsel3_1 sel3_1_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 1) ? 1 : 0) : ((abs(c3 - 1) < 0.5) ? 1 : 0))}
rsel3_1 sel3_1_src sel3_1 1k
vsel3_2 sel3_2_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 2) ? 1 : 0) : ((abs(c3 - 2) < 0.5) ? 1 : 0))}
rsel3_2 sel3_2_src sel3_2 1k
vsel3_3 sel3_3_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 3) ? 1 : 0) : ((abs(c3 - 3) < 0.5) ? 1 : 0))}
rsel3_3 sel3_3_src sel3_3 1k
vsel3_4 sel3_4_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 4) ? 1 : 0) : ((abs(c3 - 4) < 0.5) ? 1 : 0))}
rsel3_4 sel3_4_src sel3_4 1k
vsel3_5 sel3_5_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 5) ? 1 : 0) : ((abs(c3 - 5) < 0.5) ? 1 : 0))}
rsel3_5 sel3_5_src sel3_5 1k
vsel3_6 sel3_6_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 6) ? 1 : 0) : ((abs(c3 - 6) < 0.5) ? 1 : 0))}
rsel3_6 sel3_6_src sel3_6 1k
vsel3_7 sel3_7_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 7) ? 1 : 0) : ((abs(c3 - 7) < 0.5) ? 1 : 0))}
rsel3_7 sel3_7_src sel3_7 1k
vsel3_8 sel3_8_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 8) ? 1 : 0) : ((abs(c3 - 8) < 0.5) ? 1 : 0))}
rsel3_8 sel3_8_src sel3_8 1k
vsel3_9 sel3_9_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 9) ? 1 : 0) : ((abs(c3 - 9) < 0.5) ? 1 : 0))}
rsel3_9 sel3_9_src sel3_9 1k
vsel3_10 sel3_10_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 10) ? 1 : 0) : ((abs(c3 - 10) < 0.5) ? 1 : 0))}
rsel3_10 sel3_10_src sel3_10 1k
vsel3_11 sel3_11_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 11) ? 1 : 0) : ((abs(c3 - 11) < 0.5) ? 1 : 0))}
rsel3_11 sel3_11_src sel3_11 1k
vsel3_12 sel3_12_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 12) ? 1 : 0) : ((abs(c3 - 12) < 0.5) ? 1 : 0))}
rsel3_12 sel3_12_src sel3_12 1k
vsel3_13 sel3_13_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 13) ? 1 : 0) : ((abs(c3 - 13) < 0.5) ? 1 : 0))}
rsel3_13 sel3_13_src sel3_13 1k
vsel3_14 sel3_14_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 14) ? 1 : 0) : ((abs(c3 - 14) < 0.5) ? 1 : 0))}
rsel3_14 sel3_14_src sel3_14 1k
vsel3_15 sel3_15_src 0 {vdd*((thermo > 0.5) ? ((c3 >= 15) ? 1 : 0) : ((abs(c3 - 15) < 0.5) ? 1 : 0))}
rsel3_15 sel3_15_src sel3_15 1k
