vga and output buffer at 2.45 GHz over the gain range
.param kctl=1 kcal=0

* SUPPLIES
vdd vdd 0 {vdd}
vsvga vdd vdd_vga 0
vsbuf vdd vdd_buf 0

* BIAS
xbias ib_bal_i ib_bal_q ib_vm ib_vga ib_buf ib_det vdd 0 bias
.include mirror_input.spice
xload_bal_i ib_bal_i 0 mirror_input
xload_bal_q ib_bal_q 0 mirror_input
xload_vm ib_vm 0 mirror_input
xload_det ib_det 0 mirror_input

* SOURCE WITH THE VECTOR MODULATOR OUTPUT IMPEDANCE
* 150 ohm and 200 fF per side give the VM node the same drift over the gain range as the chain
* does at tt (about 4 degrees).
vcm cm 0 dc 0 ac 0
vsp srcp cm dc {vdd-0.3} ac 0.5
vsn srcn cm dc {vdd-0.3} ac 0.5 180
rsp srcp vinp 150
rsn srcn vinn 150
cvm_p vinp 0 200f
cvm_n vinn 0 200f

* CONTROLS
vctl ctl 0 {kctl*vdd}
vcal cal 0 {kcal*vdd}

* DEVICES UNDER TEST
xvga vinp vinn outp outn ctl cal ib_vga vdd_vga 0 vga
xbuf outp outn rfout ib_buf vdd_buf 0 out_buffer
cpad rfout 0 150f
rload rfout 0 50

.control
save all
op
let i_vga = i(vsvga)
let i_buf = i(vsbuf)
ac lin 1 2.45e9 2.45e9
let source = v(srcp) - v(srcn)
let vin = v(vinp) - v(vinn)
let vout = v(outp) - v(outn)
let gain_max = db(vout/vin)
let phase_max = 180/pi*cph(vout/source)
let phase_pins_max = 180/pi*cph(vout/vin)
let phase_in_max = 180/pi*cph(vin/source)
let buf_db = db(v(rfout)/vout)
let i_vga_ma = 1000*op1.i_vga
let i_buf_ma = 1000*op1.i_buf
set plot_max = $curplot

alterparam kctl=0.5
reset
ac lin 1 2.45e9 2.45e9
let gain_mid = db((v(outp) - v(outn))/(v(vinp) - v(vinn)))
set plot_mid = $curplot

alterparam kctl=0
reset
ac lin 1 2.45e9 2.45e9
let source = v(srcp) - v(srcn)
let vin = v(vinp) - v(vinn)
let vout = v(outp) - v(outn)
let gain_min = db(vout/vin)
let phase_min = 180/pi*cph(vout/source)
let phase_pins_min = 180/pi*cph(vout/vin)
let phase_in_min = 180/pi*cph(vin/source)
set plot_min = $curplot

* pin held at 0 V by a stiff source while calibration forces maximum gain
alterparam kctl=0
alterparam kcal=1
reset
op
let i_ctrl = -1e6*i(vctl)
set plot_calop = $curplot
ac lin 1 2.45e9 2.45e9
let gain_cal = db((v(outp) - v(outn))/(v(vinp) - v(vinn)))
set plot_cal = $curplot

* COMMON-MODE RECOVERY OF THE INPUT COUPLING
* A common-mode step at the VM output reaches the pair gates through the coupling capacitors and
* decays through the bias resistors and the replica behind vbin. A decision's two samples sit 20 ns
* apart, so the part of a step left at 20 ns is printed beside the time to 1/e.
alter @vcm[pwl] = [ 0 0 1n 0 1.1n 0.01 ]
tran 50p 201n
let gate_cm = (v(xvga.gp) + v(xvga.gn))/2
meas tran gate_start find gate_cm at=0.9n
meas tran gate_peak max gate_cm from=1n to=3n
let recovery = (gate_cm - gate_start)/(gate_peak - gate_start)
meas tran recovered_at when recovery=0.367879 fall=1
meas tran left_at_20ns find recovery at=21.1n
let coupling_tau_ns = (recovered_at - 1.1e-9)*1e9
set plot_coupling = $curplot

setplot $plot_max
let gain_max_db = gain_max
let gain_min_db = {$plot_min}.gain_min
let gain_mid_db = {$plot_mid}.gain_mid
let vga_range_db = gain_max_db - gain_min_db
let drift = phase_max - {$plot_min}.phase_min
let vga_phase_drift_deg = drift - 360*floor((drift + 180)/360)
let drift_pins = phase_pins_max - {$plot_min}.phase_pins_min
let vga_pin_drift_deg = drift_pins - 360*floor((drift_pins + 180)/360)
let drift_in = phase_in_max - {$plot_min}.phase_in_min
let vm_node_drift_deg = drift_in - 360*floor((drift_in + 180)/360)
let cal_gain_db = {$plot_cal}.gain_cal
let cal_gain_error_db = cal_gain_db - gain_max_db
let i_ctrl_ua = {$plot_calop}.i_ctrl
let vga_coupling_tau_ns = {$plot_coupling}.coupling_tau_ns
let vga_coupling_left_20ns = {$plot_coupling}.left_at_20ns
print gain_max_db gain_mid_db gain_min_db vga_range_db vga_phase_drift_deg vga_pin_drift_deg vm_node_drift_deg buf_db
print i_vga_ma i_buf_ma cal_gain_db cal_gain_error_db i_ctrl_ua vga_coupling_tau_ns vga_coupling_left_20ns
.endc
