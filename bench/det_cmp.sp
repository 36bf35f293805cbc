detector and comparator resolving a 0.15 dB step in both orders
.param level=0.07 step=1.017419

* SUPPLIES
vdd vdd 0 {vdd}
vsdet vdd vdd_det 0

* BIAS
xbias ib_bal_i ib_bal_q ib_vm ib_vga ib_buf ib_det vdd 0 bias
.include mirror_input.spice
xload_bal_i ib_bal_i 0 mirror_input
xload_bal_q ib_bal_q 0 mirror_input
xload_vm ib_vm 0 mirror_input

* TONE
* A is above B in the first decision and below it in the second, after seven cycles of lead-in.
venv env 0 pwl(0 {level} 140n {level} 140.1n {level*step} 160n {level*step} 160.1n {level}
+ 240n {level} 240.1n {level*step} 300n {level*step})
bsp srcp 0 v = {vdd - 0.3} + 0.5*v(env)*sin(2*pi*2.45e9*time)
bsn srcn 0 v = {vdd - 0.3} - 0.5*v(env)*sin(2*pi*2.45e9*time)
rsp srcp vinp 200
rsn srcn vinn 200

* CONTROLS
* Both caps track during the first cycles, as in the idle state of the sequencer.
vctl ctl 0 0
vcal cal_src 0 {vdd}
rcal cal_src cal 100
vha ha_src 0 pwl(0 {vdd} 160n {vdd} 160.1n 0 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0)
rha ha_src hold_a 100
vhb hb_src 0 pwl(0 {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0
+ 240n 0 240.1n {vdd} 260n {vdd} 260.1n 0)
rhb hb_src hold_b 100
vsw sw_src 0 pwl(0 0 200n 0 200.1n {vdd} 220n {vdd} 220.1n 0 280n 0 280.1n {vdd})
rsw sw_src cmp_swap 100
vck ck_src 0 pwl(0 0 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0 210n 0 210.1n {vdd} 220n {vdd} 220.1n 0
+ 270n 0 270.1n {vdd} 280n {vdd} 280.1n 0 290n 0 290.1n {vdd})
rck ck_src cmp_clk 100

* CHAIN
xvga vinp vinn outp outn ctl cal ib_vga vdd 0 vga
xbuf outp outn rfout ib_buf vdd 0 out_buffer
cpad rfout 0 150f
rload rfout 0 50
xdet outp outn vdet ib_det vdd_det 0 env_det
xss vdet hold_a hold_b cmp_swap cmp_p cmp_n vdd 0 sample_swap
xcmp cmp_p cmp_n cmp_clk cmp_out vdd 0 strongarm

.control
save v(cmp_out) v(vinp) v(vinn) v(vdet) v(xss.ca) v(xss.cb) v(vdd) i(vsdet)
tran 10p 300n 0 20p

* READINGS
meas tran supply find v(vdd) at=1n
meas tran i_det find i(vsdet) at=135n
meas tran vin_pp pp v(vinp) from=130n to=140n
meas tran first_d1 find v(cmp_out) at=199n
meas tran first_d2 find v(cmp_out) at=219n
meas tran second_d1 find v(cmp_out) at=279n
meas tran second_d2 find v(cmp_out) at=299.5n
meas tran first_a find v(xss.ca) at=185n
meas tran first_b find v(xss.cb) at=185n
meas tran second_a find v(xss.ca) at=265n
meas tran second_b find v(xss.cb) at=265n

* FIGURES
let d1_first = first_d1 gt supply/2
let d2_first = first_d2 gt supply/2
let d1_second = second_d1 gt supply/2
let d2_second = second_d2 gt supply/2
let resolved = d1_first*(1 - d2_first)*(1 - d1_second)*d2_second
let step_mv = 1000*(first_a - first_b)
let step_second_mv = 1000*(second_a - second_b)
let vin_peak_mv = 1000*vin_pp
let i_det_ma = 1000*i_det
print resolved step_mv step_second_mv d1_first d2_first d1_second d2_second vin_peak_mv i_det_ma
.endc

.end
