vm_codes: vector modulator path gain, phase and feedthrough at 2.45 GHz
.include ../ip/vector_modulator.spice
.param vdd=1.8
.param icode=31 qcode=0 cmcode=13 isign=0 qsign=0 trim=16 aq=0.5

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias ib_bal_i ib_bal_q ibias ib_vga ib_buf ib_det vddb 0 bias
.include mirror_input.spice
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
vsqp sqp 0 dc 0 ac {aq} 90
vsqn sqn 0 dc 0 ac {aq} 270
rsqp sqp qp 300
rsqn sqn qn 300

* CODES
vis i_sign 0 {vdd*isign}
vic0 i_code0 0 {vdd*(icode-2*floor(icode/2))}
vic1 i_code1 0 {vdd*(floor(icode/2)-2*floor(icode/4))}
vic2 i_code2 0 {vdd*(floor(icode/4)-2*floor(icode/8))}
vic3 i_code3 0 {vdd*(floor(icode/8)-2*floor(icode/16))}
vic4 i_code4 0 {vdd*floor(icode/16)}
vqs q_sign 0 {vdd*qsign}
vqc0 q_code0 0 {vdd*(qcode-2*floor(qcode/2))}
vqc1 q_code1 0 {vdd*(floor(qcode/2)-2*floor(qcode/4))}
vqc2 q_code2 0 {vdd*(floor(qcode/4)-2*floor(qcode/8))}
vqc3 q_code3 0 {vdd*(floor(qcode/8)-2*floor(qcode/16))}
vqc4 q_code4 0 {vdd*floor(qcode/16)}
vcc0 cm_code0 0 {vdd*(cmcode-2*floor(cmcode/2))}
vcc1 cm_code1 0 {vdd*(floor(cmcode/2)-2*floor(cmcode/4))}
vcc2 cm_code2 0 {vdd*(floor(cmcode/4)-2*floor(cmcode/8))}
vcc3 cm_code3 0 {vdd*floor(cmcode/8)}
vgt0 gain_trim0 0 {vdd*(trim-2*floor(trim/2))}
vgt1 gain_trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vgt2 gain_trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vgt3 gain_trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vgt4 gain_trim4 0 {vdd*floor(trim/16)}

xvm ip in qp qn outp outn i_sign i_code0 i_code1 i_code2 i_code3 i_code4
+ q_sign q_code0 q_code1 q_code2 q_code3 q_code4 cm_code0 cm_code1 cm_code2 cm_code3
+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 ibias vdd 0 vector_modulator

* VGA INPUT ESTIMATE
cloadp outp 0 100f
cloadn outn 0 100f

.control
* The Q input stays driven in quadrature. Half the difference of the two I signs is the
* I path alone, because the idle Q cell's feedthrough does not follow the I sign.
foreach c 31 22 3 1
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
  let phase0 = 180/pi*ph({$plot0}.h)
  let phase1 = 180/pi*ph(h)
  let flip = phase1 - phase0
  let flip = flip - 360*floor((flip+180)/360)
  echo "gain_db_code$c = $&gain"
  echo "phase_deg_code$c = $&phase"
  echo "phase_sign0_deg_code$c = $&phase0"
  echo "phase_sign1_deg_code$c = $&phase1"
  echo "sign_flip_deg_code$c = $&flip"
  let gain_$c = gain
  let phase_$c = phase
  set plot$c = $curplot
end

let dgain = {$plot22}.gain_22 - {$plot31}.gain_31
let dphase = {$plot22}.phase_22 - {$plot31}.phase_31
echo "gain_vs31_db_code22 = $&dgain"
echo "phase_vs31_deg_code22 = $&dphase"
let dgain = {$plot3}.gain_3 - {$plot31}.gain_31
let dphase = {$plot3}.phase_3 - {$plot31}.phase_31
echo "gain_vs31_db_code3 = $&dgain"
echo "phase_vs31_deg_code3 = $&dphase"
let dgain = {$plot1}.gain_1 - {$plot31}.gain_31
let dphase = {$plot1}.phase_1 - {$plot31}.phase_31
echo "gain_vs31_db_code1 = $&dgain"
echo "phase_vs31_deg_code1 = $&dphase"

* IDLE FEEDTHROUGH
alterparam isign=0
foreach s 0 1
  alterparam qsign=$s
  alterparam icode=31
  reset
  ac lin 1 2.45e9 2.45e9
  let h = (v(outp)-v(outn))/(v(ip)-v(in))
  set plot0 = $curplot
  alterparam icode=0
  reset
  ac lin 1 2.45e9 2.45e9
  let h = (v(outp)-v(outn))/(v(ip)-v(in))
  let full = db({$plot0}.h)
  let ft = db(h) - full
  echo "gain31_db_qsign$s = $&full"
  echo "feedthrough_db_qsign$s = $&ft"
  set full$s = "$&full"
end
let split = $full1 - $full0
echo "gain31_qsign_split_db = $&split"

* SUPPLY CURRENT AT TWO STATES
alterparam qsign=0
alterparam icode=31
alterparam qcode=0
alterparam cmcode=13
reset
op
let idd = -i(vdd)*1e3
echo "idd_ma_i31_q0 = $&idd"
set idd0 = "$&idd"
alterparam icode=22
alterparam qcode=22
alterparam cmcode=0
reset
op
let idd = -i(vdd)*1e3
echo "idd_ma_i22_q22 = $&idd"
let didd = idd - $idd0
echo "idd_step_ma = $&didd"
.endc
.end
