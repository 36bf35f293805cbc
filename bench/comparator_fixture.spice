* SUPPLIES
vdd vdd 0 {vdd}

* BIAS, VGA AND DETECTOR
* env_det holds the tail mirror of the preamplifier. The VGA and buffer carry no tone and stand where
* the analog top has them, so a sample draws the same values in the comparator as in the chain.
xbias ib_bal_i ib_bal_q ib_vm ib_vga ib_buf ib_det vdd 0 bias
vvga_in vga_in 0 {vdd - 0.3}
vvga_ctrl vga_ctrl 0 0
xvga vga_in vga_in vga_p vga_n vga_ctrl vdd ib_vga vdd 0 vga
xbuf vga_p vga_n rfout ib_buf vdd 0 out_buffer
rload rfout 0 50
xdet vga_p vga_n det_out hold_a hold_b cmp_swap cmp_clk ib_det ib_tail vdd 0 env_det

* HELD DIFFERENCE SOURCE
* Each deck drives node drive at cm + d/2 while A is held and cm - d/2 while B is held. The 1.5 kohm
* source stands for the detector's output resistance. The detector takes its zero on state A, so A sits
* at the detector's zero level, and each deck sets cm to det_out after an op with every strobe low.
vcm_set cm 0 {vdd - 0.27}
vfirst first 0 pulse(0 1 0 0.1n 0.1n 19.9n 80n)
vsecond second 0 pulse(0 1 20n 0.1n 0.1n 19.9n 80n)
rdrive drive vdet 1.5k

* STROBES
* hold_a rises halfway through cycle 1, as the sequencer raises it.
vha ha_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 80n)
rha ha_src hold_a 100
vhb hb_src 0 pulse(0 {vdd} 20n 0.1n 0.1n 19.9n 80n)
rhb hb_src hold_b 100
vsw sw_src 0 pulse(0 {vdd} 60n 0.1n 0.1n 19.9n 80n)
rsw sw_src cmp_swap 100
vck1 ck_mid 0 pulse(0 {vdd} 50n 0.1n 0.1n 9.9n 80n)
vck2 ck_src ck_mid pulse(0 {vdd} 70n 0.1n 0.1n 9.9n 80n)
rck ck_src cmp_clk 100

* DEVICES UNDER TEST
xss vdet hold_a hold_b cmp_swap cmp_clk pre_p pre_n pre_short vdd 0 sample_swap
xpre pre_p pre_n cmp_p cmp_n pre_short ib_tail vdd 0 cmp_preamp
xcmp cmp_p cmp_n cmp_clk cmp_out vdd 0 strongarm

* MIRROR LOADS
.include mirror_input.spice
xload_bal_i ib_bal_i 0 mirror_input
xload_bal_q ib_bal_q 0 mirror_input
xload_vm ib_vm 0 mirror_input

