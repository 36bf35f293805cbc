tail_dac_step: tail DAC code steps into the slice sources
.param vdd=1.8
.param vgbias=1.15

vdd vdd 0 {vdd}
vtop top 0 {vdd-0.3}
iiref iref 0 68u
vvg vg 0 {vgbias} $ gm gate bias estimate

* CODE EDGES, 100 PS
* 0 to 31 at 2 ns, 31 to 0 at 12 ns, 15 at 22 ns, 16 at 32 ns
vc0 code0 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
vc1 code1 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
vc2 code2 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
vc3 code3 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
vc4 code4 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd})

xdac iref vg code0 code1 code2 code3 code4 tail0 tail1 tail2 tail3 tail4 vdd 0 tail_dac

* SLICES AS THE LOAD
xslice0_0 vg vg tail0 top top 0 vdd vdd 0 gilbert_slice
xslice1_0 vg vg tail1 top top 0 vdd vdd 0 gilbert_slice
xslice1_1 vg vg tail1 top top 0 vdd vdd 0 gilbert_slice
xslice2_0 vg vg tail2 top top 0 vdd vdd 0 gilbert_slice
xslice2_1 vg vg tail2 top top 0 vdd vdd 0 gilbert_slice
xslice2_2 vg vg tail2 top top 0 vdd vdd 0 gilbert_slice
xslice2_3 vg vg tail2 top top 0 vdd vdd 0 gilbert_slice
xslice3_0 vg vg tail3 top top 0 vdd vdd 0 gilbert_slice
xslice3_1 vg vg tail3 top top 0 vdd vdd 0 gilbert_slice
xslice3_2 vg vg tail3 top top 0 vdd vdd 0 gilbert_slice
xslice3_3 vg vg tail3 top top 0 vdd vdd 0 gilbert_slice
xslice3_4 vg vg tail3 top top 0 vdd vdd 0 gilbert_slice
xslice3_5 vg vg tail3 top top 0 vdd vdd 0 gilbert_slice
xslice3_6 vg vg tail3 top top 0 vdd vdd 0 gilbert_slice
xslice3_7 vg vg tail3 top top 0 vdd vdd 0 gilbert_slice
xslice4_0 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_1 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_2 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_3 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_4 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_5 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_6 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_7 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_8 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_9 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_10 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_11 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_12 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_13 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_14 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice
xslice4_15 vg vg tail4 top top 0 vdd vdd 0 gilbert_slice

.control
save i(vtop)
tran 10p 42n
let itail = -i(vtop)*1e3
meas tran full avg itail from=10n to=12n
meas tran zero avg itail from=20n to=22n
meas tran i15 avg itail from=30n to=32n
meas tran i16 avg itail from=40n to=42n
let band = 0.01*full
let up = abs(itail-full)-band
let down = abs(itail-zero)-band
let band16 = 0.01*i16
let mid = abs(itail-i16)-band16
meas tran last_up when up=0 cross=last from=2n to=12n
meas tran last_down when down=0 cross=last from=12n to=22n
meas tran last_mid when mid=0 cross=last from=32n to=42n
let settle_ns_0_31 = (last_up-2e-9)*1e9
let settle_ns_31_0 = (last_down-12e-9)*1e9
let settle_ns_15_16 = (last_mid-32e-9)*1e9
let unit_ua = (i16-i15)*1e3
print full unit_ua settle_ns_0_31 settle_ns_31_0 settle_ns_15_16
.endc
.end
