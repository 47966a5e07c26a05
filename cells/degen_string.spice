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
* Sizes come from the tap solve (tap solve, iteration 3, typical, loaded stage):
* segment resistances per side below are solved so that G_k = 0.7 + k dB at typical on the
* loaded stage, with the simulated 1/gm and Ron (not an ideal ratio).
* Every segment is rppd w=5u (contact heads 2 x 7 ohm, rsh 260 ohm/sq) drawn as two equal series
* halves a/b, so that the layout can interleave the p and n halves in common centroid.
* Switch widths scale as 1/Rd_k: Ron_k stays about 1 % of Rd_k on every tap, so a Ron drift over
* corners moves all codes by nearly the same ratio and leaves the steps alone.
* Revision B: switches twice the first cut's width (Ron about 1 % instead of 2 %): Ron_15 11 ohm typical,
* 9 ohm cold (revision B schematic run, cold headroom bench); hot, Ron rises ~50 % and at 2 % that cost
* 0.06 dB at tap 15. Taps re-solved on the revision B stage (run folder script solve.py, 3 iterations).
* Resulting Rd_15 = 1.13 kohm, Rd_0 = 8.44 kohm (typical, without Ron). Gain per code: see gain_stage.spice.
* Lengths are printed to 1 nm; the layout rounds them to the 5 nm grid and the solve is rerun.
* Planted-fault patch (switch gates of xsw7/xsw8 swapped) edits the xswK lines by context: keep their form.
* Junction areas: as/ad/ps/pd left at 0, the kit computes them from w and ng.
* Layout: segments and halves in common centroid (p/n interleaved), dummy ends on the array;
* all segments the same width so that the contact-head share tracks; switches beside their taps.

.subckt degen_string sp sn s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vss

* outer segments, p side (source end first); each a/b half = half the segment
xrseg15pa sp seg15p_ab vss rppd w=5u l=5.156u b=0 $ half of 563.6 ohm (solved), l for 281.8 ohm
xrseg15pb seg15p_ab t15p vss rppd w=5u l=5.156u b=0 $ second half, equal to the first
xrseg14pa t15p seg14p_ab vss rppd w=5u l=0.640u b=0 $ half of 94.5 ohm (solved), l for 47.2 ohm
xrseg14pb seg14p_ab t14p vss rppd w=5u l=0.640u b=0 $ second half, equal to the first
xrseg13pa t14p seg13p_ab vss rppd w=5u l=0.752u b=0 $ half of 106.1 ohm (solved), l for 53.0 ohm
xrseg13pb seg13p_ab t13p vss rppd w=5u l=0.752u b=0 $ second half, equal to the first
xrseg12pa t13p seg12p_ab vss rppd w=5u l=0.877u b=0 $ half of 119.1 ohm (solved), l for 59.5 ohm
xrseg12pb seg12p_ab t12p vss rppd w=5u l=0.877u b=0 $ second half, equal to the first
xrseg11pa t12p seg11p_ab vss rppd w=5u l=1.018u b=0 $ half of 133.7 ohm (solved), l for 66.9 ohm
xrseg11pb seg11p_ab t11p vss rppd w=5u l=1.018u b=0 $ second half, equal to the first
xrseg10pa t11p seg10p_ab vss rppd w=5u l=1.176u b=0 $ half of 150.2 ohm (solved), l for 75.1 ohm
xrseg10pb seg10p_ab t10p vss rppd w=5u l=1.176u b=0 $ second half, equal to the first
xrseg9pa t10p seg9p_ab vss rppd w=5u l=1.355u b=0 $ half of 168.8 ohm (solved), l for 84.4 ohm
xrseg9pb seg9p_ab t9p vss rppd w=5u l=1.355u b=0 $ second half, equal to the first
xrseg8pa t9p seg8p_ab vss rppd w=5u l=1.554u b=0 $ half of 189.4 ohm (solved), l for 94.7 ohm
xrseg8pb seg8p_ab t8p vss rppd w=5u l=1.554u b=0 $ second half, equal to the first
xrseg7pa t8p seg7p_ab vss rppd w=5u l=1.779u b=0 $ half of 212.8 ohm (solved), l for 106.4 ohm
xrseg7pb seg7p_ab t7p vss rppd w=5u l=1.779u b=0 $ second half, equal to the first
xrseg6pa t7p seg6p_ab vss rppd w=5u l=2.030u b=0 $ half of 238.9 ohm (solved), l for 119.4 ohm
xrseg6pb seg6p_ab t6p vss rppd w=5u l=2.030u b=0 $ second half, equal to the first
xrseg5pa t6p seg5p_ab vss rppd w=5u l=2.318u b=0 $ half of 268.8 ohm (solved), l for 134.4 ohm
xrseg5pb seg5p_ab t5p vss rppd w=5u l=2.318u b=0 $ second half, equal to the first
xrseg4pa t5p seg4p_ab vss rppd w=5u l=2.635u b=0 $ half of 301.7 ohm (solved), l for 150.8 ohm
xrseg4pb seg4p_ab t4p vss rppd w=5u l=2.635u b=0 $ second half, equal to the first
xrseg3pa t4p seg3p_ab vss rppd w=5u l=2.996u b=0 $ half of 339.2 ohm (solved), l for 169.6 ohm
xrseg3pb seg3p_ab t3p vss rppd w=5u l=2.996u b=0 $ second half, equal to the first
xrseg2pa t3p seg2p_ab vss rppd w=5u l=3.405u b=0 $ half of 381.7 ohm (solved), l for 190.9 ohm
xrseg2pb seg2p_ab t2p vss rppd w=5u l=3.405u b=0 $ second half, equal to the first
xrseg1pa t2p seg1p_ab vss rppd w=5u l=3.875u b=0 $ half of 430.5 ohm (solved), l for 215.2 ohm
xrseg1pb seg1p_ab t1p vss rppd w=5u l=3.875u b=0 $ second half, equal to the first
xrinnerpa t1p innerp_ab vss rppd w=5u l=4.771u b=0 $ half of 523.5 ohm (solved), l for 261.8 ohm
xrinnerpb innerp_ab mid vss rppd w=5u l=4.771u b=0 $ second half, equal to the first

