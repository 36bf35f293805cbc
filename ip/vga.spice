.subckt vga inp inn outp outn vga_ctrl cal_busy ibias vdd vss
* BIAS
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit, 50 uA
xmpb pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA to the pfet mirror
xppb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The replica runs at four times the unit current with a quarter of the source resistor, for the same
* drop and a quarter of the impedance behind vbin. A common-mode step at the VM output returns through
* it, so it sets how much of the step is left when a decision takes its second sample 20 ns later.
xppr vbin pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 400 uA
* Four pair fingers near the pair current density, so the pair source sits near the replica drop.
xmrep vbin vbin vrep vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrrep vrep vss vss sky130_fd_pr__res_high_po w=0.69 l=20 m=4 $ 1.85 kohm, pair source near 0.35 V at ss_cold

* INPUT COUPLING
xcinp1 inp gp sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcinp2 inp gp sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcinn1 inn gn sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcinn2 inn gn sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xrbp vbin gp vss sky130_fd_pr__res_high_po w=0.35 l=4.16 $ 5 kohm, settles in 10 ns after the tone starts
xrbn vbin gn vss sky130_fd_pr__res_high_po w=0.35 l=4.16

* CASCODED PAIR
xmip dp gp sp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=17.4 as=17.4 pd=17.4 ps=21.4 $ 2.2 mA, gm near 18 mS
xmin dn gn sn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=17.4 as=17.4 pd=17.4 ps=21.4
* Feedthrough from each gate to its cascode source lags more at low gain. It is sized in the chain
* against the real vector-modulator output, whose node still leads about 4 degrees at low gain.
* More of it costs S21 quickly (about 0.7 dB per 20 fF).
xcfp gp dp sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
xcfn gn dn sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
* Cascode gates at vdd keep the pair drains fixed, so the pair Miller capacitance does not follow the gain.
* Each cascode sits in its own isolated p-well tied to its source. Without body effect the pair
* drains sit 90 mV higher, which the raised pair source needs at ss_cold.
xmcp outn vdd dp dp sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=23.2 as=23.2 pd=23.2 ps=27.2 $ wide for a low gate-source drop
xmcn outp vdd dn dn sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=23.2 as=23.2 pd=23.2 ps=27.2

* LOADS
xrlp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.1 $ 190 ohm, keeps the buffer headroom at ss_cold
xrln vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.1

* TAILS AND DEGENERATION
xmtp sp ibias vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.25 nf=8 ad=12.8 as=12.8 pd=4.64 ps=14.3 $ 44 units, 2.2 mA
xmtn sn ibias vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.25 nf=8 ad=12.8 as=12.8 pd=4.64 ps=14.3
xmtri sp vctl sn vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=35 ad=20.3 as=20.3 pd=20.3 ps=24.3 $ triode, wide enough for 8 dB of range at ss_hot
xrdeg sp sn vss sky130_fd_pr__res_high_po w=2.85 l=2.7 $ 450 ohm, bounds the range near 10 dB

* GAIN CONTROL
xicb1 cbn cal_busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xicb2 cbn cal_busy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xicb3 cb cbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xicb4 cb cbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* The pin is isolated by the gate during calibration, so the pull-up never fights the user driver.
xtgn vga_ctrl cbn vctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp vga_ctrl cb vctl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcal vctl cbn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ maximum gain in calibration

* WIRE LOADS
cw_outp outp vss 10f $ wire load estimate
cw_outn outn vss 10f $ wire load estimate
cw_gp gp vss 5f $ wire load estimate
cw_gn gn vss 5f $ wire load estimate
.ends
