tail_dac_step: I cell code steps with the real references, summed at the vector modulator supply
.include ../ip/vector_modulator.spice

* Gear integration, because the trapezoidal rule rings on the supply current of the extracted core
* (its sign flips every time step for more than 10 ns after a code step, while every node is settled).
* KLU gives the same figures as the default solver to every printed digit in about two thirds of the time.
.option method=gear klu

vdd vdd 0 {vdd}
vsupply_vm vdd vdd_vm 0

* BIAS
xbias ib_bal_i ib_bal_q ib_vm ib_vga ib_buf ib_det vdd 0 bias
.include mirror_input.spice
xload_bal_i ib_bal_i 0 mirror_input
xload_bal_q ib_bal_q 0 mirror_input
xload_vga ib_vga 0 mirror_input
xload_buf ib_buf 0 mirror_input
xload_det ib_det 0 mirror_input

* CODE EDGES, 100 PS
* 0 to 31 at 2 ns, 31 to 0 at 12 ns, 15 at 22 ns, 16 at 32 ns. The feeds are dumped while a bit is off,
* so the supply current of the vector modulator moves only with the tail current.
vc0 i_code0 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
vc1 i_code1 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
vc2 i_code2 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
vc3 i_code3 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
vc4 i_code4 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd})

* Q CELL OFF, MID TRIM, NO COMMON-MODE TOP-UP
vlow low 0 0
vhigh high 0 {vdd}

* VECTOR MODULATOR
* Its inputs are AC-coupled, so they are grounded here.
xvm 0 0 0 0 outp outn low i_code0 i_code1 i_code2 i_code3 i_code4 low low low low low low
+ low low low low low low low low high ib_vm vdd_vm 0 vector_modulator
cvga_p outp 0 150f
cvga_n outn 0 150f

.control
save i(vsupply_vm)
* A 25 ps step moves the settling times by at most 0.03 ns against 10 ps (tt and ss_cold) in about a
* third of the time points.
tran 25p 42n
let itail = i(vsupply_vm)*1e3
meas tran full avg itail from=10n to=12n
meas tran zero avg itail from=20n to=22n
meas tran i15 avg itail from=30n to=32n
meas tran i16 avg itail from=40n to=42n
let band = 0.01*(full-zero)
let up = abs(itail-full)-band
let down = abs(itail-zero)-band
let band16 = 0.01*(i16-zero)
let mid = abs(itail-i16)-band16
meas tran last_up when up=0 cross=last from=2n to=12n
meas tran last_down when down=0 cross=last from=12n to=22n
meas tran last_mid when mid=0 cross=last from=32n to=42n
let settle_ns_0_31 = (last_up-2e-9)*1e9
let settle_ns_31_0 = (last_down-12e-9)*1e9
let settle_ns_15_16 = (last_mid-32e-9)*1e9
let unit_ua = (i16-i15)*1e3
let unit_step_lsb = 31*(i16-i15)/(full-zero)
print full unit_ua unit_step_lsb settle_ns_0_31 settle_ns_31_0 settle_ns_15_16
.endc
.end
