kaibeam-rotator input P1dB at maximum gain, state 0
.include ../ip/kaibeam_rotator.spice
.include ../ip/vector_modulator.spice
.include ../build/gen/state_table.spice
.include chain_controls.spice
.include chain_codes.spice

* SOLVER
* KLU gives the default solver's figures in less time. Its Newton and gmin stepping both fail on the
* chain's operating point, so the operating point goes straight to source stepping, which reaches the
* same one. A nodeset needs a diagonal entry under KLU, which a node that only a source drives lacks,
* so each select node also gets a resistor to ground.
.option klu noopiter gminsteps=0
rtrim_select trim_select 0 1meg
rskew_select skew_select 0 1meg
rstate_select state_select 0 1meg

* STEPPED TONE
* The available power steps every 6 ns from -30 to -4 dBm, the levels that p1db_post.py reads.
.func level(dbm) {2*sqrt(2*50*1e-3*10**(dbm/10))}
vstep envelope 0 pwl(0 {level(-30)} 6n {level(-30)} 6.01n {level(-24)} 12n {level(-24)} 12.01n {level(-20)}
+ 18n {level(-20)} 18.01n {level(-16)} 24n {level(-16)} 24.01n {level(-13)} 30n {level(-13)} 30.01n {level(-10)}
+ 36n {level(-10)} 36.01n {level(-7)} 42n {level(-7)} 42.01n {level(-4)} 48n {level(-4)})
rstep envelope 0 1meg
btone src 0 v = v(envelope)*sin(2*3.14159265358979*2.45e9*time)
rsrc src rfin 50
.include chain_dut.spice

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rfout)
* A 15 ps maximum step against 10 ps lowers every gain by 0.02 dB and moves P1dB by 0.01 dB.
tran 4p 48n 0 15p
linearize v(src) v(rfout)
wrdata p1db_wave.txt v(src) v(rfout)
.endc
