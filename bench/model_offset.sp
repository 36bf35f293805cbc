comparator offset of each order for the real-number model, from a coarse ramp of the held difference
* As in the cmp_offset bench, each 80 ns decision holds A = cm + d/2 and B = cm - d/2, and d rises by one
* step a decision. The ramp is coarser than that bench's, because the model needs the offset only to a
* small part of one trim code's held step.
.param start=-4.8m step=0.6m

.include comparator_fixture.spice

* HELD DIFFERENCE
bdrive drive 0 v = v(cm) + 0.5*({start} + {step}*floor(time/80n))*(v(first) - v(second))

.control
* CM AT THE DETECTOR'S ZERO LEVEL
op
let zero_level = v(det_out)
alter vcm_set dc = $&zero_level
save v(vdd) v(cmp_out)
tran 50p 1360n 0 0.2n
linearize v(cmp_out) v(vdd)
let supply = v(vdd)[0]
let index = 0
while index < 17
  let order1 = v(cmp_out)[floor((index*80n + 59.5n)/50p)] gt supply/2
  let order2 = v(cmp_out)[floor((index*80n + 79.5n)/50p)] gt supply/2
  echo "decision $&index $&order1 $&order2"
  let index = index + 1
end
.endc

.end
