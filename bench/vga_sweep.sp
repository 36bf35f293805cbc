kaibeam-rotator gain and phase at 2.45 GHz over vga_ctrl, for the datasheet
.include ../ip/kaibeam_rotator.spice
.include ../ip/vector_modulator.spice
.include ../build/gen/state_table.spice
.include chain_controls.spice
.include chain_codes.spice

vsrc src 0 dc 0 ac 2
rsrc src rfin 50
.include chain_dut.spice

.include output_start.spice

* The gain steps are dense where the VGA's control acts, and bench/vga_sweep_post.py reads them in this order.

.control
set appendwrite
set wr_singlescale
set wr_vecnames
foreach state 0 8
  foreach gain 0 0.2 0.4 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1
    alter vstate_select dc = $state
    alter vgain_select dc = $gain
    ac lin 1 2.45e9 2.45e9
    let s21 = v(rfout)
    wrdata vga_sweep.txt s21
    destroy all
  end
end
.endc
