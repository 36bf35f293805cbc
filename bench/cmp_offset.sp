input-referred offset of sample_swap, preamplifier and StrongARM from a slow ramp of the held difference
* Each 80 ns decision holds A = cm + d/2 and B = cm - d/2, and d rises by one step a decision. The trip
* point of each order is read from the count of decisions on either side of it.
.param start=-4.5m step=0.15m

.include comparator_fixture.spice

* HELD DIFFERENCE
bdrive drive 0 v = v(cm) + 0.5*({start} + {step}*floor(time/80n))*(v(first) - v(second))

.control
* CM AT THE DETECTOR'S ZERO LEVEL
op
let zero_level = v(det_out)
alter vcm_set dc = $&zero_level
print zero_level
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
* A trip past either end of the ramp would read as the ramp's end, so it is flagged.
let trips_inside = (ones_order1 gt 0) * (ones_order1 lt 61) * (ones_order2 gt 0) * (ones_order2 lt 61)
print offset_mv offset_order2_mv offset_shared_mv ones_order1 ones_order2 trips_inside
.endc

.end
