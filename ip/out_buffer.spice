.subckt out_buffer inp inn rfout ibias vdd vss
* BIAS
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=1.16 ps=5.16 $ sink unit, 50 uA

* FOLLOWERS
* Each follower sits in its own isolated p-well tied to its source, which removes the body effect and keeps the sink out of triode at ss_cold.
xmfp vdd inp sp sp sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=100 ad=58 as=58 pd=58 ps=62 $ gm near 50 mS against 50 ohm
xmfn vdd inn sn sn sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=100 ad=58 as=58 pd=58 ps=62
xmkp sp ibias vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=80 ad=116 as=116 pd=46.4 ps=56.4 $ 100 units, 5 mA
xmkn sn ibias vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=80 ad=116 as=116 pd=46.4 ps=56.4

* OUTPUT COUPLING
xcop1 sp rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcop2 sp rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcop3 sp rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcon1 sn dummy sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcon2 sn dummy sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcon3 sn dummy sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* DUMMY LOAD
xrd1 dummy vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ four in parallel, 50 ohm
xrd2 dummy vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrd3 dummy vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrd4 dummy vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xcpad dummy vss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 $ 150 fF, matches the rfout pad

* WIRE LOADS
cw_sp sp vss 20f $ wire load estimate
cw_sn sn vss 20f $ wire load estimate
.ends
