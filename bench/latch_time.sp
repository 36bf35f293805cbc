StrongARM latch time at a 0.3 mV held difference, and its margin to the preamplifier's input short
* Two decisions at +-5 mV settle the hold caps and the auto-zero, then A - B is +0.3 mV and -0.3 mV, each
* read in both orders. The latch time runs from the comparator clock's rising edge to the first latch
* output inverter past vdd/2; the margin runs from there to the input short's rising edge.

.include comparator_fixture.spice

* HELD DIFFERENCE
.param lead=5m held=0.3m
bdrive drive 0 v = v(cm) + 0.5*(time < 160n ? (time < 80n ? {lead} : -{lead}) : (time < 240n ? {held} : -{held}))*(v(first) - v(second))

.control
* CM AT THE DETECTOR'S ZERO LEVEL
op
let zero_level = v(det_out)
alter vcm_set dc = $&zero_level
print zero_level
save v(vdd) v(cmp_clk) v(pre_short) v(xcmp.sa) v(xcmp.sb)
tran 10p 330n 0 20p
let half = v(vdd)[0]/2
let split = abs(v(xcmp.sa) - v(xcmp.sb))
let latch_worst = 0
let margin_least = 1
* comparator edges of the +0.3 mV and -0.3 mV decisions, order 1 then order 2
foreach edge 210n 230n 290n 310n
  meas tran clock when v(cmp_clk)=$&half rise=1 from=$edge
  meas tran decided when split=$&half rise=1 from=$edge
  meas tran short when v(pre_short)=$&half rise=1 from=$edge
  let latch = decided - clock
  let margin = short - decided
  let latch_worst = (latch + latch_worst + abs(latch - latch_worst))/2
  let margin_least = (margin + margin_least - abs(margin - margin_least))/2
end
let latch_time_ns = 1e9*latch_worst
let latch_margin_ns = 1e9*margin_least
print latch_time_ns latch_margin_ns
.endc

.end
