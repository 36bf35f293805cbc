vm_core_ac: I cell gain and phase at codes 1 and 31 on the drawn core at 2.45 GHz
.include ../ip/vector_modulator.spice
.include ../ip/iq_trim.spice
.include ../ip/dac_switch.spice
.include ../ip/bias.spice
.include mirror_input.spice
.param vdd=1.8
.param icode=31 isign=0 trim=16

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias ib_bal_i ib_bal_q ibias ib_vga ib_buf ib_det vddb 0 bias
xload_bal_i ib_bal_i 0 mirror_input
xload_bal_q ib_bal_q 0 mirror_input
xload_vga ib_vga 0 mirror_input
xload_buf ib_buf 0 mirror_input
xload_det ib_det 0 mirror_input

* BALUN OUTPUTS, 300 OHM A SIDE
vsip sip 0 dc 0 ac 0.5
vsin sin 0 dc 0 ac 0.5 180
rsip sip ip 300
rsin sin in 300
rsqp qp 0 300
rsqn qn 0 300

* CODES
* The Q cell is idle at code 0 and the common-mode DAC holds its calibrated 13.
vis i_sign 0 {vdd*isign}
vic0 i_code0 0 {vdd*(icode-2*floor(icode/2))}
vic1 i_code1 0 {vdd*(floor(icode/2)-2*floor(icode/4))}
vic2 i_code2 0 {vdd*(floor(icode/4)-2*floor(icode/8))}
vic3 i_code3 0 {vdd*(floor(icode/8)-2*floor(icode/16))}
vic4 i_code4 0 {vdd*floor(icode/16)}
vcc0 cm_code0 0 {vdd}
vcc1 cm_code1 0 0
vcc2 cm_code2 0 {vdd}
vcc3 cm_code3 0 {vdd}
vgt0 gain_trim0 0 {vdd*(trim-2*floor(trim/2))}
vgt1 gain_trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vgt2 gain_trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vgt3 gain_trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vgt4 gain_trim4 0 {vdd*floor(trim/16)}

xvm ip in qp qn outp outn i_sign i_code0 i_code1 i_code2 i_code3 i_code4
+ 0 0 0 0 0 0 cm_code0 cm_code1 cm_code2 cm_code3
+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 ibias vdd 0 vector_modulator

* VGA INPUT ESTIMATE
cloadp outp 0 100f
cloadn outn 0 100f

.control
* Half the difference of the two I signs is the I path alone, without the idle Q feedthrough.
foreach c 31 1
  alterparam icode=$c
  alterparam isign=0
  reset
  ac lin 1 2.45e9 2.45e9
  let h = (v(outp)-v(outn))/(v(ip)-v(in))
  set plot0 = $curplot
  alterparam isign=1
  reset
  ac lin 1 2.45e9 2.45e9
  let h = (v(outp)-v(outn))/(v(ip)-v(in))
  let path = ({$plot0}.h - h)/2
  let gain = db(path)
  let phase = 180/pi*ph(path)
  echo "gain_db_code$c = $&gain"
  echo "phase_deg_code$c = $&phase"
  let gain_$c = gain
  let phase_$c = phase
  set plot$c = $curplot
end

* The ideal code 1 gain is 1/31 of code 31, or -29.83 dB.
let error = {$plot1}.gain_1 - {$plot31}.gain_31 + 20*log10(31)
let shift = {$plot1}.phase_1 - {$plot31}.phase_31
let shift = shift - 360*floor((shift+180)/360)
echo "lsb_gain_error_db = $&error"
echo "lsb_phase_deg = $&shift"
.endc
.end
