* CODES FROM THE DECODER TABLE
vi_sign i_sign 0 {vdd*i_sign_of(state)}
vi_code0 i_code0 0 {vdd*i_code0_of(state)}
vi_code1 i_code1 0 {vdd*i_code1_of(state)}
vi_code2 i_code2 0 {vdd*i_code2_of(state)}
vi_code3 i_code3 0 {vdd*i_code3_of(state)}
vi_code4 i_code4 0 {vdd*i_code4_of(state)}
vq_sign q_sign 0 {q_sign_forced < 0 ? vdd*q_sign_of(state) : vdd*q_sign_forced}
vq_code0 q_code0 0 {vdd*q_code0_of(state)}
vq_code1 q_code1 0 {vdd*q_code1_of(state)}
vq_code2 q_code2 0 {vdd*q_code2_of(state)}
vq_code3 q_code3 0 {vdd*q_code3_of(state)}
vq_code4 q_code4 0 {vdd*q_code4_of(state)}
vcm_code0 cm_code0 0 {vdd*cm_code0_of(state)}
vcm_code1 cm_code1 0 {vdd*cm_code1_of(state)}
vcm_code2 cm_code2 0 {vdd*cm_code2_of(state)}
vcm_code3 cm_code3 0 {vdd*cm_code3_of(state)}
