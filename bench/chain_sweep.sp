kaibeam-rotator chain for the AC sweeps at chosen states and codes, driven by the command benches
.include ../ip/kaibeam_rotator.spice
.include ../ip/vector_modulator.spice
.include ../build/gen/state_table.spice
.include chain_controls.spice
.include chain_codes.spice

vsrc src 0 dc 0 ac 2
rsrc src rfin 50
.include chain_dut.spice
