kaibeam-rotator supply power, calibrated and idle
.include ../ip/kaibeam_rotator.spice
.include ../ip/vector_modulator.spice
.include ../build/gen/state_table.spice
.include chain_controls.spice
.include chain_codes.spice
vsrc src 0 dc 0 ac 2
rsrc src rfin 50
.include chain_dut.spice

.control
tran 50p 100n
meas tran supply_current avg i(vdd) from=50n to=100n
meas tran supply_voltage avg v(vdd) from=50n to=100n
let supply_mw = -supply_current*supply_voltage*1e3
print supply_mw
.endc
