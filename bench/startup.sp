kaibeam-rotator bias start-up after the supply ramp
vdd vdd 0 pwl(0 0 1u {vdd})
xbias ib_bal_i ib_bal_q ib_vm ib_vga ib_buf ib_det vdd 0 bias

* MIRROR INPUTS OF THE BLOCKS
.include mirror_input.spice
xload1 ib_bal_i 0 mirror_input
xload2 ib_bal_q 0 mirror_input
xload3 ib_vga 0 mirror_input
xload4 ib_buf 0 mirror_input
xload5 ib_det 0 mirror_input
vsense ib_vm ib_vm_load 0
xload6 ib_vm_load 0 mirror_input

.control
tran 2n 8u
meas tran ib_final find i(vsense) at=8u
let threshold = 0.95*ib_final
meas tran settle_time when i(vsense)=threshold cross=last
meas tran ib_peak max i(vsense) from=0 to=8u
let settle_us = settle_time*1e6
let ib_final_ua = ib_final*1e6
let overshoot_pct = (ib_peak/ib_final - 1)*100
print settle_us ib_final_ua overshoot_pct
.endc
