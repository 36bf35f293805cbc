kaibeam-rotator calibration loop: ctrl in d_cosim, deciding on the transistor detection path
* cal_loop.py sets the parameters: drive scales the words to the VGA input, lsb is one word step in
* volts of VM output amplitude, and offset moves the order-1 comparator offset.
.param drive=1 lsb=1e-6 offset=0
.include cal_loop_path.spice

* CLOCK, RESET AND START
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
vrst rst_src 0 pwl(0 0 25n 0 25.1n {vdd})
vstart start_src 0 pwl(0 0 40n 0 40.1n {vdd})

* CTRL IN ICARUS
* Every bridge and the co-simulation get their own delays, in place of the 1 ns defaults.
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/gen/cal_loop_cosim.vvp"] delay=10p
.model to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model to_word dac_bridge(out_low=0 out_high=1 t_rise=200p t_fall=200p)
ainputs [cmp_out start_src rst_src clk_src] [d_cmp_out d_start d_rst d_clk] to_logic
actrl [d_cmp_out d_start d_rst d_clk]
+ [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ i15 i14 i13 i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0
+ d_cal_fail d_cal_done d_cmp_clk d_cmp_swap d_hold_b d_hold_a d_cal_busy] ctrl
astrobes [d_cal_fail d_cal_done d_cmp_clk d_cmp_swap d_hold_b d_hold_a d_cal_busy]
+ [cal_fail cal_done cmp_clk_l cmp_swap_l hold_b_l hold_a_l cal_busy_l] to_pins
awords [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ i15 i14 i13 i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0]
+ [wq15 wq14 wq13 wq12 wq11 wq10 wq9 wq8 wq7 wq6 wq5 wq4 wq3 wq2 wq1 wq0
+ wi15 wi14 wi13 wi12 wi11 wi10 wi9 wi8 wi7 wi6 wi5 wi4 wi3 wi2 wi1 wi0] to_word

* LOGIC OUTPUT RESISTANCE
rcal_busy cal_busy_l cal_busy 100
rhold_a hold_a_l hold_a 100
rhold_b hold_b_l hold_b 100
rcmp_swap cmp_swap_l cmp_swap 100
rcmp_clk cmp_clk_l cmp_clk 100

* VM OUTPUT FROM THE WORDS
* Two's complement: the top bit weighs minus half the range. A state or trim change ramps every
* bit over the same 200 ps, so the word moves straight from its old value to its new one.
bword_i word_i 0 v = {lsb}*(1*v(wi0) + 2*v(wi1) + 4*v(wi2) + 8*v(wi3) + 16*v(wi4) + 32*v(wi5) + 64*v(wi6) + 128*v(wi7) + 256*v(wi8) + 512*v(wi9) + 1024*v(wi10) + 2048*v(wi11) + 4096*v(wi12) + 8192*v(wi13) + 16384*v(wi14)
+ - 32768*v(wi15))
bword_q word_q 0 v = {lsb}*(1*v(wq0) + 2*v(wq1) + 4*v(wq2) + 8*v(wq3) + 16*v(wq4) + 32*v(wq5) + 64*v(wq6) + 128*v(wq7) + 256*v(wq8) + 512*v(wq9) + 1024*v(wq10) + 2048*v(wq11) + 4096*v(wq12) + 8192*v(wq13) + 16384*v(wq14)
+ - 32768*v(wq15))
bsp srcp_tone 0 v = {vdd - 0.3} + 0.5*{drive}*(v(word_i)*cos(2*pi*2.45e9*time) - v(word_q)*sin(2*pi*2.45e9*time))
bsn srcn_tone 0 v = {vdd - 0.3} - 0.5*{drive}*(v(word_i)*cos(2*pi*2.45e9*time) - v(word_q)*sin(2*pi*2.45e9*time))

.control
set wr_singlescale
set wr_vecnames
save v(cmp_out) v(cmp_clk) v(cmp_swap) v(hold_a) v(cal_busy) v(cal_done) v(cal_fail) v(vdet)
+ v(xswap.ca1) v(xswap.cb1) v(xswap.ca2) v(xswap.cb2) v(pre_p) v(pre_n) v(word_i) v(word_q)
* 20 points a carrier period. The maximum step does not divide the 10 ns half cycle, so no step
* lands exactly on a digital event.
tran 10p 2.42u 0 19.7p
wrdata cal_loop_wave.txt v(cmp_out) v(cmp_clk) v(cmp_swap) v(hold_a) v(cal_busy) v(cal_done) v(cal_fail) v(vdet)
+ v(xswap.ca1) v(xswap.cb1) v(xswap.ca2) v(xswap.cb2) v(pre_p) v(pre_n) v(word_i) v(word_q)
.endc

.end
