.subckt tail_dac iref vcas feed0 feed1 feed2 feed3 feed4 gate0 gate1 gate2 gate3 gate4 vdd vss
* REFERENCE
xpref0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ 34 uA a unit in weak inversion, large for matching of the feeds
xpref1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* BIT MIRRORS
* Every bit has its own diode, which the code steers on and off, because a pass switch carrying
* the 0.87 V mirror gate voltage is nearly off at ss, 1.62 V and -40 C. Bits 3 and 4 get two and four
* diodes, so that no diode's mismatch is multiplied by more than four legs. Each diode keeps its
* own drain with its two cascodes, because a drain line joining the diode columns across the drawn
* array put 58 fF (bit 3) and 81 fF (bit 4) inside the bit's loop and slowed the code steps.

* BIT 0
xpfeed0_0 feed0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpfeed0_1 feed0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xdiode0_0 drain0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ the leg unit, so the bit ratio is a device count
xcas0_0 gate0 vcas drain0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ gm unit copy at the gm gate bias, so the diode sees the legs' Vds
xcas0_1 gate0 vcas drain0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* BIT 1
xpfeed1_0 feed1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpfeed1_1 feed1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xdiode1_0 drain1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcas1_0 gate1 vcas drain1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcas1_1 gate1 vcas drain1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* BIT 2
xpfeed2_0 feed2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpfeed2_1 feed2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xdiode2_0 drain2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcas2_0 gate2 vcas drain2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcas2_1 gate2 vcas drain2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* BIT 3
xpfeed3_0 feed3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpfeed3_1 feed3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpfeed3_2 feed3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpfeed3_3 feed3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xdiode3_0 drain3_0 gate3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode3_1 drain3_1 gate3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcas3_0 gate3 vcas drain3_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcas3_1 gate3 vcas drain3_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcas3_2 gate3 vcas drain3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcas3_3 gate3 vcas drain3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* BIT 4
xpfeed4_0 feed4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpfeed4_1 feed4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpfeed4_2 feed4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpfeed4_3 feed4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpfeed4_4 feed4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpfeed4_5 feed4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpfeed4_6 feed4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpfeed4_7 feed4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xdiode4_0 drain4_0 gate4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode4_1 drain4_1 gate4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode4_2 drain4_2 gate4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode4_3 drain4_3 gate4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcas4_0 gate4 vcas drain4_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcas4_1 gate4 vcas drain4_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcas4_2 gate4 vcas drain4_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcas4_3 gate4 vcas drain4_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcas4_4 gate4 vcas drain4_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcas4_5 gate4 vcas drain4_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcas4_6 gate4 vcas drain4_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcas4_7 gate4 vcas drain4_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends
