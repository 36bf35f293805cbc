kaibeam-rotator chain AC over the 64 phase states
.include ../ip/kaibeam_rotator.spice
.include ../ip/vector_modulator.spice
.include ../build/gen/state_table.spice
.include chain_controls.spice
.include chain_codes.spice

vsrc src 0 dc 0 ac 2
rsrc src rfin 50
.include chain_dut.spice

.include output_start.spice

.control
set appendwrite
set wr_singlescale
set wr_vecnames
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alter vstate_select dc = $s
  ac lin 1 2.45e9 2.45e9
  let s21 = v(rfout)
  wrdata chain_states.txt s21
  destroy all
end

* idle Q sign in state 0, both ways
foreach sign 0 1
  alter vstate_select dc = 0
  alter vq_sign_forced dc = $sign
  ac lin 1 2.45e9 2.45e9
  let s21 = v(rfout)
  wrdata chain_idle_sign.txt s21
  destroy all
end
.endc
