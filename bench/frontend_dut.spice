* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vskew0 skew0 0 {vdd*(skew-2*floor(skew/2))}
vskew1 skew1 0 {vdd*(floor(skew/2)-2*floor(skew/4))}
vskew2 skew2 0 {vdd*floor(skew/4)}

* BIAS
xbias ibias_i ibias_q ib_vm ib_vga ib_buf ib_det vdd 0 bias
.include mirror_input.spice
xload_vm ib_vm 0 mirror_input
xload_vga ib_vga 0 mirror_input
xload_buf ib_buf 0 mirror_input
xload_det ib_det 0 mirror_input

* SOURCE AND PAD
* The 2 V open-circuit source makes the incident wave at rfin exactly 1 V.
vrf source 0 dc 0 ac 2
rsource source rfin 50
cpad rfin 0 150f

* DEVICE UNDER TEST
xhybrid rfin thru cpl skew0 skew1 skew2 vdd 0 hybrid
xbalun_i thru i_p i_n ibias_i vdd 0 balun
xbalun_q cpl q_p q_n ibias_q vdd 0 balun

* VECTOR MODULATOR INPUT ESTIMATE
* 150 fF and 10 kohm to mid-supply per input stand in for the AC-coupled vm_core pair.
cload_ip i_p 0 150f
cload_in i_n 0 150f
cload_qp q_p 0 150f
cload_qn q_n 0 150f
rload_ip i_p mid 10k
rload_in i_n mid 10k
rload_qp q_p mid 10k
rload_qn q_n mid 10k
vmid mid 0 {vdd/2}
