.subckt env_det inp inn vdet ibias vdd vss
* BIAS
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=16 ad=46.4 as=46.4 pd=9.28 ps=29.6 $ 50 uA, weak inversion

xrdv1 vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kohm, cascode gate at vdd/2
xrdv2 vcas vss vss sky130_fd_pr__res_high_po w=0.35 l=54

* INPUT COUPLING
xcip inp gp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 fF
xcin inn gn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrbp ibias gp vss sky130_fd_pr__res_high_po w=0.35 l=9.7 $ 10 kohm, fast recovery of the gate bias
xrbn ibias gn vss sky130_fd_pr__res_high_po w=0.35 l=9.7

* SQUARE-LAW PAIR
* Sources are grounded, so the two drain currents add and the fundamental cancels at the shared drain.
* In weak inversion the mean current grows by tens of percent at the calibration level.
* The cascode stops the drain swing from feeding back through the short-channel output conductance.
xcsq sq vcas dsq vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2
xsqp dsq gp vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2 $ 6 uA
xsqn dsq gn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2
xrsq vdd sq vss sky130_fd_pr__res_high_po w=0.35 l=51.8 $ 48 kohm, first filter pole
xcfsq sq vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 25 fF, near 100 MHz with the drain capacitance

* REFERENCE PAIR
* Sized 1.2 times the square-law pair, so ref sits near filt at the calibration level and the gain stage stays linear.
xcrf ref vcas dref vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2
xrfp dref ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=2 ad=6.96 as=6.96 pd=1.16 ps=25.2
xrfn dref ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=2 ad=6.96 as=6.96 pd=1.16 ps=25.2
xrref vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=51.8
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* SECOND FILTER POLE
xrf sq filt vss sky130_fd_pr__res_high_po w=0.35 l=7.49 $ 8 kohm, against the gain-stage gate and its Miller capacitance
xcf filt vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* DC GAIN STAGE
* The tone pulls filt down, so the filt side drain rises with the tone amplitude.
xga vdet filt sa vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=4 ad=11.6 as=11.6 pd=2.32 ps=22.3
xgb db ref sb vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=4 ad=11.6 as=11.6 pd=2.32 ps=22.3
xta sa ibias vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.25 nf=32 ad=92.8 as=92.8 pd=18.6 ps=39.2 $ 100 uA
xtb sb ibias vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.25 nf=32 ad=92.8 as=92.8 pd=18.6 ps=39.2
xrdg sa sb vss sky130_fd_pr__res_high_po w=2.85 l=0.88 $ 250 ohm, linear over the corner spread of the level
xrla vdd vdet vss sky130_fd_pr__res_high_po w=0.69 l=10.6 $ 5.5 kohm
xrlb vdd db vss sky130_fd_pr__res_high_po w=0.69 l=10.6

* WIRE LOADS
cw_vdet vdet vss 10f $ wire load estimate
.ends
