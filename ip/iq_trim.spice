.subckt iq_trim nbias gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 iref_i iref_q vdd vss
* CODE INVERTERS
xpinv0a off0 gain_trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv0a off0 gain_trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinv0b on0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv0b on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinv1a off1 gain_trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv1a off1 gain_trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinv1b on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv1b on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinv2a off2 gain_trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv2a off2 gain_trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinv2b on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv2b on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinv3a off3 gain_trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv3a off3 gain_trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinv3b on3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv3b on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinv4a off4 gain_trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv4a off4 gain_trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinv4b on4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv4b on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FIXED SHARES
xbase_i iref_i nbias vss vss sky130_fd_pr__nfet_01v8 w=9.2 l=1 nf=4 ad=1.334 as=2.001 pd=10.36 ps=15.54 $ about 56 uA, the larger part of each reference
xbase_q iref_q nbias vss vss sky130_fd_pr__nfet_01v8 w=9.2 l=1 nf=4 ad=1.334 as=2.001 pd=10.36 ps=15.54
xspare iref_q nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one unit, so code 16 balances

* STEERED UNITS
* A step moves one 0.8 uA unit from one reference to the other. That is about
* 0.11 dB of gain, because gm goes as about I^0.7 at the unit's density.
xunit0_0 steer0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtoi0 iref_i on0 steer0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtoq0 iref_q off0 steer0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit1_0 steer1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit1_1 steer1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtoi1 iref_i on1 steer1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtoq1 iref_q off1 steer1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit2_0 steer2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit2_1 steer2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit2_2 steer2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit2_3 steer2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtoi2 iref_i on2 steer2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtoq2 iref_q off2 steer2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit3_0 steer3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit3_1 steer3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit3_2 steer3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit3_3 steer3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit3_4 steer3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit3_5 steer3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit3_6 steer3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit3_7 steer3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtoi3 iref_i on3 steer3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtoq3 iref_q off3 steer3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit4_0 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_1 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_2 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_3 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_4 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_5 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_6 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_7 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_8 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_9 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_10 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_11 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_12 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_13 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_14 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunit4_15 steer4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtoi4 iref_i on4 steer4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtoq4 iref_q off4 steer4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
