* START OF THE OUTPUT PAIRS
* Started from 0 V, the modulator and VGA output pairs sent Newton to gmin stepping at nearly every
* point of the mismatch samples, at a quarter of the states of chain_ac and sparams at tt, in
* det_cmp's level runs and at 19 of 64 states of ff at 0 C. Their tt levels scaled with vdd.
.nodeset v(xdut.vm_p)={0.814*vdd} v(xdut.vm_n)={0.814*vdd}
.nodeset v(xdut.vga_p)={0.711*vdd} v(xdut.vga_n)={0.711*vdd}
