* degen_string: tapped rppd degeneration string between the two sources of the gain stage.
* One-hot select s_k shorts tap k+ to tap k- through an sg13_hv_nmos, Rd_k = 2*(seg15+..+seg_k) + Ron_k.
*
* Ports (in order):
*   sp, sn   inout  the pair's source nodes (DC at the source voltage, ~1.3 V typical); no DC
*                   current flows in the string (both ends sit at the same DC voltage)
*   s1..s15  input  static selects, 0 or vdd; gate load only (switch gates, up to ~40 fF)
*   vss      supply switch bulk and rppd substrate terminal
* Supply current: none (gates only).
* Owns (architecture, section 3 and 5): the tap ratios of the gain plan, the step budget
* 'tap solve +-0.1 dB', the Rd noise line, Ron_15 <= 3 % of Rd_15.
* Topology: sp -seg15- t15p -seg14- t14p ... t1p -inner_p- mid -inner_n- t1n ... t15n -seg15- sn.
* Tap 15 is next to the sources. Switch k joins t{k}p to t{k}n; with none on Rd_0 is the whole string.
* Sizes come from the tap solve (tap solve, iteration 2, typical, loaded stage; run folder script solve.py, 5 iterations in all):
* segment resistances per side below are solved so that G_k = 0.7 + k dB at typical on the
* loaded stage, with the simulated 1/gm and Ron (not an ideal ratio).
* Every segment is rppd w=5u (contact heads 2 x 7 ohm, rsh 260 ohm/sq) drawn as two equal series
* halves a/b, so that the layout can interleave the p and n halves in common centroid.
* Switch widths scale as 1/Rd_k: Ron_k stays about 2 % of Rd_k on every tap (Ron_15 22 ohm typical, 18 ohm cold, about 25 ohm slow scaled from an 80u run), so a Ron drift over
* corners moves all codes by nearly the same ratio and leaves the steps alone.
* Resulting Rd_15 = 1.12 kohm, Rd_0 = 8.31 kohm (typical). Gain per code: see gain_stage.spice.
* Lengths are printed to 1 nm; the layout rounds them to the 5 nm grid and the solve is rerun.
* Junction areas: as/ad/ps/pd left at 0, the kit computes them from w and ng.
* Layout: segments and halves in common centroid (p/n interleaved), dummy ends on the array;
* all segments the same width so that the contact-head share tracks; switches beside their taps.

.subckt degen_string sp sn s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vss

* outer segments, p side (source end first); each a/b half = half the segment
xrseg15pa sp seg15p_ab vss rppd w=5u l=5.007u b=0 $ half of 548.1 ohm (solved), l for 274.0 ohm
xrseg15pb seg15p_ab t15p vss rppd w=5u l=5.007u b=0 $ second half, equal to the first
xrseg14pa t15p seg14p_ab vss rppd w=5u l=0.617u b=0 $ half of 92.1 ohm (solved), l for 46.1 ohm
xrseg14pb seg14p_ab t14p vss rppd w=5u l=0.617u b=0 $ second half, equal to the first
xrseg13pa t14p seg13p_ab vss rppd w=5u l=0.725u b=0 $ half of 103.3 ohm (solved), l for 51.6 ohm
xrseg13pb seg13p_ab t13p vss rppd w=5u l=0.725u b=0 $ second half, equal to the first
xrseg12pa t13p seg12p_ab vss rppd w=5u l=0.848u b=0 $ half of 116.1 ohm (solved), l for 58.1 ohm
xrseg12pb seg12p_ab t12p vss rppd w=5u l=0.848u b=0 $ second half, equal to the first
xrseg11pa t12p seg11p_ab vss rppd w=5u l=0.984u b=0 $ half of 130.2 ohm (solved), l for 65.1 ohm
xrseg11pb seg11p_ab t11p vss rppd w=5u l=0.984u b=0 $ second half, equal to the first
xrseg10pa t11p seg10p_ab vss rppd w=5u l=1.140u b=0 $ half of 146.4 ohm (solved), l for 73.2 ohm
xrseg10pb seg10p_ab t10p vss rppd w=5u l=1.140u b=0 $ second half, equal to the first
xrseg9pa t10p seg9p_ab vss rppd w=5u l=1.312u b=0 $ half of 164.3 ohm (solved), l for 82.2 ohm
xrseg9pb seg9p_ab t9p vss rppd w=5u l=1.312u b=0 $ second half, equal to the first
xrseg8pa t9p seg8p_ab vss rppd w=5u l=1.507u b=0 $ half of 184.5 ohm (solved), l for 92.3 ohm
xrseg8pb seg8p_ab t8p vss rppd w=5u l=1.507u b=0 $ second half, equal to the first
xrseg7pa t8p seg7p_ab vss rppd w=5u l=1.729u b=0 $ half of 207.6 ohm (solved), l for 103.8 ohm
xrseg7pb seg7p_ab t7p vss rppd w=5u l=1.729u b=0 $ second half, equal to the first
xrseg6pa t7p seg6p_ab vss rppd w=5u l=1.966u b=0 $ half of 232.3 ohm (solved), l for 116.1 ohm
xrseg6pb seg6p_ab t6p vss rppd w=5u l=1.966u b=0 $ second half, equal to the first
xrseg5pa t6p seg5p_ab vss rppd w=5u l=2.263u b=0 $ half of 263.0 ohm (solved), l for 131.5 ohm
xrseg5pb seg5p_ab t5p vss rppd w=5u l=2.263u b=0 $ second half, equal to the first
xrseg4pa t5p seg4p_ab vss rppd w=5u l=2.554u b=0 $ half of 293.3 ohm (solved), l for 146.6 ohm
xrseg4pb seg4p_ab t4p vss rppd w=5u l=2.554u b=0 $ second half, equal to the first
xrseg3pa t4p seg3p_ab vss rppd w=5u l=2.917u b=0 $ half of 331.0 ohm (solved), l for 165.5 ohm
xrseg3pb seg3p_ab t3p vss rppd w=5u l=2.917u b=0 $ second half, equal to the first
xrseg2pa t3p seg2p_ab vss rppd w=5u l=3.337u b=0 $ half of 374.7 ohm (solved), l for 187.3 ohm
xrseg2pb seg2p_ab t2p vss rppd w=5u l=3.337u b=0 $ second half, equal to the first
xrseg1pa t2p seg1p_ab vss rppd w=5u l=3.775u b=0 $ half of 420.2 ohm (solved), l for 210.1 ohm
xrseg1pb seg1p_ab t1p vss rppd w=5u l=3.775u b=0 $ second half, equal to the first
xrinnerpa t1p innerp_ab vss rppd w=5u l=5.001u b=0 $ half of 547.5 ohm (solved), l for 273.7 ohm
xrinnerpb innerp_ab mid vss rppd w=5u l=5.001u b=0 $ second half, equal to the first

