iq_trim_sweep: I to Q gain ratio against gain_trim at 2.45 GHz
.include ../ip/vector_modulator.spice
.param vdd=1.8
.param icode=31 qcode=0 cmcode=13 trim=16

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
vsqp sqp 0 dc 0 ac 0.5
vsqn sqn 0 dc 0 ac 0.5 180
rsqp sqp qp 300
rsqn sqn qn 300

* CODES
vis i_sign 0 0
vic0 i_code0 0 {vdd*(icode-2*floor(icode/2))}
vic1 i_code1 0 {vdd*(floor(icode/2)-2*floor(icode/4))}
vic2 i_code2 0 {vdd*(floor(icode/4)-2*floor(icode/8))}
vic3 i_code3 0 {vdd*(floor(icode/8)-2*floor(icode/16))}
vic4 i_code4 0 {vdd*floor(icode/16)}
vqs q_sign 0 0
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
* Both inputs carry the same tone, so each path is read against its own input.
foreach t 0 8 16 24 31
  alterparam trim=$t
  alterparam icode=31
  alterparam qcode=0
  reset
  ac lin 1 2.45e9 2.45e9
  let gi = mag((v(outp)-v(outn))/(v(ip)-v(in)))
  set iplot = $curplot
  alterparam icode=0
  alterparam qcode=31
  reset
  ac lin 1 2.45e9 2.45e9
  let gq = mag((v(outp)-v(outn))/(v(qp)-v(qn)))
  let ratio = db({$iplot}.gi/gq)
  echo "iq_ratio_db_trim$t = $&ratio"
  let ratio_$t = ratio
  set trimplot$t = $curplot
end
let range_up = {$trimplot31}.ratio_31 - {$trimplot16}.ratio_16
let range_down = {$trimplot0}.ratio_0 - {$trimplot16}.ratio_16
let step = ({$trimplot31}.ratio_31 - {$trimplot0}.ratio_0)/31
let step_low = ({$trimplot16}.ratio_16 - {$trimplot0}.ratio_0)/16
let step_high = ({$trimplot31}.ratio_31 - {$trimplot16}.ratio_16)/15
echo "trim_step_db = $&step"
echo "trim_step_low_db = $&step_low"
echo "trim_step_high_db = $&step_high"
echo "trim_range_up_db = $&range_up"
echo "trim_range_down_db = $&range_down"
.endc
.end
