* degen_string3: the third stage's tapped rppd degeneration string between the pair's sources, one-hot tap switches
.subckt degen_string3 sp sn s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vss

* p side, source end first
xrseg15pa sp seg15p_ab vss rppd w=3u l=7.190u b=0 $ 1288.0 ohm a segment, solved on the chain at codes 30..45 (make taps); halves a/b side by side in the p row, the n halves facing them
xrseg15pb seg15p_ab t15p vss rppd w=3u l=7.190u b=0
xrseg14pa t15p seg14p_ab vss rppd w=3u l=0.855u b=0 $ 194.3 ohm
xrseg14pb seg14p_ab t14p vss rppd w=3u l=0.855u b=0
xrseg13pa t14p seg13p_ab vss rppd w=3u l=0.995u b=0 $ 218.4 ohm
xrseg13pb seg13p_ab t13p vss rppd w=3u l=0.995u b=0
xrseg12pa t13p seg12p_ab vss rppd w=3u l=1.150u b=0 $ 245.2 ohm
xrseg12pb seg12p_ab t12p vss rppd w=3u l=1.150u b=0
xrseg11pa t12p seg11p_ab vss rppd w=3u l=1.330u b=0 $ 276.3 ohm
xrseg11pb seg11p_ab t11p vss rppd w=3u l=1.330u b=0
xrseg10pa t11p seg10p_ab vss rppd w=3u l=1.535u b=0 $ 311.7 ohm
xrseg10pb seg10p_ab t10p vss rppd w=3u l=1.535u b=0
xrseg9pa t10p seg9p_ab vss rppd w=3u l=1.760u b=0 $ 350.5 ohm
xrseg9pb seg9p_ab t9p vss rppd w=3u l=1.760u b=0
xrseg8pa t9p seg8p_ab vss rppd w=3u l=2.020u b=0 $ 395.4 ohm
xrseg8pb seg8p_ab t8p vss rppd w=3u l=2.020u b=0
xrseg7pa t8p seg7p_ab vss rppd w=3u l=2.320u b=0 $ 447.2 ohm
xrseg7pb seg7p_ab t7p vss rppd w=3u l=2.320u b=0
xrseg6pa t7p seg6p_ab vss rppd w=3u l=2.645u b=0 $ 503.3 ohm
xrseg6pb seg6p_ab t6p vss rppd w=3u l=2.645u b=0
xrseg5pa t6p seg5p_ab vss rppd w=3u l=3.035u b=0 $ 570.6 ohm
xrseg5pb seg5p_ab t5p vss rppd w=3u l=3.035u b=0
xrseg4pa t5p seg4p_ab vss rppd w=3u l=3.440u b=0 $ 640.6 ohm
xrseg4pb seg4p_ab t4p vss rppd w=3u l=3.440u b=0
xrseg3pa t4p seg3p_ab vss rppd w=3u l=3.940u b=0 $ 726.9 ohm
xrseg3pb seg3p_ab t3p vss rppd w=3u l=3.940u b=0
xrseg2pa t3p seg2p_ab vss rppd w=3u l=4.520u b=0 $ 827.0 ohm
xrseg2pb seg2p_ab t2p vss rppd w=3u l=4.520u b=0
xrseg1pa t2p seg1p_ab vss rppd w=3u l=5.125u b=0 $ 931.5 ohm
xrseg1pb seg1p_ab t1p vss rppd w=3u l=5.125u b=0
xrinnerpa t1p innerp_ab vss rppd w=3u l=6.430u b=0 $ 1156.8 ohm
xrinnerpb innerp_ab mid vss rppd w=3u l=6.430u b=0