* outer segments, n side (mirror of the p side)
xrseg15na sn seg15n_ab vss rppd w=5u l=5.007u b=0 $ half of 548.1 ohm (solved), l for 274.0 ohm
xrseg15nb seg15n_ab t15n vss rppd w=5u l=5.007u b=0 $ second half, equal to the first
xrseg14na t15n seg14n_ab vss rppd w=5u l=0.617u b=0 $ half of 92.1 ohm (solved), l for 46.1 ohm
xrseg14nb seg14n_ab t14n vss rppd w=5u l=0.617u b=0 $ second half, equal to the first
xrseg13na t14n seg13n_ab vss rppd w=5u l=0.725u b=0 $ half of 103.3 ohm (solved), l for 51.6 ohm
xrseg13nb seg13n_ab t13n vss rppd w=5u l=0.725u b=0 $ second half, equal to the first
xrseg12na t13n seg12n_ab vss rppd w=5u l=0.848u b=0 $ half of 116.1 ohm (solved), l for 58.1 ohm
xrseg12nb seg12n_ab t12n vss rppd w=5u l=0.848u b=0 $ second half, equal to the first
xrseg11na t12n seg11n_ab vss rppd w=5u l=0.984u b=0 $ half of 130.2 ohm (solved), l for 65.1 ohm
xrseg11nb seg11n_ab t11n vss rppd w=5u l=0.984u b=0 $ second half, equal to the first
xrseg10na t11n seg10n_ab vss rppd w=5u l=1.140u b=0 $ half of 146.4 ohm (solved), l for 73.2 ohm
xrseg10nb seg10n_ab t10n vss rppd w=5u l=1.140u b=0 $ second half, equal to the first
xrseg9na t10n seg9n_ab vss rppd w=5u l=1.312u b=0 $ half of 164.3 ohm (solved), l for 82.2 ohm
xrseg9nb seg9n_ab t9n vss rppd w=5u l=1.312u b=0 $ second half, equal to the first
xrseg8na t9n seg8n_ab vss rppd w=5u l=1.507u b=0 $ half of 184.5 ohm (solved), l for 92.3 ohm
xrseg8nb seg8n_ab t8n vss rppd w=5u l=1.507u b=0 $ second half, equal to the first
xrseg7na t8n seg7n_ab vss rppd w=5u l=1.729u b=0 $ half of 207.6 ohm (solved), l for 103.8 ohm
xrseg7nb seg7n_ab t7n vss rppd w=5u l=1.729u b=0 $ second half, equal to the first
xrseg6na t7n seg6n_ab vss rppd w=5u l=1.966u b=0 $ half of 232.3 ohm (solved), l for 116.1 ohm
xrseg6nb seg6n_ab t6n vss rppd w=5u l=1.966u b=0 $ second half, equal to the first
xrseg5na t6n seg5n_ab vss rppd w=5u l=2.263u b=0 $ half of 263.0 ohm (solved), l for 131.5 ohm
xrseg5nb seg5n_ab t5n vss rppd w=5u l=2.263u b=0 $ second half, equal to the first
xrseg4na t5n seg4n_ab vss rppd w=5u l=2.554u b=0 $ half of 293.3 ohm (solved), l for 146.6 ohm
xrseg4nb seg4n_ab t4n vss rppd w=5u l=2.554u b=0 $ second half, equal to the first
xrseg3na t4n seg3n_ab vss rppd w=5u l=2.917u b=0 $ half of 331.0 ohm (solved), l for 165.5 ohm
xrseg3nb seg3n_ab t3n vss rppd w=5u l=2.917u b=0 $ second half, equal to the first
xrseg2na t3n seg2n_ab vss rppd w=5u l=3.337u b=0 $ half of 374.7 ohm (solved), l for 187.3 ohm
xrseg2nb seg2n_ab t2n vss rppd w=5u l=3.337u b=0 $ second half, equal to the first
xrseg1na t2n seg1n_ab vss rppd w=5u l=3.775u b=0 $ half of 420.2 ohm (solved), l for 210.1 ohm
xrseg1nb seg1n_ab t1n vss rppd w=5u l=3.775u b=0 $ second half, equal to the first
xrinnerna t1n innern_ab vss rppd w=5u l=5.001u b=0 $ half of 547.5 ohm (solved), l for 273.7 ohm
xrinnernb innern_ab mid vss rppd w=5u l=5.001u b=0 $ second half, equal to the first

