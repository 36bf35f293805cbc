vm_core_cap: capacitance of each RF input of the drawn core, driven alone with every input at one bias
.param vdd=1.8
vdd vdd 0 {vdd}

* INPUTS AND BIAS
* The legs and diodes conduct on a fixed gate line, so that no node is held by off devices alone.
vcgip cgip 0 dc 0.75 ac 0
vcgin cgin 0 dc 0.75 ac 0
vcgqp cgqp 0 dc 0.75 ac 0
vcgqn cgqn 0 dc 0.75 ac 0
vcbias cbias 0 0.75
vcgate cgate 0 0.6

xcap cgip cgin cgqp cgqn vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0
+ cgate cgate cgate cgate cgate cgate cgate cgate cgate cgate 0 0 0 0 0 0 0 0 0 0
+ cgate cgate cgate cgate 0 0 0 0 vdd vdd vdd cbias vdd 0 vm_core

.control
save vcgip#branch vcgin#branch vcgqp#branch vcgqn#branch
* The sources are altered rather than reparsed, so the run holds one copy of the core.
alter @vcgip[acmag] = 1
ac lin 1 2.45e9 2.45e9
let cap = imag(-vcgip#branch)/(2*pi*2.45e9)*1e15
echo "input_cap_gip_ff = $&cap"
set cap_gip = "$&cap"
alter @vcgip[acmag] = 0

alter @vcgin[acmag] = 1
ac lin 1 2.45e9 2.45e9
let cap = imag(-vcgin#branch)/(2*pi*2.45e9)*1e15
echo "input_cap_gin_ff = $&cap"
set cap_gin = "$&cap"
alter @vcgin[acmag] = 0

alter @vcgqp[acmag] = 1
ac lin 1 2.45e9 2.45e9
let cap = imag(-vcgqp#branch)/(2*pi*2.45e9)*1e15
echo "input_cap_gqp_ff = $&cap"
set cap_gqp = "$&cap"
alter @vcgqp[acmag] = 0

alter @vcgqn[acmag] = 1
ac lin 1 2.45e9 2.45e9
let cap = imag(-vcgqn#branch)/(2*pi*2.45e9)*1e15
echo "input_cap_gqn_ff = $&cap"
set cap_gqn = "$&cap"
alter @vcgqn[acmag] = 0

let diff_i = $cap_gip - $cap_gin
let diff_q = $cap_gqp - $cap_gqn
echo "input_cap_diff_i_ff = $&diff_i"
echo "input_cap_diff_q_ff = $&diff_q"
.endc
.end
