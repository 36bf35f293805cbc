* SUPPLIES
vdd vdd 0 {vdd}

* BIAS
xbias ib_bal_i ib_bal_q ib_vm ib_vga ib_buf ib_det vdd 0 bias

* VGA AND BUFFER
* Calibration runs at maximum gain, which cal_busy forces with the vga_ctrl pin at 0 V.
vvga_ctrl vga_ctrl 0 0
xvga vinp vinn vga_p vga_n vga_ctrl cal_busy ib_vga vdd 0 vga
cw_vga_p vga_p 0 15f $ wire load estimate
cw_vga_n vga_n 0 15f $ wire load estimate
xbuffer vga_p vga_n rfout ib_buf vdd 0 out_buffer
cpad_out rfout 0 150f
rload rfout 0 50

* CALIBRATION PATH
* voffset moves the order-1 offset at the preamplifier input, and order 2 sees it reversed.
xdet vga_p vga_n vdet hold_a hold_b cmp_swap cmp_clk ib_det ib_tail vdd 0 env_det
xswap vdet hold_a hold_b cmp_swap cmp_clk swap_p pre_n pre_short vdd 0 sample_swap
voffset pre_p swap_p dc {offset}
xpre pre_p pre_n cmp_p cmp_n pre_short ib_tail vdd 0 cmp_preamp
xcmp cmp_p cmp_n cmp_clk cmp_out vdd 0 strongarm

* MIRROR INPUTS OF THE BLOCKS LEFT OUT
.include mirror_input.spice
xload_bal_i ib_bal_i 0 mirror_input
xload_bal_q ib_bal_q 0 mirror_input
xload_vm ib_vm 0 mirror_input

* VM OUTPUT IMPEDANCE
* The AC sources give the divider between the tone sources and the VGA input.
vacp srcp srcp_tone dc 0 ac 0.5
vacn srcn srcn_tone dc 0 ac 0.5 180
rsp srcp vinp 200
rsn srcn vinn 200
cw_vm_p vinp 0 15f $ wire load estimate
cw_vm_n vinn 0 15f $ wire load estimate
