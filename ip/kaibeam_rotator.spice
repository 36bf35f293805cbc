.subckt kaibeam_rotator rfin rfout vga_ctrl cal_busy
+ i_sign i_code0 i_code1 i_code2 i_code3 i_code4
+ q_sign q_code0 q_code1 q_code2 q_code3 q_code4
+ cm_code0 cm_code1 cm_code2 cm_code3
+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4
+ skew0 skew1 skew2 hold_a hold_b cmp_swap cmp_clk cmp_out vdd vss

* A sample's mismatch draws follow the device order, so the blocks that the detection-path benches
* also build come first, in the order those benches build them.

* BIAS
xbias ib_bal_i ib_bal_q ib_vm ib_vga ib_buf ib_det vdd vss bias

* VGA AND BUFFERS
xvga vm_p vm_n vga_p vga_n vga_ctrl cal_busy ib_vga vdd vss vga
cw_vga_p vga_p vss 15f $ wire load estimate
cw_vga_n vga_n vss 15f $ wire load estimate
xbuffer vga_p vga_n rfout ib_buf vdd vss out_buffer

* CALIBRATION PATH
xdet vga_p vga_n vdet hold_a hold_b cmp_swap cmp_clk ib_det ib_tail vdd vss env_det
xswap vdet hold_a hold_b cmp_swap cmp_clk pre_p pre_n pre_short vdd vss sample_swap
xpre pre_p pre_n cmp_p cmp_n pre_short ib_tail vdd vss cmp_preamp
xcmp cmp_p cmp_n cmp_clk cmp_out vdd vss strongarm

* HYBRID AND BALUNS
xhybrid rfin port_i port_q skew0 skew1 skew2 vdd vss hybrid
xbalun_i port_i bal_ip bal_in ib_bal_i vdd vss balun
xbalun_q port_q bal_qp bal_qn ib_bal_q vdd vss balun
cw_bal_ip bal_ip vss 20f $ wire load estimate
cw_bal_in bal_in vss 20f $ wire load estimate
cw_bal_qp bal_qp vss 20f $ wire load estimate
cw_bal_qn bal_qn vss 20f $ wire load estimate

* VECTOR MODULATOR
* The Q pair is crossed because the coupled port lags the through port, so the phase then advances
* with the state.
xvm bal_ip bal_in bal_qn bal_qp vm_p vm_n
+ i_sign i_code0 i_code1 i_code2 i_code3 i_code4
+ q_sign q_code0 q_code1 q_code2 q_code3 q_code4
+ cm_code0 cm_code1 cm_code2 cm_code3
+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 ib_vm vdd vss vector_modulator
cw_vm_p vm_p vss 15f $ wire load estimate
cw_vm_n vm_n vss 15f $ wire load estimate
.ends
