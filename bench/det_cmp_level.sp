kaibeam-rotator VM output amplitude for the -20 dBm calibration tone, at maximum gain in calibration
.include ../ip/kaibeam_rotator.spice
.include ../ip/vector_modulator.spice
.include ../build/gen/state_table.spice
.include chain_controls.spice
.include chain_codes.spice

* -20 DBM AVAILABLE
vsrc src 0 dc 0 ac {2*sqrt(2*50*1e-5)}
rsrc src rfin 50
.include chain_dut.spice

.control
* Calibration runs with cal_busy high and the vga_ctrl pin at 0 V. det_cmp.py takes the mean over the
* four compared states.
op
let supply = v(vdd)
alter vcal_busy dc = $&supply
alter vgain_select dc = 0
foreach state 0 16 8 24
  alter vstate_select dc = $state
  ac lin 1 2.45e9 2.45e9
  let level = mag(v(xdut.vm_p) - v(xdut.vm_n))
  print level
  destroy all
end
.endc
