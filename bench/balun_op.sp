balun_op: operating point of the hybrid and both baluns
.param vdd=1.8
.param skew=4

* SUPPLY AND CONTROL
* The bias feed has its own supply so that vdd carries only the blocks' current.
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vskew0 skew0 0 {vdd*(skew-2*floor(skew/2))}
vskew1 skew1 0 {vdd*(floor(skew/2)-2*floor(skew/4))}
vskew2 skew2 0 {vdd*floor(skew/4)}

* BIAS
xbias ibias_i ibias_q ib_vm ib_vga ib_buf ib_det vdd_bias 0 bias
.include mirror_input.spice
xload_vm ib_vm 0 mirror_input
xload_vga ib_vga 0 mirror_input
xload_buf ib_buf 0 mirror_input
xload_det ib_det 0 mirror_input

* SOURCE AND PAD
vrf source 0 dc 0
rsource source rfin 50
cpad rfin 0 150f

* DEVICE UNDER TEST
xhybrid rfin thru cpl skew0 skew1 skew2 vdd 0 hybrid
xbalun_i thru i_p i_n ibias_i vdd 0 balun
xbalun_q cpl q_p q_n ibias_q vdd 0 balun

* VECTOR MODULATOR INPUT ESTIMATE
cload_ip i_p 0 150f
cload_in i_n 0 150f
cload_qp q_p 0 150f
cload_qn q_n 0 150f
rload_ip i_p mid 10k
rload_in i_n mid 10k
rload_qp q_p mid 10k
rload_qn q_n mid 10k
vmid mid 0 {vdd/2}

.control
op

* FIGURES
let i_cs_i = @m.xbalun_i.xn_cs.msky130_fd_pr__nfet_01v8[id]
let i_cg_i = @m.xbalun_i.xn_cg.msky130_fd_pr__nfet_01v8[id]
let i_cs_q = @m.xbalun_q.xn_cs.msky130_fd_pr__nfet_01v8[id]
let i_cg_q = @m.xbalun_q.xn_cg.msky130_fd_pr__nfet_01v8[id]
let ratio_i = i_cs_i / i_cg_i
let ratio_q = i_cs_q / i_cg_q
* The termination is four res_high_po legs of about 200 ohm in parallel.
let i_term = abs(v(xhybrid.isolated)) / 50
let i_rfin = abs(i(vrf))
let i_supply = -i(vdd)
let v_ibias_i = v(ibias_i)
let v_source_i = v(xbalun_i.source)
echo i_cs_i = $&i_cs_i
echo i_cg_i = $&i_cg_i
echo i_cs_q = $&i_cs_q
echo i_cg_q = $&i_cg_q
echo ratio_i = $&ratio_i
echo ratio_q = $&ratio_q
echo i_term = $&i_term
echo i_rfin = $&i_rfin
echo i_supply = $&i_supply
echo v_ibias_i = $&v_ibias_i
echo v_source_i = $&v_source_i
.endc
.end
