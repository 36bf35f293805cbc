.subckt dac_switch code feed gate vdd vss width=12
* CODE INVERTERS
xpinva off code vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninva off code vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinvb on off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninvb on off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STEERING
* Each switch sits in its own nwell tied to the feed, so body effect does not starve the feed at 1.62 V.
* The dump keeps the supply current constant while the bit is off.
xpon gate off feed feed sky130_fd_pr__pfet_01v8 w={width} l=0.15 nf=2 ad={0.145*width} as={0.29*width} pd={width+0.58} ps={2*width+1.16}
xpdump vss on feed feed sky130_fd_pr__pfet_01v8 w={width} l=0.15 nf=2 ad={0.145*width} as={0.29*width} pd={width+0.58} ps={2*width+1.16}
xnoff gate off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
