kaibeam-rotator chain transient through four phase states, codes from the decoder in d_cosim
.include ../ip/kaibeam_rotator.spice
.include ../ip/vector_modulator.spice
.include ../build/gen/state_table.spice
.include chain_controls.spice

* STATE SCHEDULE
* One state every 20 ns with 100 ps edges, a cycle of the calibration, whose samples sit at the end
* of a cycle: the skew pass's 8 and 24, then the amplitude pass's 0 and 16 with gain_trim moved from
* 16 to 24 as state 0 is applied. At gain_trim 24 the I and Q cells draw unequal currents, so 0 to 16
* steps the VM output's common mode. chain_tran.py reads the same schedule.
.param window1=8 window2=24 window3=0 window4=16
vstate0 state0 0 pwl(0 {vdd*bit(window1, 0)} 20n {vdd*bit(window1, 0)} 20.1n {vdd*bit(window2, 0)} 40n {vdd*bit(window2, 0)} 40.1n {vdd*bit(window3, 0)} 60n {vdd*bit(window3, 0)} 60.1n {vdd*bit(window4, 0)} 80n {vdd*bit(window4, 0)})
vstate1 state1 0 pwl(0 {vdd*bit(window1, 1)} 20n {vdd*bit(window1, 1)} 20.1n {vdd*bit(window2, 1)} 40n {vdd*bit(window2, 1)} 40.1n {vdd*bit(window3, 1)} 60n {vdd*bit(window3, 1)} 60.1n {vdd*bit(window4, 1)} 80n {vdd*bit(window4, 1)})
vstate2 state2 0 pwl(0 {vdd*bit(window1, 2)} 20n {vdd*bit(window1, 2)} 20.1n {vdd*bit(window2, 2)} 40n {vdd*bit(window2, 2)} 40.1n {vdd*bit(window3, 2)} 60n {vdd*bit(window3, 2)} 60.1n {vdd*bit(window4, 2)} 80n {vdd*bit(window4, 2)})
vstate3 state3 0 pwl(0 {vdd*bit(window1, 3)} 20n {vdd*bit(window1, 3)} 20.1n {vdd*bit(window2, 3)} 40n {vdd*bit(window2, 3)} 40.1n {vdd*bit(window3, 3)} 60n {vdd*bit(window3, 3)} 60.1n {vdd*bit(window4, 3)} 80n {vdd*bit(window4, 3)})
vstate4 state4 0 pwl(0 {vdd*bit(window1, 4)} 20n {vdd*bit(window1, 4)} 20.1n {vdd*bit(window2, 4)} 40n {vdd*bit(window2, 4)} 40.1n {vdd*bit(window3, 4)} 60n {vdd*bit(window3, 4)} 60.1n {vdd*bit(window4, 4)} 80n {vdd*bit(window4, 4)})
vstate5 state5 0 pwl(0 {vdd*bit(window1, 5)} 20n {vdd*bit(window1, 5)} 20.1n {vdd*bit(window2, 5)} 40n {vdd*bit(window2, 5)} 40.1n {vdd*bit(window3, 5)} 60n {vdd*bit(window3, 5)} 60.1n {vdd*bit(window4, 5)} 80n {vdd*bit(window4, 5)})

