detection path transfer for the real-number model: the zero on A, then B at +-0.15 dB, at +6 dB and with no tone
* calibration.py replaces chain_level with the VM output amplitude of its own chain points.
.param chain_level=0.069
.param step=1.017419

* SUPPLIES
vdd vdd 0 {vdd}
vsdet vdd vdd_det 0
vspre vdd vdd_pre 0

* BIAS
xbias ib_bal_i ib_bal_q ib_vm ib_vga ib_buf ib_det vdd 0 bias

* TONE
* Three idle cycles and one unjudged decision settle the detector at the chain level. In the decisions
* that follow, A stays at the chain level and B is 0.15 dB above it, 0.15 dB below it, 6 dB above it,
* equal to it, and off. The +6 dB and the off decisions clip the detector's output, so they give its range
* about the zero. The +6 dB B left the next zero 0.25 V low at tt, so a decision at equal levels follows it.
vtarget target 0 {chain_level}
vdrive drive 0 1
venv env 0 pwl(0 1 160n 1 160.1n {step} 220n {step} 220.1n 1 240n 1 240.1n {1/step} 300n {1/step}
+ 300.1n 1 320n 1 320.1n 2 380n 2 380.1n 1 480n 1 480.1n 0 520n 0)
bsp srcp_tone 0 v = {vdd - 0.3} + 0.5*v(drive)*v(env)*sin(2*pi*2.45e9*time)
bsn srcn_tone 0 v = {vdd - 0.3} - 0.5*v(drive)*v(env)*sin(2*pi*2.45e9*time)
vacp srcp srcp_tone dc 0 ac 0.5
vacn srcn srcn_tone dc 0 ac 0.5 180
rsp srcp vinp 200
rsn srcn vinn 200

* CONTROLS
vctl ctl 0 0
vcal cal_src 0 {vdd}
rcal cal_src cal 100
vha ha_src 0 pulse(0 {vdd} 70n 0.1n 0.1n 9.9n 80n)
rha ha_src hold_a 100
vhb hb_src 0 pulse(0 {vdd} 80n 0.1n 0.1n 19.9n 80n)
rhb hb_src hold_b 100
vsw sw_src 0 pulse(0 {vdd} 120n 0.1n 0.1n 19.9n 80n)
rsw sw_src cmp_swap 100
vck1 ck_mid 0 pulse(0 {vdd} 110n 0.1n 0.1n 9.9n 80n)
vck2 ck_src ck_mid pulse(0 {vdd} 130n 0.1n 0.1n 9.9n 80n)
rck ck_src cmp_clk 100

* CHAIN
* The blocks come in the analog top's order, so a sample draws the same values as in the chain.
xvga vinp vinn outp outn ctl cal ib_vga vdd 0 vga
xbuf outp outn rfout ib_buf vdd 0 out_buffer
cpad rfout 0 150f
rload rfout 0 50
xdet outp outn vdet hold_a hold_b cmp_swap cmp_clk ib_det ib_tail vdd_det 0 env_det
xss vdet hold_a hold_b cmp_swap cmp_clk pre_p pre_n pre_short vdd 0 sample_swap
xpre pre_p pre_n cmp_p cmp_n pre_short ib_tail vdd_pre 0 cmp_preamp
xcmp cmp_p cmp_n cmp_clk cmp_out vdd 0 strongarm

* MIRROR LOADS
.include mirror_input.spice
xload_bal_i ib_bal_i 0 mirror_input
xload_bal_q ib_bal_q 0 mirror_input
xload_vm ib_vm 0 mirror_input

.control
* DRIVE FOR THE CHAIN LEVEL
op
let target_v = v(target)
ac lin 1 2.45e9 2.45e9
let drive_gain = mag(v(vinp) - v(vinn))
let drive_v = op1.target_v/drive_gain
alter vdrive dc = $&drive_v

* HELD A AND B
* Each decision's caps are read just after hold_b falls.
save v(xss.ca1) v(xss.cb1)
tran 10p 502n 0 20p
meas tran zero_up find v(xss.ca1) at=181n
meas tran held_up find v(xss.cb1) at=181n
meas tran zero_down find v(xss.ca1) at=261n
meas tran held_down find v(xss.cb1) at=261n
meas tran zero_high find v(xss.ca1) at=341n
meas tran held_high find v(xss.cb1) at=341n
meas tran zero_equal find v(xss.ca1) at=421n
meas tran held_equal find v(xss.cb1) at=421n
meas tran zero_off find v(xss.ca1) at=501n
meas tran held_off find v(xss.cb1) at=501n
echo "detector transfer"
print zero_up held_up zero_down held_down zero_high held_high zero_equal held_equal zero_off held_off
.endc

.end
