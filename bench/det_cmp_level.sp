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
