* MIRROR INPUT OF A BLOCK THAT THE BENCH LEAVES OUT
.subckt mirror_input in vss
xdiode in in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
