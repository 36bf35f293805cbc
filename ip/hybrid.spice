.subckt hybrid rfin thru cpl skew0 skew1 skew2 vdd vss
* BRANCH-LINE RING
* Centred at 2.435 GHz for the MIM spread. A higher centre would even out the corner S11 further but push
* the cap-low quadrature past the top of the skew range.
xl_main rfin thru coil_q10 l=2.311n $ 35.4 ohm arm
xl_side thru cpl coil_q10 l=3.186n $ 48.8 ohm arm, below 50 to balance the Q = 10 loss of the longer path
xl_back cpl isolated coil_q10 l=2.311n $ 35.4 ohm arm
xl_input isolated rfin coil_q10 l=3.186n $ 48.8 ohm arm

* ARM CAPACITORS
xc_main_in rfin vss sky130_fd_pr__cap_mim_m3_1 w=28.99 l=28.99 $ 1.85 pF less the 150 fF pad
xc_input_in rfin vss sky130_fd_pr__cap_mim_m3_1 w=25.74 l=25.74 $ 1.34 pF
xc_main_thru thru vss sky130_fd_pr__cap_mim_m3_1 w=20.99 l=20.99 $ 1.85 pF less the balun input and wire
xc_side_thru thru vss sky130_fd_pr__cap_mim_m3_1 w=25.74 l=25.74 $ 1.34 pF
xc_back_cpl cpl vss sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91 $ also less the skew bank at code 4
xc_side_cpl cpl vss sky130_fd_pr__cap_mim_m3_1 w=25.74 l=25.74 $ 1.34 pF
xc_back_iso isolated vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ largest single MIM, the rest moved to the other arm
xc_input_iso isolated vss sky130_fd_pr__cap_mim_m3_1 w=26.21 l=26.21
cw_thru thru vss 20f $ wire load estimate
cw_cpl cpl vss 20f $ wire load estimate

* ISOLATED PORT TERMINATION
xr_term1 isolated vss vss sky130_fd_pr__res_high_po w=5.73 l=2.24 $ four of about 200 ohm
xr_term2 isolated vss vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xr_term3 isolated vss vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xr_term4 isolated vss vss sky130_fd_pr__res_high_po w=5.73 l=2.24

* SKEW BIT BUFFERS
xp_skew0_bar skew0_bar skew0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_skew0_bar skew0_bar skew0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_gate0 gate0 skew0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_gate0 gate0 skew0_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_skew1_bar skew1_bar skew1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_skew1_bar skew1_bar skew1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_gate1 gate1 skew1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_gate1 gate1 skew1_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_skew2_bar skew2_bar skew2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_skew2_bar skew2_bar skew2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_gate2 gate2 skew2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_gate2 gate2 skew2_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SKEW BANK ON CPL
* Unit of 86 fF with a 10 um switch, repeated per bit; about 1.6 degrees a unit at tt.
xc_skew0 cpl bank0 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xs_skew0 bank0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ about 65 ohm on, Q near 10 with the unit
xc_skew1a cpl bank1 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xc_skew1b cpl bank1 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xs_skew1 bank1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xc_skew2a cpl bank2 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xc_skew2b cpl bank2 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xc_skew2c cpl bank2 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xc_skew2d cpl bank2 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xs_skew2 bank2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
.ends
