* PADS AND LOAD
cpad_in rfin 0 150f
cpad_out rfout 0 150f
rload rfout 0 50

* DEVICE UNDER TEST
xdut rfin rfout vga_ctrl cal_busy
+ i_sign i_code0 i_code1 i_code2 i_code3 i_code4
+ q_sign q_code0 q_code1 q_code2 q_code3 q_code4
+ cm_code0 cm_code1 cm_code2 cm_code3
+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4
+ skew0 skew1 skew2 hold_a hold_b cmp_swap cmp_clk cmp_out vdd 0 kaibeam_rotator

* The detector's second stage starts from all nodes at 0 V and then oscillates in Newton, so one side
* of it is given its tt level.
.nodeset v(xdut.xdet.o1a)=1.12 v(xdut.xdet.db)=1.52

