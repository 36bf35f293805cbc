.subckt bias ib_bal_i ib_bal_q ib_vm ib_vga ib_buf ib_det vdd vss
* CONSTANT-GM CORE
xn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ unit side, gm set by rs
xn2 pg n1 ns vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ four units, so gm = 1/rs
xrs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=9.4 $ about 2.4 kohm, 50 uA at tt
xp1 n1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7 $ long l for output resistance
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7

* START-UP
* A long pfet holds sense high until the core conducts, and the injector then pulls the mirror gate down.
xps sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA at most
xns sense n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against xps once n1 rises
xinj pg sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in normal operation
cw_pg pg vss 20f $ wire load estimate

* OUTPUTS
xo1 ib_bal_i pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
xo2 ib_bal_q pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
xo3 ib_vm pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
xo4 ib_vga pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
xo5 ib_buf pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
xo6 ib_det pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
.ends
