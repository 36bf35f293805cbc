.subckt dac_switch code feed gate vdd vss width=12
* CODE INVERTERS
* Sized with the switch, so that the gate lines of bits 3 and 4 fall within 0.5 ns at ss_cold.
xpinva off code vdd vdd sky130_fd_pr__pfet_01v8 w={width/3} l=0.15 ad={0.29*width/3} as={0.29*width/3} pd={2*width/3+0.58} ps={2*width/3+0.58}
xninva off code vss vss sky130_fd_pr__nfet_01v8 w={width/6} l=0.15 ad={0.29*width/6} as={0.29*width/6} pd={2*width/6+0.58} ps={2*width/6+0.58}
xpinvb on off vdd vdd sky130_fd_pr__pfet_01v8 w={width/3} l=0.15 ad={0.29*width/3} as={0.29*width/3} pd={2*width/3+0.58} ps={2*width/3+0.58}
xninvb on off vss vss sky130_fd_pr__nfet_01v8 w={width/6} l=0.15 ad={0.29*width/6} as={0.29*width/6} pd={2*width/6+0.58} ps={2*width/6+0.58}

* STEERING
* Each switch sits in its own nwell tied to the feed, so body effect does not starve the feed at 1.62 V.
* The dump keeps the supply current constant while the bit is off.
xpon gate off feed feed sky130_fd_pr__pfet_01v8 w={width} l=0.15 nf=2 ad={0.145*width} as={0.29*width} pd={width+0.58} ps={2*width+1.16}
xpdump dump on feed feed sky130_fd_pr__pfet_01v8 w={width} l=0.15 nf=2 ad={0.145*width} as={0.29*width} pd={width+0.58} ps={2*width+1.16}
xnoff gate off vss vss sky130_fd_pr__nfet_01v8 w={width/6} l=0.15 ad={0.29*width/6} as={0.29*width/6} pd={2*width/6+0.58} ps={2*width/6+0.58}

* DUMP DIODE
* The dump is a copy of the bit's diodes (w = 4 a finger, l = 0.3, one pair of fingers for each 12 um of
* switch), so the feed node stays at the same voltage whichever way it is steered. A feed that moved
* between the two paths kicked the reference line through the feed pfets' gate-drain capacitance, and
* that line recovers in about 8 ns.
xdump dump dump vss vss sky130_fd_pr__nfet_01v8 w={width*2/3} l=0.3 nf={width/6} ad={1.16*width/12} as={1.16*(width/12+1)} pd={8.58*width/12} ps={8.58*(width/12+1)}
.ends
