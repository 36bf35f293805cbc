.subckt cmp_preamp inp inn outp outn nbias vdd vss
* TAIL
* A mirror of the detector reference and a resistor share the tail. The bias current halves at ss_cold,
* the resistor's current does not, so the gain stays near 8 to 10 over the corners.
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.25 nf=24 ad=55.7 as=55.7 pd=18.6 ps=37.1 $ 60 uA at tt
xrt tail vss vss sky130_fd_pr__res_high_po w=0.35 l=29 $ 29 kohm, 20 uA at tt

* INPUT PAIR
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=8 ad=17.4 as=17.4 pd=17.4 ps=23.2 $ 60 um2, sigma 0.65 mV
xm2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=8 ad=17.4 as=17.4 pd=17.4 ps=23.2

* Cascodes at vdd keep the Miller capacitance off the hold caps. Each sits in an isolated p-well tied to
* its source, since with the body at vss no operating point of the chain converged at ff_cold.
xc1 outn vdd d1 d1 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=5.8 ps=8
xc2 outp vdd d2 d2 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=5.8 ps=8

* LOADS
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=52 $ 12 kohm, wide so that its mismatch adds under 0.2 mV at the input
xrln vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=52

* WIRE LOADS
cw_outp outp vss 5f $ wire load estimate
cw_outn outn vss 5f $ wire load estimate
.ends
