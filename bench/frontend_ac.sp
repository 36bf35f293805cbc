frontend_ac: hybrid and baluns from a 50 ohm source, all skew codes
.param vdd=1.8
.param skew=4

.include frontend_dut.spice

.control
let s11_worst = -1000
let s11_low_worst = -1000
let s11_high_worst = -1000
let quad = vector(8)
let iq_amp = 0
let gain_i = 0
let gain_q = 0
let balun_i_amp = 0
let balun_q_amp = 0
let balun_i_phase = 0
let balun_q_phase = 0
let code = 0

* SKEW CODE SWEEP
* 21 points put 2.45 GHz at index 15.
while code < 8
  alterparam skew = $&code
  reset
  ac lin 21 2.3e9 2.5e9
  let s11 = db(v(rfin) - 1)
  let out_i = v(i_p) - v(i_n)
  let out_q = v(q_p) - v(q_n)
  let lag = ph(out_i / out_q) * 180 / pi
  let quad[code] = lag[15]
  if vecmax(s11) > s11_worst
    let s11_worst = vecmax(s11)
  end
  if s11[0] > s11_low_worst
    let s11_low_worst = s11[0]
  end
  if s11[20] > s11_high_worst
    let s11_high_worst = s11[20]
  end
  if code eq 4
    let iq_amp = db(out_i[15]) - db(out_q[15])
    let gain_i = db(out_i[15])
    let gain_q = db(out_q[15])
    let split_i = -v(i_p) / v(i_n)
    let split_q = -v(q_p) / v(q_n)
    let balun_i_amp = db(split_i[15])
    let balun_q_amp = db(split_q[15])
    let balun_i_phase = ph(split_i[15]) * 180 / pi
    let balun_q_phase = ph(split_q[15]) * 180 / pi
  end
  let code = code + 1
end

* FIGURES
echo s11_db = $&s11_worst
echo s11_2g3_db = $&s11_low_worst
echo s11_2g5_db = $&s11_high_worst
let code = 0
while code < 8
  let value = quad[code]
  echo quad_deg_code$&code = $&value
  let code = code + 1
end
let step = (quad[7] - quad[0]) / 7
echo skew_step_deg = $&step

* BALANCING CODE
* Interpolated where the quadrature crosses 90 degrees, or extrapolated past an end of the range.
let balance = 7 * (90 - quad[0]) / (quad[7] - quad[0])
let code = 0
while code < 7
  let below = quad[code] - 90
  let above = quad[code + 1] - 90
  if below * above le 0
    let balance = code + below / (below - above)
  end
  let code = code + 1
end
let margin = balance
if 7 - balance < margin
  let margin = 7 - balance
end
echo skew_balance_code = $&balance
echo skew_balance_margin_codes = $&margin
echo iq_amp_db = $&iq_amp
echo gain_i_db = $&gain_i
echo gain_q_db = $&gain_q
echo balun_i_amp_db = $&balun_i_amp
echo balun_q_amp_db = $&balun_q_amp
echo balun_i_phase_err_deg = $&balun_i_phase
echo balun_q_phase_err_deg = $&balun_q_phase
.endc
.end