* n side
xrseg15na sn seg15n_ab vss rppd w=3u l=7.190u b=0
xrseg15nb seg15n_ab t15n vss rppd w=3u l=7.190u b=0
xrseg14na t15n seg14n_ab vss rppd w=3u l=0.855u b=0
xrseg14nb seg14n_ab t14n vss rppd w=3u l=0.855u b=0
xrseg13na t14n seg13n_ab vss rppd w=3u l=0.995u b=0
xrseg13nb seg13n_ab t13n vss rppd w=3u l=0.995u b=0
xrseg12na t13n seg12n_ab vss rppd w=3u l=1.150u b=0
xrseg12nb seg12n_ab t12n vss rppd w=3u l=1.150u b=0
xrseg11na t12n seg11n_ab vss rppd w=3u l=1.330u b=0
xrseg11nb seg11n_ab t11n vss rppd w=3u l=1.330u b=0
xrseg10na t11n seg10n_ab vss rppd w=3u l=1.535u b=0
xrseg10nb seg10n_ab t10n vss rppd w=3u l=1.535u b=0
xrseg9na t10n seg9n_ab vss rppd w=3u l=1.760u b=0
xrseg9nb seg9n_ab t9n vss rppd w=3u l=1.760u b=0
xrseg8na t9n seg8n_ab vss rppd w=3u l=2.020u b=0
xrseg8nb seg8n_ab t8n vss rppd w=3u l=2.020u b=0
xrseg7na t8n seg7n_ab vss rppd w=3u l=2.320u b=0
xrseg7nb seg7n_ab t7n vss rppd w=3u l=2.320u b=0
xrseg6na t7n seg6n_ab vss rppd w=3u l=2.645u b=0
xrseg6nb seg6n_ab t6n vss rppd w=3u l=2.645u b=0
xrseg5na t6n seg5n_ab vss rppd w=3u l=3.035u b=0
xrseg5nb seg5n_ab t5n vss rppd w=3u l=3.035u b=0
xrseg4na t5n seg4n_ab vss rppd w=3u l=3.440u b=0
xrseg4nb seg4n_ab t4n vss rppd w=3u l=3.440u b=0
xrseg3na t4n seg3n_ab vss rppd w=3u l=3.940u b=0
xrseg3nb seg3n_ab t3n vss rppd w=3u l=3.940u b=0
xrseg2na t3n seg2n_ab vss rppd w=3u l=4.520u b=0
xrseg2nb seg2n_ab t2n vss rppd w=3u l=4.520u b=0
xrseg1na t2n seg1n_ab vss rppd w=3u l=5.125u b=0
xrseg1nb seg1n_ab t1n vss rppd w=3u l=5.125u b=0
xrinnerna t1n innern_ab vss rppd w=3u l=6.430u b=0
xrinnernb innern_ab mid vss rppd w=3u l=6.430u b=0

* tap switches
xsw15 t15p s15 t15n vss sg13_hv_nmos w=74u l=0.45u ng=7 $ ron ~34 ohm, 1.3 % of rd_15 (2.5 kohm*um at vgs 2 v): w goes as 1/rd_k
xsw14 t14p s14 t14n vss sg13_hv_nmos w=63u l=0.45u ng=6
xsw13 t13p s13 t13n vss sg13_hv_nmos w=55u l=0.45u ng=6
xsw12 t12p s12 t12n vss sg13_hv_nmos w=47u l=0.45u ng=5
xsw11 t11p s11 t11n vss sg13_hv_nmos w=41u l=0.45u ng=4
xsw10 t10p s10 t10n vss sg13_hv_nmos w=36u l=0.45u ng=4
xsw9 t9p s9 t9n vss sg13_hv_nmos w=31u l=0.45u ng=3
xsw8 t8p s8 t8n vss sg13_hv_nmos w=27u l=0.45u ng=3
xsw7 t7p s7 t7n vss sg13_hv_nmos w=24u l=0.45u ng=2
xsw6 t6p s6 t6n vss sg13_hv_nmos w=21u l=0.45u ng=2
xsw5 t5p s5 t5n vss sg13_hv_nmos w=19u l=0.45u ng=2
xsw4 t4p s4 t4n vss sg13_hv_nmos w=16u l=0.45u ng=2
xsw3 t3p s3 t3n vss sg13_hv_nmos w=14u l=0.45u ng=1
xsw2 t2p s2 t2n vss sg13_hv_nmos w=13u l=0.45u ng=1
xsw1 t1p s1 t1n vss sg13_hv_nmos w=11u l=0.45u ng=1

.ends degen_string3
