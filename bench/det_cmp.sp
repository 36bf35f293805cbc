detector, preamplifier and comparator resolving a 0.15 dB step in both orders at three tone levels
* chain_level is the VM output amplitude (differential peak) for the -20 dBm tone. det_cmp.py replaces
* it with the figure of the corner's own chain AC run.
.param chain_level=0.069
.param step=1.017419

* SUPPLIES
vdd vdd 0 {vdd}
vsdet vdd vdd_det 0
vspre vdd vdd_pre 0

* BIAS
xbias ib_bal_i ib_bal_q ib_vm ib_vga ib_buf ib_det vdd 0 bias

* TONE
* Three idle cycles and one unjudged decision at the chain level bring the caps and the preamplifier
* inputs to their working levels. Two decisions follow: A above B, then A below B, each by one step.
* In cycles 3 and 4 the tone stays at state B, as the sequencer leaves it. At the chain level and 3 dB
* above, four more decisions put B at +1, -1, +2.5 and -2.5 dB from A: a trim search's largest first
* decisions, and the tone check's 1.8 dB with the imbalance before trim on top. There B may clip.
vtarget target 0 {chain_level}
vdrive drive 0 1
venv env 0 pwl(0 1 140n 1 140.1n {step} 160n {step} 160.1n 1 240n 1 240.1n {step} 300n {step}
+ 300.1n 1 320n 1 320.1n 1.122018 380n 1.122018 380.1n 1 400n 1 400.1n 0.891251 460n 0.891251
+ 460.1n 1 480n 1 480.1n 1.333521 540n 1.333521 540.1n 1 560n 1 560.1n 0.749894 620n 0.749894)
bsp srcp_tone 0 v = {vdd - 0.3} + 0.5*v(drive)*v(env)*sin(2*pi*2.45e9*time)
bsn srcn_tone 0 v = {vdd - 0.3} - 0.5*v(drive)*v(env)*sin(2*pi*2.45e9*time)
vacp srcp srcp_tone dc 0 ac 0.5
vacn srcn srcn_tone dc 0 ac 0.5 180
rsp srcp vinp 200
rsn srcn vinn 200

* CONTROLS
* Decisions start every 80 ns from 60 ns, as the sequencer runs them. hold_a rises halfway through
* cycle 1, so the detector takes its zero on state A first.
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
xvga vinp vinn outp outn ctl cal ib_vga vdd 0 vga
xbuf outp outn rfout ib_buf vdd 0 out_buffer
cpad rfout 0 150f
rload rfout 0 50
xdet outp outn vdet hold_a hold_b cmp_swap cmp_clk ib_det ib_tail vdd_det 0 env_det
xss vdet hold_a hold_b cmp_swap cmp_clk pre_p pre_n pre_short vdd 0 sample_swap
xpre pre_p pre_n cmp_p cmp_n pre_short ib_tail vdd_pre 0 cmp_preamp
xcmp cmp_p cmp_n cmp_clk cmp_out vdd 0 strongarm

* MIRROR LOADS
* The blocks above come in the analog top's order, so a sample draws the same values as in the chain.
.include mirror_input.spice
xload_bal_i ib_bal_i 0 mirror_input
xload_bal_q ib_bal_q 0 mirror_input
xload_vm ib_vm 0 mirror_input

.control
* DRIVE FOR THE CHAIN LEVEL
* The AC run gives the divider between the source and the VGA input, so the transient drives the VGA
* input at the chain's own amplitude.
op
let target_v = v(target)
ac lin 1 2.45e9 2.45e9
let drive_gain = mag(v(vinp) - v(vinn))
let drive_v = op1.target_v/drive_gain
print drive_v
set drive_value = "$&drive_v"

