.subckt hybrid rfin thru cpl skew0 skew1 skew2 vdd vss
* BRANCH-LINE RING
* Centred at 2.50 GHz, so S11 at 2.5 GHz with cap high equals S11 at 2.3 GHz with cap low.
* The arms sit at 44 and 58.4 ohm instead of 35.4 and 50. The balun ports then match better, and
* their own capacitance, which does not follow the MIM spread, takes a larger share of the port nodes.
xl_main rfin thru coil_q10 l=2.801n $ 44 ohm arm
xl_side thru cpl coil_q10 l=3.718n $ 58.4 ohm arm, a little under 44 x 1.414 to balance the Q = 10 loss of the longer path
xl_back cpl isolated coil_q10 l=2.801n $ 44 ohm arm
xl_input isolated rfin coil_q10 l=3.718n $ 58.4 ohm arm

* ARM CAPACITORS
xc_main_in rfin vss sky130_fd_pr__cap_mim_m3_1 w=25.31 l=25.31 $ 1.45 pF less the 150 fF pad
xc_input_in rfin vss sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2 $ 1.09 pF
xc_main_thru thru vss sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58 $ 1.45 pF less the balun input and wire (0.95 pF)
xc_side_thru thru vss sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2 $ 1.09 pF
xc_back_cpl cpl vss sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6 $ also less the skew bank where tt balances
xc_side_cpl cpl vss sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2 $ 1.09 pF
xc_back_iso isolated vss sky130_fd_pr__cap_mim_m3_1 w=27.04 l=27.04 $ largest single MIM, the rest moved to the other arm
xc_input_iso isolated vss sky130_fd_pr__cap_mim_m3_1 w=22.86 l=22.86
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
* Unit of 108 fF with a 12 um switch, repeated per bit. The unit is sized at ff_cold, where the
* step is smallest, so that every corner and crossing balances at least one code from either end.
xc_skew0 cpl bank0 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xs_skew0 bank0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.7 ps=25.4 $ about 55 ohm on, Q near 10 with the unit
xc_skew1a cpl bank1 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xc_skew1b cpl bank1 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xs_skew1 bank1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.4 ps=38
xc_skew2a cpl bank2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xc_skew2b cpl bank2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xc_skew2c cpl bank2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xc_skew2d cpl bank2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xs_skew2 bank2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.8 ps=63.5
.ends
