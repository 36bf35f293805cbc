kaibeam-rotator S-parameters over the band, at both ends of the gain range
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

* maximum gain, every skew code
foreach code 0 1 2 3 4 5 6 7
  foreach s 0 8 16 24 32 40 48 56
    alter vskew_select dc = $code
    alter vstate_select dc = $s
    ac lin 21 2.3e9 2.5e9
    let s11 = v(rfin) - 1
    let s21 = v(rfout)
    wrdata sparams_max.txt s11 s21
    destroy all
  end
end

* minimum gain, skew code nearest the typical balance
foreach s 0 8 16 24 32 40 48 56
  alter vskew_select dc = 3
  alter vstate_select dc = $s
  alter vgain_select dc = 0
  ac lin 21 2.3e9 2.5e9
  let s11 = v(rfin) - 1
  let s21 = v(rfout)
  wrdata sparams_min.txt s11 s21
  destroy all
end

* stage gains in state 0
alter vskew_select dc = 3
alter vstate_select dc = 0
alter vgain_select dc = 1
ac lin 1 2.45e9 2.45e9
let hybrid = v(xdut.port_i)
let balun = v(xdut.bal_ip) - v(xdut.bal_in)
let vm = v(xdut.vm_p) - v(xdut.vm_n)
let vga = v(xdut.vga_p) - v(xdut.vga_n)
let out = v(rfout)
wrdata sparams_stages.txt hybrid balun vm vga out
.endc