* tap switches: gate = s_k (vdd on), channel at the source voltage; widths ~1/Rd_k
xsw15 t15p s15 t15n vss sg13_hv_nmos w=114u l=0.45u ng=11 $ Ron_15 about 2 % of Rd_15 at typical (2.5 kohm*um at Vgs 2 V)
xsw14 t14p s14 t14n vss sg13_hv_nmos w=98u l=0.45u ng=10 $ Ron_14 about 2 % of Rd_14 at typical (2.5 kohm*um at Vgs 2 V)
xsw13 t13p s13 t13n vss sg13_hv_nmos w=84u l=0.45u ng=8 $ Ron_13 about 2 % of Rd_13 at typical (2.5 kohm*um at Vgs 2 V)
xsw12 t12p s12 t12n vss sg13_hv_nmos w=73u l=0.45u ng=7 $ Ron_12 about 2 % of Rd_12 at typical (2.5 kohm*um at Vgs 2 V)
xsw11 t11p s11 t11n vss sg13_hv_nmos w=63u l=0.45u ng=6 $ Ron_11 about 2 % of Rd_11 at typical (2.5 kohm*um at Vgs 2 V)
xsw10 t10p s10 t10n vss sg13_hv_nmos w=55u l=0.45u ng=6 $ Ron_10 about 2 % of Rd_10 at typical (2.5 kohm*um at Vgs 2 V)
xsw9 t9p s9 t9n vss sg13_hv_nmos w=48u l=0.45u ng=5 $ Ron_9 about 2 % of Rd_9 at typical (2.5 kohm*um at Vgs 2 V)
xsw8 t8p s8 t8n vss sg13_hv_nmos w=42u l=0.45u ng=4 $ Ron_8 about 2 % of Rd_8 at typical (2.5 kohm*um at Vgs 2 V)
xsw7 t7p s7 t7n vss sg13_hv_nmos w=37u l=0.45u ng=4 $ Ron_7 about 2 % of Rd_7 at typical (2.5 kohm*um at Vgs 2 V)
xsw6 t6p s6 t6n vss sg13_hv_nmos w=32u l=0.45u ng=3 $ Ron_6 about 2 % of Rd_6 at typical (2.5 kohm*um at Vgs 2 V)
xsw5 t5p s5 t5n vss sg13_hv_nmos w=29u l=0.45u ng=3 $ Ron_5 about 2 % of Rd_5 at typical (2.5 kohm*um at Vgs 2 V)
xsw4 t4p s4 t4n vss sg13_hv_nmos w=25u l=0.45u ng=2 $ Ron_4 about 2 % of Rd_4 at typical (2.5 kohm*um at Vgs 2 V)
xsw3 t3p s3 t3n vss sg13_hv_nmos w=22u l=0.45u ng=2 $ Ron_3 about 2 % of Rd_3 at typical (2.5 kohm*um at Vgs 2 V)
xsw2 t2p s2 t2n vss sg13_hv_nmos w=20u l=0.45u ng=2 $ Ron_2 about 2 % of Rd_2 at typical (2.5 kohm*um at Vgs 2 V)
xsw1 t1p s1 t1n vss sg13_hv_nmos w=17u l=0.45u ng=2 $ Ron_1 about 2 % of Rd_1 at typical (2.5 kohm*um at Vgs 2 V)

.ends degen_string
