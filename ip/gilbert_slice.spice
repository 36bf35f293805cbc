.subckt gilbert_slice inp inn outp outn sign sign_b on gate vss
* GM PAIR
* 34 uA a side puts the unit near gm/Id of 11
xgp dp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xgn dn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* SIGN QUAD
* Drain in the middle finger so the summing node sees half the junction
xqpa outp sign_b dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xqpb outn sign dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xqna outn sign_b dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xqnb outp sign dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* INPUT CAPACITANCE HOLDER
* With the leg off, on is low and these channels invert, standing in for the lost gate
* capacitance. The input pole, and so the path phase, then does not move with the code.
xcp on inp on vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
xcn on inn on vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18

* TAIL LEG
* Four times the area of the first cut's unit at the same W/L, for matching of the bit weights.
xleg tail gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 68 uA unit
.ends
