detection path noise on the held difference A - B, from .noise at the detector's operating point
* The gain stage is frozen (hold_a high, first-stage gates floating) and state A's caps track vdet, as
* between the zero and the end of a decision's sampling. The tone is left out, so the figure holds the
* detector's own noise and not the VGA's noise mixed down by the tone. In the op the floating gates
* settle on leakage about 0.3 V above vb. That moves only the first pair's common source, and its
* tail sets its current and so its gain.

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS
xbias ib_bal_i ib_bal_q ib_vm ib_vga ib_buf ib_det vdd 0 bias

* VGA INPUT
* The VM's output impedance, at the VM output's common mode, as in det_cmp.
vinp srcp 0 dc {vdd - 0.3} ac 1
vinn srcn 0 dc {vdd - 0.3}
rsp srcp vinp_vga 200
rsn srcn vinn_vga 200

* CONTROLS
vctl ctl 0 0
vcal cal 0 {vdd}
vha hold_a 0 {vdd}
vhb hold_b 0 0
vsw cmp_swap 0 0
vck cmp_clk 0 0

* DETECTION PATH
xvga vinp_vga vinn_vga outp outn ctl cal ib_vga vdd 0 vga
xbuf outp outn rfout ib_buf vdd 0 out_buffer
cpad rfout 0 150f
rload rfout 0 50
xdet outp outn vdet hold_a hold_b cmp_swap cmp_clk ib_det ib_tail vdd 0 env_det
xss vdet hold_a hold_b cmp_swap cmp_clk pre_p pre_n pre_short vdd 0 sample_swap
xpre pre_p pre_n cmp_p cmp_n pre_short ib_tail vdd 0 cmp_preamp
xcmp cmp_p cmp_n cmp_clk cmp_out vdd 0 strongarm

* MIRROR LOADS
* The blocks above come in the analog top's order, so a sample draws the same values as in the chain.
.include mirror_input.spice
xload_bal_i ib_bal_i 0 mirror_input
xload_bal_q ib_bal_q 0 mirror_input
xload_vm ib_vm 0 mirror_input

.control
set wr_vecnames
set wr_singlescale
op
print v(vdet) v(xdet.ga) v(xdet.gb) v(xdet.vb)
noise v(vdet) vinp dec 40 1e3 2e10
setplot noise1
wrdata det_noise.txt onoise_spectrum
.endc

.end