save v(xdet.fs) v(xdet.o1a) v(xdet.o1b) v(xdet.ga) v(xdet.gb) v(vdd) v(cmp_out) v(vinp) v(vinn) v(vdet) v(xdet.sg) v(xss.ca1) v(xss.cb1) v(xss.ca2) v(xss.cb2)
+ v(pre_p) v(pre_n) v(cmp_p) v(cmp_n) v(xpre.tail) i(vsdet) i(vspre)
* 3 dB below, at and 3 dB above the chain level
* The large differences run at the chain level and above; det_cmp.py sets large to 0 on a mismatch sample.
* Vectors belong to the plot that was current, so the choice is kept in a variable across the runs.
set large = 1
foreach level_gain 0.707946 1 1.412538
  let drive_now = $drive_value*$level_gain
  alter vdrive dc = $&drive_now
  let level_now = $level_gain
  let long_run = $large * (level_now gt 0.9)
  set long = $&long_run
  if $long
    tran 10p 620n 0 20p
  else
    tran 10p 300n 0 20p
  end
  let pre_diff = v(pre_p) - v(pre_n)
  let out_diff = v(cmp_p) - v(cmp_n)
  meas tran supply find v(vdd) at=41n
  meas tran vin_pp pp v(vinp) from=130n to=140n
  meas tran i_det find i(vsdet) at=135n
  meas tran i_pre find i(vspre) at=135n
  meas tran vdet_a find v(vdet) at=159.5n
  meas tran gain_source find v(xdet.sg) at=159.5n
  meas tran a1_first find v(xss.ca1) at=181n
  meas tran b1_first find v(xss.cb1) at=181n
  meas tran a2_first find v(xss.ca2) at=181n
  meas tran b2_first find v(xss.cb2) at=181n
  meas tran a1_second find v(xss.ca1) at=261n
  meas tran b1_second find v(xss.cb1) at=261n
  meas tran a2_second find v(xss.ca2) at=261n
  meas tran b2_second find v(xss.cb2) at=261n
  meas tran pre1_first find pre_diff at=189.9n
  meas tran pre2_first find pre_diff at=209.9n
  meas tran pre1_second find pre_diff at=269.9n
  meas tran pre2_second find pre_diff at=289.9n
  meas tran out1_first find out_diff at=189.9n
  meas tran tail_first find v(xpre.tail) at=189.9n
  meas tran d1_first find v(cmp_out) at=199.5n
  meas tran d2_first find v(cmp_out) at=219.5n
  meas tran d1_second find v(cmp_out) at=279.5n
  meas tran d2_second find v(cmp_out) at=299.5n
  echo "level $level_gain"
  print supply vin_pp i_det i_pre vdet_a gain_source a1_first b1_first a2_first b2_first a1_second b1_second a2_second b2_second
  print pre1_first pre2_first pre1_second pre2_second out1_first tail_first d1_first d2_first d1_second d2_second
  if $long
    meas tran large_up_held find v(xss.ca1) at=341n
    meas tran large_up_held_b find v(xss.cb1) at=341n
    meas tran d1_large_up find v(cmp_out) at=359.5n
    meas tran d2_large_up find v(cmp_out) at=379.5n
    meas tran d1_large_down find v(cmp_out) at=439.5n
    meas tran d2_large_down find v(cmp_out) at=459.5n
    meas tran d1_largest_up find v(cmp_out) at=519.5n
    meas tran d2_largest_up find v(cmp_out) at=539.5n
    meas tran d1_largest_down find v(cmp_out) at=599.5n
    meas tran d2_largest_down find v(cmp_out) at=619.5n
    meas tran b_largest_up find v(xss.cb1) at=501n
    meas tran b_largest_down find v(xss.cb1) at=581n
    meas tran a_largest_down find v(xss.ca1) at=581n
    print d1_large_up d2_large_up d1_large_down d2_large_down d1_largest_up d2_largest_up
    print d1_largest_down d2_largest_down large_up_held large_up_held_b b_largest_up b_largest_down a_largest_down
  end
end
.endc

.end
