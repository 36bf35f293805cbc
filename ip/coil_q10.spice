.subckt coil_q10 a b l=2n
l1 a loss {l}
r1 loss b {2*3.14159265*2.45e9*l/10} $ omega*L/Q at 2.45 GHz, Q = 10
.ends
