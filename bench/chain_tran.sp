kaibeam-rotator chain transient through four phase states, codes from the decoder in d_cosim
.include ../ip/kaibeam_rotator.spice
.include ../ip/vector_modulator.spice
.include chain_controls.spice

* STATE SCHEDULE
* One state every 10 ns with 100 ps edges
.param window1=0 window2=8 window3=27 window4=45
vstate0 state0 0 pwl(0 {vdd*bit(window1, 0)} 10n {vdd*bit(window1, 0)} 10.1n {vdd*bit(window2, 0)} 20n {vdd*bit(window2, 0)} 20.1n {vdd*bit(window3, 0)} 30n {vdd*bit(window3, 0)} 30.1n {vdd*bit(window4, 0)} 40n {vdd*bit(window4, 0)})
vstate1 state1 0 pwl(0 {vdd*bit(window1, 1)} 10n {vdd*bit(window1, 1)} 10.1n {vdd*bit(window2, 1)} 20n {vdd*bit(window2, 1)} 20.1n {vdd*bit(window3, 1)} 30n {vdd*bit(window3, 1)} 30.1n {vdd*bit(window4, 1)} 40n {vdd*bit(window4, 1)})
vstate2 state2 0 pwl(0 {vdd*bit(window1, 2)} 10n {vdd*bit(window1, 2)} 10.1n {vdd*bit(window2, 2)} 20n {vdd*bit(window2, 2)} 20.1n {vdd*bit(window3, 2)} 30n {vdd*bit(window3, 2)} 30.1n {vdd*bit(window4, 2)} 40n {vdd*bit(window4, 2)})
vstate3 state3 0 pwl(0 {vdd*bit(window1, 3)} 10n {vdd*bit(window1, 3)} 10.1n {vdd*bit(window2, 3)} 20n {vdd*bit(window2, 3)} 20.1n {vdd*bit(window3, 3)} 30n {vdd*bit(window3, 3)} 30.1n {vdd*bit(window4, 3)} 40n {vdd*bit(window4, 3)})
vstate4 state4 0 pwl(0 {vdd*bit(window1, 4)} 10n {vdd*bit(window1, 4)} 10.1n {vdd*bit(window2, 4)} 20n {vdd*bit(window2, 4)} 20.1n {vdd*bit(window3, 4)} 30n {vdd*bit(window3, 4)} 30.1n {vdd*bit(window4, 4)} 40n {vdd*bit(window4, 4)})
vstate5 state5 0 pwl(0 {vdd*bit(window1, 5)} 10n {vdd*bit(window1, 5)} 10.1n {vdd*bit(window2, 5)} 20n {vdd*bit(window2, 5)} 20.1n {vdd*bit(window3, 5)} 30n {vdd*bit(window3, 5)} 30.1n {vdd*bit(window4, 5)} 40n {vdd*bit(window4, 5)})

* DECODER IN ICARUS
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/gen/decoder_cosim.vvp"]
.model to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
astate [state5 state4 state3 state2 state1 state0] [d5 d4 d3 d2 d1 d0] to_logic
adecoder [d5 d4 d3 d2 d1 d0] [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] decoder
apins [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [l15 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0] to_pins

* LOGIC OUTPUT RESISTANCE
rcm3 l15 cm_code3 1k
rcm2 l14 cm_code2 1k
rcm1 l13 cm_code1 1k
rcm0 l12 cm_code0 1k
rq4 l11 q_code4 1k
rq3 l10 q_code3 1k
rq2 l9 q_code2 1k
rq1 l8 q_code1 1k
rq0 l7 q_code0 1k
rqs l6 q_sign 1k
ri4 l5 i_code4 1k
ri3 l4 i_code3 1k
ri2 l3 i_code2 1k
ri1 l2 i_code1 1k
ri0 l1 i_code0 1k
ris l0 i_sign 1k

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
save v(src) v(rfout) v(i_sign) v(i_code0) v(i_code1) v(i_code2) v(i_code3) v(i_code4) v(q_sign) v(q_code0) v(q_code1) v(q_code2) v(q_code3) v(q_code4) v(xdut.xvga.sp)
* A maximum step that does not divide 10 ns: with steps that land on the digital events exactly,
* the run died near its end with a time step of 1e-23 s. 14.7 ps against 9.7 ps moves the window
* phases by at most 0.21 degrees and the gains by at most 0.05 dB (tt and ss_cold) in two thirds of the time.
tran 8p 40.5n 0 14.7p
linearize
wrdata chain_tran_wave.txt v(src) v(rfout) v(i_sign) v(i_code0) v(i_code1) v(i_code2) v(i_code3) v(i_code4) v(q_sign) v(q_code0) v(q_code1) v(q_code2) v(q_code3) v(q_code4) v(xdut.xvga.sp)
.endc
