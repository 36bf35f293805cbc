input-referred offset of sample_swap, preamplifier and StrongARM from a slow ramp of the held difference
* Each 80 ns decision holds A = vcm + d/2 and B = vcm - d/2, and d rises by one step a decision. The trip
* point of each order is read from the count of decisions on either side of it.
.param start=-4.5m step=0.15m vcm={vdd - 0.27}

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS
* env_det holds the tail mirror of the preamplifier. Its inputs sit at a fixed level.
xbias ib_bal_i ib_bal_q ib_vm ib_vga ib_buf ib_det vdd 0 bias
.include mirror_input.spice
xload_bal_i ib_bal_i 0 mirror_input
xload_bal_q ib_bal_q 0 mirror_input
xload_vm ib_vm 0 mirror_input
xload_vga ib_vga 0 mirror_input
xload_buf ib_buf 0 mirror_input
vin_dc det_in 0 {vdd - 0.3}
xdet det_in det_in det_out hold_a hold_b cmp_swap cmp_clk ib_det ib_tail vdd 0 env_det

* HELD DIFFERENCE
* The 1.5 kohm source stands for the detector's output resistance.
vfirst first 0 pulse(0 1 0 0.1n 0.1n 19.9n 80n)
vsecond second 0 pulse(0 1 20n 0.1n 0.1n 19.9n 80n)
bdrive drive 0 v = {vcm} + 0.5*({start} + {step}*floor(time/80n))*(v(first) - v(second))
rdrive drive vdet 1.5k

* STROBES
vha ha_src 0 pulse(0 {vdd} 0 0.1n 0.1n 19.9n 80n)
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

.control
save v(vdd) v(cmp_out) v(vdet) v(pre_p) v(pre_n)
tran 50p 4880n 0 0.2n
* Uniform 50 ps steps, so a decision is read by its index.
linearize v(cmp_out) v(vdd)
let supply = v(vdd)[0]
let ones_order1 = 0
let ones_order2 = 0
let index = 0
while index < 61
  let order1 = v(cmp_out)[floor((index*80n + 59.5n)/50p)]
  let order2 = v(cmp_out)[floor((index*80n + 79.5n)/50p)]
  let ones_order1 = ones_order1 + (order1 gt supply/2)
  let ones_order2 = ones_order2 + (order2 gt supply/2)
  let index = index + 1
end

* FIGURES
* Order 1 reads 1 once A - B passes its trip point. Order 2 presents B - A and reads 1 below its own trip,
* which is negated so that both orders give the offset with the same sign. Their half difference is what
* the two orders do not cancel.
let offset_mv = 1000*(-4.5m + 0.15m*(61 - ones_order1) - 0.075m)
let offset_order2_mv = -1000*(-4.5m + 0.15m*ones_order2 - 0.075m)
let offset_shared_mv = (offset_mv - offset_order2_mv)/2
print offset_mv offset_order2_mv offset_shared_mv ones_order1 ones_order2
.endc

.end
