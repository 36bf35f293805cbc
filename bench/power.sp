kaibeam-rotator supply power, calibrated and idle
.include ../ip/kaibeam_rotator.spice
.include ../ip/vector_modulator.spice
.include ../build/gen/state_table.spice
.include chain_controls.spice
.include chain_codes.spice

* SOLVER
* KLU gives the default solver's figures in less time. Its Newton and gmin stepping both fail on the
* chain's operating point, so the operating point goes straight to source stepping, which reaches the
* same one. A nodeset needs a diagonal entry under KLU, which a node that only a source drives lacks,
* so each select node also gets a resistor to ground.
.option klu noopiter gminsteps=0
rtrim_select trim_select 0 1meg
rskew_select skew_select 0 1meg
rstate_select state_select 0 1meg

vsrc src 0 dc 0 ac 2
rsrc src rfin 50
.include chain_dut.spice

.control
* The chain idles, so a 200 ps step gives the 50 ps step's current to six digits.
tran 200p 100n
meas tran supply_current avg i(vdd) from=50n to=100n
meas tran supply_voltage avg v(vdd) from=50n to=100n
let supply_mw = -supply_current*supply_voltage*1e3
print supply_mw
.endc
