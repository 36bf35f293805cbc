.subckt env_det inp inn vdet hold_a hold_b cmp_swap cmp_clk ibias itail vdd vss
* BIAS
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=16 ad=46.4 as=46.4 pd=9.28 ps=29.6 $ 50 uA, weak inversion

* TAIL MIRROR
* Every tail, the follower sinks and the preamplifier take their bias from itail, so ibias carries only
* the square-law gate bias. The drain swing of the large tails kicked ibias at every control edge, and at
* ff_cold with 3 dB more tone the two square-law pairs answered those kicks unequally.
xmn1 pm ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=16 ad=46.4 as=46.4 pd=9.28 ps=29.6
xmp1 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=11.6 ps=17.4
xmp2 itail pm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=11.6 ps=17.4
xmn2 itail itail vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=16 ad=46.4 as=46.4 pd=9.28 ps=29.6

xrdv1 vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kohm, cascode gate at vdd/2
xrdv2 vcas vss vss sky130_fd_pr__res_high_po w=0.35 l=54

* CONTROL BUFFERS
xiha1 han hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiha2 han hold_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xihb1 hbn hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xihb2 hbn hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xisw1 swn cmp_swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xisw2 swn cmp_swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xick1 ckn cmp_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xick2 ckn cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* FREEZE
* Every strobe is low in the first half of cycle 1, after state A's codes are applied, so the gain
* stage takes its zero on state A there. It is frozen from hold_a's rise halfway through cycle 1 to the
* end of cycle 2. A then sits at the zero, and a state B that clips still lands on its correct side.
* The stage zeroes again in the first half of cycle 3, after both states are held.
xfz1 freeze han fz1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfz2 fz1 hbn fz2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfz3 fz2 swn fz3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfz4 fz3 ckn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfz5 freeze han vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfz6 freeze hbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfz7 freeze swn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfz8 freeze ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* INPUT COUPLING
xcip inp gp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 fF
xcin inn gn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrbp ibias gp vss sky130_fd_pr__res_high_po w=0.35 l=9.7 $ 10 kohm, fast recovery of the gate bias
xrbn ibias gn vss sky130_fd_pr__res_high_po w=0.35 l=9.7

* SQUARE-LAW PAIR
* Sources are grounded, so the two drain currents add and the fundamental cancels at the shared drain.
* In weak inversion the mean current grows by tens of percent at the calibration level.
* The cascode stops the drain swing from feeding back through the short-channel output conductance.
* sq carries no filter cap. Its pole near 1 ns keeps the detector inside its cycle, and the stages
* after it remove the 4.9 GHz ripple.
xcsq sq vcas dsq vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=1.16 ps=11.2 $ narrow for a small sq node
xsqp dsq gp vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2 $ 6 uA
xsqn dsq gn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2
xrsq vdd sq vss sky130_fd_pr__res_high_po w=0.35 l=40.5 $ 41 kohm

* REPLICA PAIR
* A copy of the square-law pair without the tone drives the reference side of the gain stage. Any
* step of ibias, vcas or the supply then reaches both first-stage gates alike. A common step of 1 uV
* on the square-law gates moves sq as much as 2 % of the 0.15 dB step, and the control edges kick
* ibias by several mV.
xcrp vss gpr sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ same gate node as the tone side
xcrn vss gnr sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrbpr ibias gpr vss sky130_fd_pr__res_high_po w=0.35 l=9.7
xrbnr ibias gnr vss sky130_fd_pr__res_high_po w=0.35 l=9.7
xcsqr sqr vcas dsqr vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=1.16 ps=11.2
xsqpr dsqr gpr vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2
xsqnr dsqr gnr vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2
xrsqr vdd sqr vss sky130_fd_pr__res_high_po w=0.35 l=40.5

* FOLLOWERS
* They charge the coupling caps quickly and leave sq unloaded. Each body is tied to its source in an
* isolated p-well, so sq can fall to 0.7 V at ff_cold with 3 dB more tone.
xsf vdd sq fs fs sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=5.8 as=5.8 pd=5.8 ps=9.2
xsk fs itail vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=16 ad=46.4 as=46.4 pd=9.28 ps=29.6 $ 50 uA
xsfr vdd sqr fsr fsr sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=5.8 as=5.8 pd=5.8 ps=9.2
xskr fsr itail vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=16 ad=46.4 as=46.4 pd=9.28 ps=29.6

* AUTO-ZERO
* Both first-stage gates sit at vb until the freeze and then float. The stages amplify only the change
* of the tone since the freeze, whatever the level and the corner. The release's injection and the
* sampled noise land equally on both states.
xrb1 vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=25 $ vb at 0.75 vdd
xrb2 vb vss vss sky130_fd_pr__res_high_po w=0.35 l=75
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
xcca fs ga sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, 0.88 of the follower step reaches the gate
xccb fsr gb sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xzap vb freeze ga vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vb is high enough for a pfet alone at every corner
xzbp vb freeze gb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIRST GAIN STAGE
* About nine times in differential.
xpa o1a ga s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=5.8 as=5.8 pd=5.8 ps=9.2
xpb o1b gb s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=5.8 as=5.8 pd=5.8 ps=9.2
xt1a s1 itail vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.25 nf=16 ad=37.1 as=37.1 pd=9.28 ps=25.3 $ 40 uA
xt1b s1 itail vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.25 nf=16 ad=37.1 as=37.1 pd=9.28 ps=25.3
xr1a vdd o1a vss sky130_fd_pr__res_high_po w=1.41 l=68.4 $ 16 kohm
xr1b vdd o1b vss sky130_fd_pr__res_high_po w=1.41 l=68.4

* SECOND GAIN STAGE
* The tone pulls sq down and o1b down with it, so vdet rises with the tone amplitude. The 1.5 kohm
* loads track two 0.5 pF hold caps with a time constant near 2 ns. A short pair keeps the Miller load
* on the 16 kohm first-stage nodes small.
xga vdet o1b sg vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=23.2 ps=30.2
xgb db o1a sg vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=23.2 ps=30.2
xta sg itail vss vss sky130_fd_pr__nfet_01v8 w=576 l=0.25 nf=48 ad=167 as=167 pd=18.6 ps=39.2 $ 180 uA
xtb sg itail vss vss sky130_fd_pr__nfet_01v8 w=576 l=0.25 nf=48 ad=167 as=167 pd=18.6 ps=39.2
xrla vdd vdet vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5 kohm, vdet near vdd - 0.27 V
xrlb vdd db vss sky130_fd_pr__res_high_po w=1.41 l=5.3

* WIRE LOADS
cw_vdet vdet vss 10f $ wire load estimate
cw_ga ga vss 5f $ wire load estimate
cw_gb gb vss 5f $ wire load estimate
cw_pw_fs fs vdd 20f $ isolated p-well to deep n-well estimate, 30 um2 and 22 um of edge
cw_pw_fsr fsr vdd 20f $ isolated p-well to deep n-well estimate
.ends