* outer segments, n side (mirror of the p side)
xrseg15na sn seg15n_ab vss rppd w=5u l=5.156u b=0 $ half of 563.6 ohm (solved), l for 281.8 ohm
xrseg15nb seg15n_ab t15n vss rppd w=5u l=5.156u b=0 $ second half, equal to the first
xrseg14na t15n seg14n_ab vss rppd w=5u l=0.640u b=0 $ half of 94.5 ohm (solved), l for 47.2 ohm
xrseg14nb seg14n_ab t14n vss rppd w=5u l=0.640u b=0 $ second half, equal to the first
xrseg13na t14n seg13n_ab vss rppd w=5u l=0.752u b=0 $ half of 106.1 ohm (solved), l for 53.0 ohm
xrseg13nb seg13n_ab t13n vss rppd w=5u l=0.752u b=0 $ second half, equal to the first
xrseg12na t13n seg12n_ab vss rppd w=5u l=0.877u b=0 $ half of 119.1 ohm (solved), l for 59.5 ohm
xrseg12nb seg12n_ab t12n vss rppd w=5u l=0.877u b=0 $ second half, equal to the first
xrseg11na t12n seg11n_ab vss rppd w=5u l=1.018u b=0 $ half of 133.7 ohm (solved), l for 66.9 ohm
xrseg11nb seg11n_ab t11n vss rppd w=5u l=1.018u b=0 $ second half, equal to the first
xrseg10na t11n seg10n_ab vss rppd w=5u l=1.176u b=0 $ half of 150.2 ohm (solved), l for 75.1 ohm
xrseg10nb seg10n_ab t10n vss rppd w=5u l=1.176u b=0 $ second half, equal to the first
xrseg9na t10n seg9n_ab vss rppd w=5u l=1.355u b=0 $ half of 168.8 ohm (solved), l for 84.4 ohm
xrseg9nb seg9n_ab t9n vss rppd w=5u l=1.355u b=0 $ second half, equal to the first
xrseg8na t9n seg8n_ab vss rppd w=5u l=1.554u b=0 $ half of 189.4 ohm (solved), l for 94.7 ohm
xrseg8nb seg8n_ab t8n vss rppd w=5u l=1.554u b=0 $ second half, equal to the first
xrseg7na t8n seg7n_ab vss rppd w=5u l=1.779u b=0 $ half of 212.8 ohm (solved), l for 106.4 ohm
xrseg7nb seg7n_ab t7n vss rppd w=5u l=1.779u b=0 $ second half, equal to the first
xrseg6na t7n seg6n_ab vss rppd w=5u l=2.030u b=0 $ half of 238.9 ohm (solved), l for 119.4 ohm
xrseg6nb seg6n_ab t6n vss rppd w=5u l=2.030u b=0 $ second half, equal to the first
xrseg5na t6n seg5n_ab vss rppd w=5u l=2.318u b=0 $ half of 268.8 ohm (solved), l for 134.4 ohm
xrseg5nb seg5n_ab t5n vss rppd w=5u l=2.318u b=0 $ second half, equal to the first
xrseg4na t5n seg4n_ab vss rppd w=5u l=2.635u b=0 $ half of 301.7 ohm (solved), l for 150.8 ohm
xrseg4nb seg4n_ab t4n vss rppd w=5u l=2.635u b=0 $ second half, equal to the first
xrseg3na t4n seg3n_ab vss rppd w=5u l=2.996u b=0 $ half of 339.2 ohm (solved), l for 169.6 ohm
xrseg3nb seg3n_ab t3n vss rppd w=5u l=2.996u b=0 $ second half, equal to the first
xrseg2na t3n seg2n_ab vss rppd w=5u l=3.405u b=0 $ half of 381.7 ohm (solved), l for 190.9 ohm
xrseg2nb seg2n_ab t2n vss rppd w=5u l=3.405u b=0 $ second half, equal to the first
xrseg1na t2n seg1n_ab vss rppd w=5u l=3.875u b=0 $ half of 430.5 ohm (solved), l for 215.2 ohm
xrseg1nb seg1n_ab t1n vss rppd w=5u l=3.875u b=0 $ second half, equal to the first
xrinnerna t1n innern_ab vss rppd w=5u l=4.771u b=0 $ half of 523.5 ohm (solved), l for 261.8 ohm
xrinnernb innern_ab mid vss rppd w=5u l=4.771u b=0 $ second half, equal to the first

