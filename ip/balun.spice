.subckt balun in outp outn ibias vdd vss
* MIRROR REFERENCE
* All mirror devices use l = 0.35 so the CS (Vds near 1.6 V) and the sink (Vds near 0.35 V) track within 10 %.
xn_ref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.35 ad=1.3 as=1.3 pd=9.58 ps=9.58 $ 50 uA, the unit of the 40x mirrors
xc_ref ibias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* CG GATE REFERENCE
xn_leg mirror ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.35 ad=1.3 as=1.3 pd=9.58 ps=9.58
xp_mirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ wide, so little headroom is lost at ss_cold
xp_source gate_ref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xn_cg_replica gate_ref gate_ref source_ref vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one CG finger
xr_source_ref source_ref vss vss sky130_fd_pr__res_high_po w=0.35 l=6 $ about 7 kohm, holds the CG source near 0.35 V
xr_gate gate_ref gate_cg vss sky130_fd_pr__res_high_po w=0.35 l=5
xc_gate gate_cg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ AC ground of the CG gate

* CG PATH
* The DC block is large so that its series reactance adds little lead to the CG side.
xc_block1 in source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_block2 in source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_block3 in source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_block4 in source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xn_cg outp gate_cg source vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=40 ad=14.5 as=15.2 pd=112 ps=117 $ gm + gmb near 24 mS, about 47 ohm into the port
xn_sink source ibias vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.35 nf=40 ad=26.1 as=27.4 pd=192 ps=201 $ 40 units, 1.8 mA at tt because its Vds sits below the reference's
cw_source source vss 10f $ wire load estimate

* CS PATH
xc_couple1 in gate_cs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_couple2 in gate_cs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xr_gate_cs ibias gate_cs vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 21 kohm
xn_cs outn gate_cs vss vss sky130_fd_pr__nfet_01v8 w=151.2 l=0.35 nf=40 ad=21.9 as=23 pd=163 ps=171 $ 0.84 of 40 units, trimmed for CS = CG current

* LOADS
* The CG drain carries extra capacitance so its output pole lag matches the CS side's at 2.45 GHz.
xr_load_cg1 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2 $ two of 186 ohm
xr_load_cg2 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2
xr_load_cs1 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ two of 203 ohm, a little above the CG side to balance the amplitudes
xr_load_cs2 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xc_delay outp vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
cw_outp outp vss 10f $ wire load estimate
cw_outn outn vss 10f $ wire load estimate
.ends
