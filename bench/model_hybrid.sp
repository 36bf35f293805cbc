model_hybrid: the model's hybrid and balun term at 2.45 GHz for every skew code
.param vdd=1.8
.param skew=0
.include frontend_dut.spice

.control
set appendwrite
set wr_singlescale
set wr_vecnames
let code = 0
while code < 8
  alterparam skew = $&code
  reset
  ac lin 1 2.45e9 2.45e9
  let bal_i = v(i_p) - v(i_n)
  let bal_q = v(q_n) - v(q_p)
  wrdata model_hybrid.txt bal_i bal_q
  destroy all
  let code = code + 1
end
.endc
.end
