* PHASE STATE, TRIMS AND GAIN
.param state=0 skew=4 trim=16 gain_control=1 q_sign_forced=-1
.func bit(value, index) {floor(value/2**index) - 2*floor(value/2**(index+1))}

vdd vdd 0 {vdd}
vvga_ctrl vga_ctrl 0 {gain_control*vdd}
vcal_busy cal_busy 0 0

* TRIMS
vgain_trim0 gain_trim0 0 {vdd*bit(trim, 0)}
vgain_trim1 gain_trim1 0 {vdd*bit(trim, 1)}
vgain_trim2 gain_trim2 0 {vdd*bit(trim, 2)}
vgain_trim3 gain_trim3 0 {vdd*bit(trim, 3)}
vgain_trim4 gain_trim4 0 {vdd*bit(trim, 4)}
vskew0 skew0 0 {vdd*bit(skew, 0)}
vskew1 skew1 0 {vdd*bit(skew, 1)}
vskew2 skew2 0 {vdd*bit(skew, 2)}

* CALIBRATION STROBES IDLE
vhold_a hold_a 0 0
vhold_b hold_b 0 0
vcmp_swap cmp_swap 0 0
vcmp_clk cmp_clk 0 0
