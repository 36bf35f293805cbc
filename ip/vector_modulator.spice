.subckt vector_modulator ip in qp qn outp outn i_sign i_code0 i_code1 i_code2 i_code3 i_code4 q_sign q_code0 q_code1 q_code2 q_code3 q_code4 cm_code0 cm_code1 cm_code2 cm_code3 gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 ibias vdd vss
* BIAS
xnbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ sinks the 50 uA reference
xncm iref_cm ibias vss vss sky130_fd_pr__nfet_01v8 w=10.9 l=1 nf=4 ad=1.581 as=2.371 pd=12.06 ps=18.09 $ 68 uA into the cm_dac reference
xnvg pvg ibias vss vss sky130_fd_pr__nfet_01v8 w=5.44 l=1 nf=2 ad=0.789 as=1.578 pd=6.02 ps=12.04 $ 34 uA, one gm device
xpvg pvg pvg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpvgo vg pvg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* The replica gm device stands on 0.3 V, which becomes the tail node voltage.
xgrep vg vg vgs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xrshift vgs vss vss sky130_fd_pr__res_high_po w=0.69 l=24 $ 8.8 kohm
xcvg0 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds vg at RF
xcvg1 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_vg vg vss 20f $ wire load estimate

* INPUT COUPLING
xcgip ip gip sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, so the gate load costs little
xrgip gip vg vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm
cw_gip gip vss 5f $ wire load estimate
xcgin in gin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrgin gin vg vss sky130_fd_pr__res_high_po w=0.35 l=20
cw_gin gin vss 5f $ wire load estimate
xcgqp qp gqp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrgqp gqp vg vss sky130_fd_pr__res_high_po w=0.35 l=20
cw_gqp gqp vss 5f $ wire load estimate
xcgqn qn gqn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrgqn gqn vg vss sky130_fd_pr__res_high_po w=0.35 l=20
cw_gqn gqn vss 5f $ wire load estimate

* SIGN DRIVERS
xpisa i_sign_n i_sign vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnisa i_sign_n i_sign vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpisb i_cross i_sign_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnisb i_cross i_sign_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpisc i_straight i_cross vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnisc i_straight i_cross vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpqsa q_sign_n q_sign vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnqsa q_sign_n q_sign vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpqsb q_cross q_sign_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnqsb q_cross q_sign_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpqsc q_straight q_cross vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnqsc q_straight q_cross vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCES
xtrim ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 iref_i iref_q vdd vss iq_trim
cw_iref_i iref_i vss 20f $ wire load estimate
cw_iref_q iref_q vss 20f $ wire load estimate
cw_iref_cm iref_cm vss 20f $ wire load estimate

* CODE INVERTERS FOR THE INPUT CAPACITANCE HOLDERS
* The second stage charges up to 0.2 pF of holder channel and on line a bit. It is wide because that
* charge is drawn from the supply of the tail current, so it must come well inside the 3 ns settling.
xpic0a i_off0 i_code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnic0a i_off0 i_code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpic0b i_on0 i_off0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnic0b i_on0 i_off0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpic1a i_off1 i_code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnic1a i_off1 i_code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpic1b i_on1 i_off1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnic1b i_on1 i_off1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpic2a i_off2 i_code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnic2a i_off2 i_code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpic2b i_on2 i_off2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnic2b i_on2 i_off2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpic3a i_off3 i_code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnic3a i_off3 i_code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpic3b i_on3 i_off3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnic3b i_on3 i_off3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpic4a i_off4 i_code4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnic4a i_off4 i_code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpic4b i_on4 i_off4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnic4b i_on4 i_off4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpqc0a q_off0 q_code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnqc0a q_off0 q_code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqc0b q_on0 q_off0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnqc0b q_on0 q_off0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpqc1a q_off1 q_code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnqc1a q_off1 q_code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqc1b q_on1 q_off1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnqc1b q_on1 q_off1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpqc2a q_off2 q_code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnqc2a q_off2 q_code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqc2b q_on2 q_off2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnqc2b q_on2 q_off2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpqc3a q_off3 q_code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnqc3a q_off3 q_code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqc3b q_on3 q_off3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnqc3b q_on3 q_off3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpqc4a q_off4 q_code4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnqc4a q_off4 q_code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqc4b q_on4 q_off4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnqc4b q_on4 q_off4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL DAC STEERING
xiswitch0 i_code0 i_feed0 i_gate0 vdd vss dac_switch width=12
xiswitch1 i_code1 i_feed1 i_gate1 vdd vss dac_switch width=12
xiswitch2 i_code2 i_feed2 i_gate2 vdd vss dac_switch width=12
xiswitch3 i_code3 i_feed3 i_gate3 vdd vss dac_switch width=24 $ width follows the bit's feed current
xiswitch4 i_code4 i_feed4 i_gate4 vdd vss dac_switch width=48
xqswitch0 q_code0 q_feed0 q_gate0 vdd vss dac_switch width=12
xqswitch1 q_code1 q_feed1 q_gate1 vdd vss dac_switch width=12
xqswitch2 q_code2 q_feed2 q_gate2 vdd vss dac_switch width=12
xqswitch3 q_code3 q_feed3 q_gate3 vdd vss dac_switch width=24
xqswitch4 q_code4 q_feed4 q_gate4 vdd vss dac_switch width=48

* COMMON-MODE DAC STEERING
xcmswitch0 cm_code0 cm_feed0 cm_gate0 vdd vss dac_switch width=6
xcmswitch1 cm_code1 cm_feed1 cm_gate1 vdd vss dac_switch width=6
xcmswitch2 cm_code2 cm_feed2 cm_gate2 vdd vss dac_switch width=6
xcmswitch3 cm_code3 cm_feed3 cm_gate3 vdd vss dac_switch width=6

* DRAWN CORE
xcore gip gin gqp gqn outp outn i_cross i_straight q_cross q_straight i_on0 i_on1 i_on2 i_on3 i_on4
+ q_on0 q_on1 q_on2 q_on3 q_on4 i_gate0 i_gate1 i_gate2 i_gate3 i_gate4 q_gate0 q_gate1 q_gate2
+ q_gate3 q_gate4 i_feed0 i_feed1 i_feed2 i_feed3 i_feed4 q_feed0 q_feed1 q_feed2 q_feed3 q_feed4
+ cm_gate0 cm_gate1 cm_gate2 cm_gate3 cm_feed0 cm_feed1 cm_feed2 cm_feed3 iref_i iref_q iref_cm vg
+ vdd vss vm_core
.ends