* DECODER IN ICARUS
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/gen/decoder_cosim.vvp"]
.model to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
astate [state5 state4 state3 state2 state1 state0] [d5 d4 d3 d2 d1 d0] to_logic
adecoder [d5 d4 d3 d2 d1 d0] [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] decoder
apins [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [l15 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0] to_pins

* START AT THE FIRST STATE'S CODES
* The bridges sit low in the operating point, so for its first 3 ns each pin takes the first state's
* code from the table. The decoder's own levels have arrived by then, so the hand-over is no step.
.func first(level) {time < 3e-9 ? vdd*level : 0}
.func after(pin) {time < 3e-9 ? 0 : pin}
bcm3 p15 0 v = first(cm_code3_of(window1)) + after(v(l15))
bcm2 p14 0 v = first(cm_code2_of(window1)) + after(v(l14))
bcm1 p13 0 v = first(cm_code1_of(window1)) + after(v(l13))
bcm0 p12 0 v = first(cm_code0_of(window1)) + after(v(l12))
bq4 p11 0 v = first(q_code4_of(window1)) + after(v(l11))
bq3 p10 0 v = first(q_code3_of(window1)) + after(v(l10))
bq2 p9 0 v = first(q_code2_of(window1)) + after(v(l9))
bq1 p8 0 v = first(q_code1_of(window1)) + after(v(l8))
bq0 p7 0 v = first(q_code0_of(window1)) + after(v(l7))
bqs p6 0 v = first(q_sign_of(window1)) + after(v(l6))
bi4 p5 0 v = first(i_code4_of(window1)) + after(v(l5))
bi3 p4 0 v = first(i_code3_of(window1)) + after(v(l4))
bi2 p3 0 v = first(i_code2_of(window1)) + after(v(l3))
bi1 p2 0 v = first(i_code1_of(window1)) + after(v(l2))
bi0 p1 0 v = first(i_code0_of(window1)) + after(v(l1))
bis p0 0 v = first(i_sign_of(window1)) + after(v(l0))

* LOGIC OUTPUT RESISTANCE
rcm3 p15 cm_code3 1k
rcm2 p14 cm_code2 1k
rcm1 p13 cm_code1 1k
rcm0 p12 cm_code0 1k
rq4 p11 q_code4 1k
rq3 p10 q_code3 1k
rq2 p9 q_code2 1k
rq1 p8 q_code1 1k
rq0 p7 q_code0 1k
rqs p6 q_sign 1k
ri4 p5 i_code4 1k
ri3 p4 i_code3 1k
ri2 p3 i_code2 1k
ri1 p2 i_code1 1k
ri0 p1 i_code0 1k
ris p0 i_sign 1k

* SOLVER
* KLU gives the default solver's figures in less time. Its Newton and gmin stepping both fail on the
* chain's operating point, so the operating point goes straight to source stepping, which reaches the
* same one. A nodeset needs a diagonal entry under KLU, which a node that only a source drives lacks,
* so each select node also gets a resistor to ground.
.option klu noopiter gminsteps=0
rtrim_select trim_select 0 1meg
rskew_select skew_select 0 1meg

* CALIBRATION TONE, -20 DBM AVAILABLE
vsrc src 0 sin(0 {2*sqrt(2*50*1e-5)} 2.45e9)
rsrc src rfin 50
.include chain_dut.spice

.control
set wr_singlescale
set wr_vecnames
alter @vtrim_select[pwl] = [ 0 16 40n 16 40.1n 24 ]
save v(src) v(rfout) v(i_sign) v(i_code0) v(i_code1) v(i_code2) v(i_code3) v(i_code4) v(q_sign) v(q_code0) v(q_code1) v(q_code2) v(q_code3) v(q_code4) v(xdut.xvga.sp) v(xdut.vm_p) v(xdut.vm_n) v(xdut.vga_p) v(xdut.vga_n)
* A maximum step that does not divide 10 ns: with steps that land on the digital events exactly,
* the run died near its end with a time step of 1e-23 s. 14.7 ps against 9.7 ps moves the window
* phases by at most 0.21 degrees and the gains by at most 0.05 dB (tt and ss_cold) in two thirds of the time.
tran 8p 80.5n 0 14.7p
linearize
wrdata chain_tran_wave.txt v(src) v(rfout) v(i_sign) v(i_code0) v(i_code1) v(i_code2) v(i_code3) v(i_code4) v(q_sign) v(q_code0) v(q_code1) v(q_code2) v(q_code3) v(q_code4) v(xdut.xvga.sp) v(xdut.vm_p) v(xdut.vm_n) v(xdut.vga_p) v(xdut.vga_n)
.endc
