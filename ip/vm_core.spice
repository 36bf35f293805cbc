.subckt vm_core gip gin gqp gqn outp outn i_cross i_straight q_cross q_straight i_on0 i_on1 i_on2
+ i_on3 i_on4 q_on0 q_on1 q_on2 q_on3 q_on4 i_gate0 i_gate1 i_gate2 i_gate3 i_gate4 q_gate0 q_gate1
+ q_gate2 q_gate3 q_gate4 i_feed0 i_feed1 i_feed2 i_feed3 i_feed4 q_feed0 q_feed1 q_feed2 q_feed3
+ q_feed4 cm_gate0 cm_gate1 cm_gate2 cm_gate3 cm_feed0 cm_feed1 cm_feed2 cm_feed3 iref_i iref_q
+ iref_cm vcas vdd vss
* LOAD
* Two 400 ohm strips a side, so the 1.5 mA a side drops about 0.3 V.
xrlp0 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrlp1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrln0 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrln1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25

* I CELL
xidac iref_i vcas i_feed0 i_feed1 i_feed2 i_feed3 i_feed4 i_gate0 i_gate1 i_gate2 i_gate3 i_gate4 vdd vss tail_dac
xislice0_0 gip gin outp outn i_cross i_straight i_on0 i_gate0 vss gilbert_slice
xislice1_0 gip gin outp outn i_cross i_straight i_on1 i_gate1 vss gilbert_slice
xislice1_1 gip gin outp outn i_cross i_straight i_on1 i_gate1 vss gilbert_slice
xislice2_0 gip gin outp outn i_cross i_straight i_on2 i_gate2 vss gilbert_slice
xislice2_1 gip gin outp outn i_cross i_straight i_on2 i_gate2 vss gilbert_slice
xislice2_2 gip gin outp outn i_cross i_straight i_on2 i_gate2 vss gilbert_slice
xislice2_3 gip gin outp outn i_cross i_straight i_on2 i_gate2 vss gilbert_slice
xislice3_0 gip gin outp outn i_cross i_straight i_on3 i_gate3 vss gilbert_slice
xislice3_1 gip gin outp outn i_cross i_straight i_on3 i_gate3 vss gilbert_slice
xislice3_2 gip gin outp outn i_cross i_straight i_on3 i_gate3 vss gilbert_slice
xislice3_3 gip gin outp outn i_cross i_straight i_on3 i_gate3 vss gilbert_slice
xislice3_4 gip gin outp outn i_cross i_straight i_on3 i_gate3 vss gilbert_slice
xislice3_5 gip gin outp outn i_cross i_straight i_on3 i_gate3 vss gilbert_slice
xislice3_6 gip gin outp outn i_cross i_straight i_on3 i_gate3 vss gilbert_slice
xislice3_7 gip gin outp outn i_cross i_straight i_on3 i_gate3 vss gilbert_slice
xislice4_0 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_1 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_2 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_3 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_4 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_5 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_6 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_7 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_8 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_9 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_10 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_11 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_12 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_13 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_14 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice
xislice4_15 gip gin outp outn i_cross i_straight i_on4 i_gate4 vss gilbert_slice

* Q CELL
xqdac iref_q vcas q_feed0 q_feed1 q_feed2 q_feed3 q_feed4 q_gate0 q_gate1 q_gate2 q_gate3 q_gate4 vdd vss tail_dac
xqslice0_0 gqp gqn outp outn q_cross q_straight q_on0 q_gate0 vss gilbert_slice
xqslice1_0 gqp gqn outp outn q_cross q_straight q_on1 q_gate1 vss gilbert_slice
xqslice1_1 gqp gqn outp outn q_cross q_straight q_on1 q_gate1 vss gilbert_slice
xqslice2_0 gqp gqn outp outn q_cross q_straight q_on2 q_gate2 vss gilbert_slice
xqslice2_1 gqp gqn outp outn q_cross q_straight q_on2 q_gate2 vss gilbert_slice
xqslice2_2 gqp gqn outp outn q_cross q_straight q_on2 q_gate2 vss gilbert_slice
xqslice2_3 gqp gqn outp outn q_cross q_straight q_on2 q_gate2 vss gilbert_slice
xqslice3_0 gqp gqn outp outn q_cross q_straight q_on3 q_gate3 vss gilbert_slice
xqslice3_1 gqp gqn outp outn q_cross q_straight q_on3 q_gate3 vss gilbert_slice
xqslice3_2 gqp gqn outp outn q_cross q_straight q_on3 q_gate3 vss gilbert_slice
xqslice3_3 gqp gqn outp outn q_cross q_straight q_on3 q_gate3 vss gilbert_slice
xqslice3_4 gqp gqn outp outn q_cross q_straight q_on3 q_gate3 vss gilbert_slice
xqslice3_5 gqp gqn outp outn q_cross q_straight q_on3 q_gate3 vss gilbert_slice
xqslice3_6 gqp gqn outp outn q_cross q_straight q_on3 q_gate3 vss gilbert_slice
xqslice3_7 gqp gqn outp outn q_cross q_straight q_on3 q_gate3 vss gilbert_slice
xqslice4_0 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_1 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_2 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_3 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_4 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_5 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_6 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_7 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_8 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_9 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_10 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_11 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_12 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_13 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_14 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice
xqslice4_15 gqp gqn outp outn q_cross q_straight q_on4 q_gate4 vss gilbert_slice

* COMMON-MODE DAC
xcm iref_cm vcas cm_feed0 cm_feed1 cm_feed2 cm_feed3 cm_gate0 cm_gate1 cm_gate2 cm_gate3 outp outn vdd vss cm_dac
.ends
