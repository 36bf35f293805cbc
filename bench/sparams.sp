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

* Every point costs an operating point of the whole chain, so each sweep takes only the points that
* its figures need. S11 does not depend on the state (within 0.02 dB at tt), so it is swept over the
* skew codes in state 0 alone. The skew code turns the quadrature one way over its range, so the S21
* of the other states is worst at one end of the range, and they are taken at both ends and at the
* nominal code.

* maximum gain, state 0, every skew code, with the stage probes
foreach code 0 1 2 3 4 5 6 7
  alter vskew_select dc = $code
  alter vstate_select dc = 0
  ac lin 21 2.3e9 2.5e9
  let s11 = v(rfin) - 1
  let s21 = v(rfout)
  let hybrid = v(xdut.port_i)
  let balun = v(xdut.bal_ip) - v(xdut.bal_in)
  let vm = v(xdut.vm_p) - v(xdut.vm_n)
  let vga = v(xdut.vga_p) - v(xdut.vga_n)
  wrdata sparams_skew.txt s11 s21 hybrid balun vm vga
  destroy all
end

* maximum gain, the other states at both ends of the skew range and at the nominal code
foreach code 0 3 7
  foreach s 8 16 24 32 40 48 56
    alter vskew_select dc = $code
    alter vstate_select dc = $s
    ac lin 21 2.3e9 2.5e9
    let s11 = v(rfin) - 1
    let s21 = v(rfout)
    wrdata sparams_states.txt s11 s21
    destroy all
  end
end

* minimum gain, nominal skew code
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
.endc
