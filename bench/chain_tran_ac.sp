kaibeam-rotator chain AC of the four states that chain_tran steps through
.include ../ip/kaibeam_rotator.spice
.include ../ip/vector_modulator.spice
.include ../build/gen/state_table.spice
.include chain_controls.spice
.include chain_codes.spice

vsrc src 0 dc 0 ac 2
rsrc src rfin 50
.include chain_dut.spice

.control
set appendwrite
set wr_singlescale
set wr_vecnames
foreach s 0 8 27 45
  alter vstate_select dc = $s
  ac lin 1 2.45e9 2.45e9
  let s21 = v(rfout)
  wrdata chain_tran_ac.txt s21
  destroy all
end
.endc
