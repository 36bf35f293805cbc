.subckt cmp_preamp inp inn outp outn short nbias vdd vss
* CONTROL BUFFER
xiz1 zn short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiz2 zn short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* TAIL
* A mirror of the detector reference and a resistor share the tail. The bias current halves at ss_cold,
* the resistor's current does not, so the gain stays near 8 to 10 over the corners.
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.25 nf=24 ad=55.7 as=55.7 pd=18.6 ps=37.1 $ 60 uA at tt
xrt tail vss vss sky130_fd_pr__res_high_po w=0.35 l=29 $ 29 kohm, 20 uA at tt

* INPUT PAIR
* Its offset is stored at the outputs, so the pair is small. It loads each hold cap with about 0.1 pF.
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=5.8 ps=9.2
xm2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=5.8 ps=9.2

* Cascodes at vdd keep the Miller capacitance off the hold caps. Each sits in an isolated p-well tied to
* its source, since with the body at vss no operating point of the chain converged at ff_cold.
xc1 an vdd d1 d1 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=5.8 ps=8
xc2 ap vdd d2 d2 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=5.8 ps=8

* LOADS
xrlp vdd ap vss sky130_fd_pr__res_high_po w=1.41 l=52 $ 12 kohm
xrln vdd an vss sky130_fd_pr__res_high_po w=1.41 l=52

* OFFSET STORAGE
* While sample_swap shorts the inputs, the follower gates are held at vdd, so the coupling caps store
* the amplified offset of the pair and loads. They are released with the short, before the crossbar closes.
xcsp ap gp sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ 0.3 pF
xcsn an gn sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xzp gp zn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzn gn zn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLLOWERS
* The followers give the comparator a low source impedance. Driven straight from the coupling caps, its
* kickback at the clock edge wiped the amplified difference before the latch regenerated. Bodies are
* tied to the sources, as for the cascodes.
xfp vdd gp outp outp sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=5.8 ps=9.2
xfn vdd gn outn outn sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=5.8 ps=9.2
xsp outp nbias vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.25 nf=16 ad=37.1 as=37.1 pd=12.4 ps=24.8 $ 40 uA at tt
xsn outn nbias vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.25 nf=16 ad=37.1 as=37.1 pd=12.4 ps=24.8

* WIRE LOADS
cw_outp outp vss 5f $ wire load estimate
cw_outn outn vss 5f $ wire load estimate
cw_gp gp vss 5f $ wire load estimate
cw_gn gn vss 5f $ wire load estimate
cw_ap ap vss 5f $ wire load estimate
cw_an an vss 5f $ wire load estimate
cw_pw_d1 d1 vdd 20f $ isolated p-well to deep n-well estimate, 30 um2 and 22 um of edge
cw_pw_d2 d2 vdd 20f $ isolated p-well to deep n-well estimate
.ends