* tap switches: gate = s_k (vdd on), channel at the source voltage; widths ~1/Rd_k
xsw15 t15p s15 t15n vss sg13_hv_nmos w=222u l=0.45u ng=22 $ Ron_15 about 1 % of Rd_15 at typical (2.5 kohm*um at Vgs 2 V)
xsw14 t14p s14 t14n vss sg13_hv_nmos w=190u l=0.45u ng=19 $ Ron_14 about 1 % of Rd_14 at typical (2.5 kohm*um at Vgs 2 V)
xsw13 t13p s13 t13n vss sg13_hv_nmos w=164u l=0.45u ng=16 $ Ron_13 about 1 % of Rd_13 at typical (2.5 kohm*um at Vgs 2 V)
xsw12 t12p s12 t12n vss sg13_hv_nmos w=142u l=0.45u ng=14 $ Ron_12 about 1 % of Rd_12 at typical (2.5 kohm*um at Vgs 2 V)
xsw11 t11p s11 t11n vss sg13_hv_nmos w=123u l=0.45u ng=12 $ Ron_11 about 1 % of Rd_11 at typical (2.5 kohm*um at Vgs 2 V)
xsw10 t10p s10 t10n vss sg13_hv_nmos w=107u l=0.45u ng=11 $ Ron_10 about 1 % of Rd_10 at typical (2.5 kohm*um at Vgs 2 V)
xsw9 t9p s9 t9n vss sg13_hv_nmos w=94u l=0.45u ng=9 $ Ron_9 about 1 % of Rd_9 at typical (2.5 kohm*um at Vgs 2 V)
xsw8 t8p s8 t8n vss sg13_hv_nmos w=82u l=0.45u ng=8 $ Ron_8 about 1 % of Rd_8 at typical (2.5 kohm*um at Vgs 2 V)
xsw7 t7p s7 t7n vss sg13_hv_nmos w=72u l=0.45u ng=7 $ Ron_7 about 1 % of Rd_7 at typical (2.5 kohm*um at Vgs 2 V)
xsw6 t6p s6 t6n vss sg13_hv_nmos w=63u l=0.45u ng=6 $ Ron_6 about 1 % of Rd_6 at typical (2.5 kohm*um at Vgs 2 V)
xsw5 t5p s5 t5n vss sg13_hv_nmos w=56u l=0.45u ng=6 $ Ron_5 about 1 % of Rd_5 at typical (2.5 kohm*um at Vgs 2 V)
xsw4 t4p s4 t4n vss sg13_hv_nmos w=49u l=0.45u ng=5 $ Ron_4 about 1 % of Rd_4 at typical (2.5 kohm*um at Vgs 2 V)
xsw3 t3p s3 t3n vss sg13_hv_nmos w=43u l=0.45u ng=4 $ Ron_3 about 1 % of Rd_3 at typical (2.5 kohm*um at Vgs 2 V)
xsw2 t2p s2 t2n vss sg13_hv_nmos w=38u l=0.45u ng=4 $ Ron_2 about 1 % of Rd_2 at typical (2.5 kohm*um at Vgs 2 V)
xsw1 t1p s1 t1n vss sg13_hv_nmos w=34u l=0.45u ng=3 $ Ron_1 about 1 % of Rd_1 at typical (2.5 kohm*um at Vgs 2 V)

.ends degen_string
