* CODES FROM THE DECODER TABLE
* A q_sign_forced of 0 or 1 overrides the table's Q sign, and a code_forced of 0 to 31 (15 for cm) the
* table's code. The model fit sets single codes this way.
vq_sign_forced q_sign_forced 0 -1
vi_code_forced i_code_forced 0 -1
vq_code_forced q_code_forced 0 -1
vcm_code_forced cm_code_forced 0 -1

* START OF THE OPERATING POINT
* Newton's first iteration reads state_select before its source has set it, and a bit that is off there
* and on afterwards trapped the modulator's op in an oscillation. The nodeset makes every code bit start
* on instead, because a bit that then turns off converges directly.
.nodeset v(state_select)=-1

bi_sign i_sign 0 v = {vdd}*i_sign_of(v(state_select))
bi_code0 i_code0 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(i_code_forced) < -0.5 ? i_code0_of(v(state_select)) : bit(v(i_code_forced), 0))
bi_code1 i_code1 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(i_code_forced) < -0.5 ? i_code1_of(v(state_select)) : bit(v(i_code_forced), 1))
bi_code2 i_code2 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(i_code_forced) < -0.5 ? i_code2_of(v(state_select)) : bit(v(i_code_forced), 2))
bi_code3 i_code3 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(i_code_forced) < -0.5 ? i_code3_of(v(state_select)) : bit(v(i_code_forced), 3))
bi_code4 i_code4 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(i_code_forced) < -0.5 ? i_code4_of(v(state_select)) : bit(v(i_code_forced), 4))
bq_sign q_sign 0 v = v(q_sign_forced) < 0 ? {vdd}*q_sign_of(v(state_select)) : {vdd}*v(q_sign_forced)
bq_code0 q_code0 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(q_code_forced) < -0.5 ? q_code0_of(v(state_select)) : bit(v(q_code_forced), 0))
bq_code1 q_code1 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(q_code_forced) < -0.5 ? q_code1_of(v(state_select)) : bit(v(q_code_forced), 1))
bq_code2 q_code2 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(q_code_forced) < -0.5 ? q_code2_of(v(state_select)) : bit(v(q_code_forced), 2))
bq_code3 q_code3 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(q_code_forced) < -0.5 ? q_code3_of(v(state_select)) : bit(v(q_code_forced), 3))
bq_code4 q_code4 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(q_code_forced) < -0.5 ? q_code4_of(v(state_select)) : bit(v(q_code_forced), 4))
bcm_code0 cm_code0 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(cm_code_forced) < -0.5 ? cm_code0_of(v(state_select)) : bit(v(cm_code_forced), 0))
bcm_code1 cm_code1 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(cm_code_forced) < -0.5 ? cm_code1_of(v(state_select)) : bit(v(cm_code_forced), 1))
bcm_code2 cm_code2 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(cm_code_forced) < -0.5 ? cm_code2_of(v(state_select)) : bit(v(cm_code_forced), 2))
bcm_code3 cm_code3 0 v = {vdd}*(v(state_select) < -0.5 ? 1 : v(cm_code_forced) < -0.5 ? cm_code3_of(v(state_select)) : bit(v(cm_code_forced), 3))
