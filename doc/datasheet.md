# kaibeam-rotator datasheet

kaibeam-rotator is the phase and gain element of one receive channel of a 2.3 to 2.5 GHz phased
array on SKY130. It turns the phase of its input through 64 states of 5.625 degrees, sets its gain
over about 10 dB with one analog control, and calibrates its own I/Q amplitude balance and
quadrature skew at start-up against a -20 dBm tone. The analog part is transistor-level SPICE on
the kit's devices, with the vector-modulator core drawn in Magic. The logic top `kaibeam_ctrl` is
synthesisable SystemVerilog for sky130_fd_sc_hd.

## Block diagram

```
                  skew_trim            i/q signs, codes, cm_code, gain_trim
                     │                          │
 rfin ──► hybrid ──► baluns ──► vector modulator ──► VGA ──► buffer ──► rfout
          (lumped)    (CS/CG)    (drawn core)       │  ▲
                                                    │  vga_ctrl
                                                    ▼
                      env_det ──► sample_swap ──► cmp_preamp ──► strongarm ──► cmp_out
                                        ▲ hold_a, hold_b, cmp_swap, cmp_clk        │
                                        │                                          ▼
 clk_ref, rst_n, cal_start, state ──► kaibeam_ctrl: decoder, trim registers, calibration FSM
```

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Band | 2.3 to 2.5 GHz, 50 ohm source and load, 150 fF pads |
| Reference | 50 MHz |
| Calibration tone | -20 dBm at rfin, at 2.45 GHz |

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin, rfout | in, out | RF, 50 ohm, 2.3 to 2.5 GHz, 150 fF pads in every bench |
| vga_ctrl | in | gain control, 0 to vdd, maximum gain at vdd; isolated by a transmission gate while cal_busy is high |
| cal_busy | in | high during calibration: forces maximum gain whatever vga_ctrl is |
| i_sign, i_code[4:0], q_sign, q_code[4:0], cm_code[3:0] | in | vector-modulator codes from the decoder |
| gain_trim[4:0] | in | I/Q gain trim, 16 is nominal, about 0.1 dB of I/Q gain ratio a step |
| skew[2:0] | in | quadrature skew trim, about 2.3 degrees a step at tt; the typical balance lies near code 3 |
| hold_a, hold_b, cmp_swap, cmp_clk | in | calibration strobes: sample both A caps, sample both B caps, present the second pair crossed (order 2), compare on the rising edge; the preamplifier's input short and the detector's auto-zero are derived from them |
| cmp_out | out | comparator decision, 1 when the first input is higher |
| vdd, vss | supply | 1.62 to 1.98 V |

These are the analog top's ports. The logic top `kaibeam_ctrl` drives its codes and strobes from
the ports below, on a 50 MHz reference.

| Port | Direction | Description |
|---|---|---|
| clk_ref | in | 50 MHz reference |
| rst_n | in | asynchronous reset, active low, released through a two-flop synchroniser |
| cal_start | in | a rising edge starts the calibration; one seen during the 256-cycle wait after reset is stored and served when the wait ends |
| state[5:0] | in | phase state, registered upstream; reaches the codes through the decoder, combinationally, within 5 ns |
| cmp_out | in | comparator decision |
| gain_trim[4:0], skew_trim[2:0] | out | trim registers, 16 and 3 after reset and after a failed calibration |
| cal_busy, cal_done, cal_fail | out | calibration running, trims set, no balance found inside a trim range |

## Gain control

The VGA's gain follows vga_ctrl over the upper half of its range. Below about 0.6 vdd the gain
rests about 10.8 dB under its maximum at tt, and between 0.65 and 0.85 vdd it moves by up to 7.3 dB
for a tenth of vdd. The phase moves by up to 2.5 degrees over the whole range at tt, and states 0 and
8 move alike to within 0.2 degrees, so the phase steps hold at every gain.

![Gain and phase against vga_ctrl at tt](vga_control_tt.png)

The plot and the figures are from `signoff sim signoff/kaibeam.toml vga_sweep --corner tt`
(schematic blocks with the extracted core, states 0 and 8 at the nominal trims).

## Noise

The noise figure at tt, state 0 and maximum gain is about 18.4 dB at 2.45 GHz. This is an estimate
from ngspice's small-signal .noise at the operating point (`signoff sim signoff/kaibeam.toml noise
--corner tt`, schematic blocks with the extracted core), since ngspice has no periodic noise
analysis. The passive hybrid's loss ahead of the baluns, 5.6 dB at tt (stage_hybrid_db of sparams in the
clean-clone CI of ab95bf2), adds to it directly. No row holds it.

The detection path's own noise limits the calibration. det_noise integrates `.noise` at vdet
with the gain stage frozen and no tone, weighted for two samples 20 ns apart. It gives 50.9 mV
rms on the held difference A - B at tt and 34.5 mV at ss_hot (clean-clone CI of ab95bf2, on the
schematic), against 39.0 and 8.0 mV held for a 0.15 dB step. A single decision therefore resolves
about 0.2 dB at tt and 0.65 dB at ss_hot (one sigma), not 0.15 dB at 5 sigma, and the noiseless
benches and the model do not show it. The figure is an estimate, because ngspice has no periodic
noise analysis and the VGA's noise mixed down by the tone is left out.

## Calibration

A decision takes four reference cycles: state A is applied, the detector takes its zero on it in
the first half of the cycle and hold_a samples it in the second half, then state B is applied and
held, then the comparator decides in order 1 and, with the hold capacitors crossed, in order 2.
Since A sits at the detector's zero, a state B that clips the detector still reads on its correct
side, which det_cmp shows for B at +1, -1, +2.5 and -2.5 dB from A. The first
decision of every run is unjudged, to bring the hold capacitors to their working levels. Two
decisions then check that a tone is present: state 0 against 16 at gain_trim 0 and at 31 (about
1.8 dB apart either way) must read opposite and correct in both orders, or the run ends in
cal_fail, because the detector's noise alone would otherwise read as decisions. The FSM runs a
binary search on the trip code of each order and takes their midpoint, so the comparator offset
cancels. The passes are the I/Q amplitude balance (state 0 against 16, 5 bits), the quadrature
skew (state 8 against 24, 3 bits) and an amplitude refinement, in which each order searches a
window of 8 codes about its own first-pass trip. A search that ends on a rail, or whose decisions
are all ties, raises cal_fail. The whole calibration takes 104 cycles from the first hold to
cal_done (2.08 us), against 128 allowed. These cycles, and the cal_loop table below, come from
noiseless runs. With the detection noise that det_noise estimates (pending detection_noise), a
single decision does not resolve 0.15 dB at tt or ss_hot, and the calibration fails (cal_fail) in
many start-ups at ss_hot and ss_cold. At ss_hot, a start-up that ends in cal_done can leave more
than 0.3 dB of I/Q imbalance.


| Step | Knob | States compared | Decisions | Cycles |
|---|---|---|---|---|
| unjudged decision | none | 0 against 16 | 1 | 4 |
| tone check | gain_trim at 0, then 31 | 0 against 16 | 2 | 8 and 1 to close |
| I/Q amplitude balance | gain_trim, 5 bits | 0 against 16 | 2 x 5 | 40 and 1 |
| quadrature skew | skew_trim, 3 bits | 8 (45 degrees) against 24 (135 degrees) | 2 x 3 | 24 and 1 |
| amplitude refinement | gain_trim, 3 bits in each order's window | 0 against 16 | 2 x 3 | 24 and 1 |

The count runs from the first hold to cal_done. cal_start is accepted 256 cycles (5.12 us) after
rst_n is released, beyond the bias start-up, and a rising edge during the wait is stored.

## Calibration at the corners

The calibration bench fits the model from transistor points at each corner, runs the FSM on it and
then simulates the 64 states on the transistors at the FSM's codes. The plots below are from the
clean-clone CI of ab95bf2 (schematic blocks with the extracted core).

![Codes and I/Q imbalance after each pass at the four corners](calibration_passes.png)

The imbalance before trim and after refinement comes from the transistors, and after the amplitude
and skew passes from the fitted model.

![Phase error and gain of the 64 states after calibration at the four corners](calibrated_states.png)

![S11 and S21 of state 0 at skew code 3 at the four corners](sparams_corners.png)

## Calibration on the transistor detection path

The FSM was also run with its decisions taken by the transistors. In the cal_loop bench the ctrl
RTL runs in Icarus through d_cosim, and the VGA, buffer, detector, sample_swap, preamplifier and
StrongARM are schematic transistors, fed with the VM output that the fitted model gives for the
codes ctrl presents. The table gives the codes (gain_trim/skew_trim) from `make cal-loop`
(doc/cal_loop.md, schematic detection path). CI runs the tt case (row cal_loop_codes).

| Case | Loop codes | Model-only FSM | Ends in | Cycles |
|---|---|---|---|---|
| tt | 15/3 | 15/3 | cal_done | 104 |
| ss_hot | 19/1 | 19/1 | cal_done | 104 |
| ss_cold | 18/1 | 18/1 | cal_done | 104 |
| ff_cold | 11/5 | 11/5 | cal_done | 104 |
| ff_cold, tone 3 dB up | 11/5 | 11/5 | cal_done | 104 |
| tt, five mismatch samples | 14 to 19/2 to 3 | the same, sample by sample | cal_done | 104 |
| tt, order-1 offset moved by 2.4 mV | 15/3 | 15/3 | cal_done | 104 |
| tt, no tone | none | none | cal_fail | 13 |

## Calibration at the channel

The calibration does not depend on the tone's frequency, so a receiver can calibrate with the tone
at its own channel. With the tone at 2.3, 2.4, 2.45 and 2.5 GHz it ends in cal_done at every
channel at tt, from 2.3 to 2.45 GHz at ss_hot and from 2.4 to 2.5 GHz at ff_cold. The skew trim
does not reach 2.5 GHz at ss_hot or 2.3 GHz at ff_cold, where the quadrature balance lies at or
beyond the end of its range, and the FSM raises cal_fail. Codes calibrated at 2.45 GHz hold the
specification's limits at 2.4 and 2.5 GHz, but not the I/Q imbalance at 2.3 GHz. The figures are
from `make channels` (doc/channels.md, schematic blocks with the extracted core).

| Condition | RMS phase error (deg) | RMS gain error (dB) | I/Q imbalance (dB) |
|---|---|---|---|
| Calibrated at the channel, worst channel that ends in cal_done | 1.038 | 0.153 | 0.130 |
| Calibrated at 2.45 GHz, used at 2.3 GHz | 2.293 to 2.765 | 0.343 to 0.415 | 0.449 to 0.551 |
| Calibrated at 2.45 GHz, used at 2.4 GHz | 1.194 to 1.418 | 0.176 to 0.210 | 0.186 to 0.248 |
| Calibrated at 2.45 GHz, used at 2.5 GHz | 0.451 to 0.538 | 0.070 to 0.085 | 0.001 to 0.046 |

## Results per corner

Every row of the specification and of the project, at the four CI corners and as the worst of the
five fixed-seed mismatch samples at tt. The analog blocks are schematic and the vector-modulator
core is the extracted layout. A row without a figure at a corner is not run there, and the logic
and flow rows, which run once without a corner, stand under tt. The step_resolved row and the
calibration rows come from noiseless runs (see Calibration).

<!-- results table, written by doc/results_table.py -->
Figures from the clean-clone CI of ab95bf2 (`.ci/run`, schematic blocks with the extracted vm_core). Generated by doc/results_table.py; do not edit.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Mismatch samples | Unit |
|---|---|---|---|---|---|---|---|
| rms_phase_error | at most 4 | 0.6155 | 0.8277 | 0.6671 | 0.8058 |  | deg |
| rms_phase_error_mismatch | at most 4 |  |  |  |  | 0.8619 worst of 5 | deg |
| rms_gain_error | at most 0.8 | 0.0869 | 0.1173 | 0.0943 | 0.1168 |  | dB |
| rms_gain_error_mismatch | at most 0.8 |  |  |  |  | 0.128 worst of 5 | dB |
| s21_max_gain | at least -6 | 0.724 | -3.013 | -5.423 | 3.351 |  | dB |
| vga_range | at least 7 | 10.836 | 10.913 | 9.343 | 11.678 |  | dB |
| s11 | at most -10 | -18.119 | -12.839 | -13.026 | -14.292 |  | dB |
| iq_imbalance | at most 0.3 | 0.1153 | 0.1397 | 0.0819 | 0.0979 |  | dB |
| iq_imbalance_mismatch | at most 0.3 |  |  |  |  | 0.0791 worst of 5 | dB |
| cal_cycles | at most 128 | 104 | 104 | 104 | 104 |  | cycles |
| step_resolved | at least 1 | 1 | 1 | 1 | 1 |  |  |
| step_resolved_mismatch | at least 1 |  |  |  |  | 1 worst of 5 |  |
| supply_power | at most 60 | 57.6946 |  |  |  |  | mW |
| iq_imbalance_before | printed | 0.003 | 0.2864 | 0.2613 | 0.4813 |  | dB |
| input_p1db | at least -15 | -9.57 |  |  |  |  | dBm |
| vga_phase_drift | at most 5 | 1.807 | 2.267 | 3.72 | 0.692 |  | deg |
| function_typical | at least 64 | 64 |  |  |  |  | states |
| function_corners | at least 4 | 4 | 4 | 4 | 4 |  | states |
| bias_startup | at most 5 | 0.962785 | 0.98145 | 0.983477 | 0.920713 |  | us |
| model_agreement | at most 1.5 | 0.0197 | 0.068 | 0.0207 | 0.178 |  | deg |
| logic_bench | at most 0 | 0 |  |  |  |  | failures |
| logic_reset | at most 0 | 0 |  |  |  |  | outputs |
| flow_violations | at most 0 | 0 |  |  |  |  | violations |
| flow_setup_slack | at least 0 | 0.5251 |  |  |  |  | ns |
| flow_hold_slack | at least 0 | 0.1478 |  |  |  |  | ns |
| balun_current_balance | at most 1.1 | 0.96669 | 1.0281 | 0.951623 | 1.02334 |  |  |
| s11_margin | at most -11 | -18.119 | -12.839 | -13.026 | -14.292 |  | dB |
| skew_balance_margin | at least 1 | 3.2396 | 1.74305 | 1.70923 | 1.644 |  | codes |
| skew_balance_margin_mismatch | at least 1 |  |  |  |  | 3.08916 worst of 5 | codes |
| vga_range_margin | at least 8 | 10.836 | 10.913 | 9.343 | 11.678 |  | dB |
| vga_tail_headroom | at least 200 | 488.4 | 336.2 | 383.2 | 520.6 |  | mV |
| dac_settling | at most 3 | 1.64855 | 2.72388 | 2.17622 | 1.46635 |  | ns |
| dac_settling_margin | at most 2.5 | 1.64855 | 2.72388 | 2.17622 | 1.46635 |  | ns |
| dac_unit_step | at most 1.5 | 1.00623 | 1.0089 | 1.01467 | 0.998642 |  | LSB |
| latch_margin | at least 1 | 1.2041 | 2.2947 | 1.2778 | 1.0247 |  | ns |
| calibration_gain_forced | at most 0.1 | 3.32785e-06 | -1.45628e-07 | -5.10889e-06 | -7.22752e-07 |  | dB |
| order_balance | at most 0.1 | 0.001 | 0.0001 | 0.0001 | 0.0017 |  |  |
| order_balance_mismatch | at most 0.1 |  |  |  |  | 0.0112 worst of 5 |  |
| large_step_resolved | at least 1 | 1 | 1 | 1 | 1 |  |  |
| held_step | at least 6 | 39.044 | 8.72 | 8.002 | 81.597 |  | mV |
| offset_sigma | at most 1.2 |  |  |  |  | 0.382426 (sigma) | mV |
| offset_spread_mismatch | at most 1.2 |  |  |  |  | 1.22228 (sigma) | mV |
| offset_trips_inside | at least 1 | 1 | 1 | 1 | 1 |  |  |
| offset_trips_inside_mismatch | at least 1 |  |  |  |  | 1 worst of 5 |  |
| offset_shared | at most 1.2 | -0.075 | -0.075 | -0.075 | -0.525 |  | mV |
| offset_shared_mismatch | at most 1.2 |  |  |  |  | -0.3 worst of 5 | mV |
| offset_sigma_order2 | at most 1.2 |  |  |  |  | 0.195576 (sigma) | mV |
| detection_noise | at most 0.8 | 50.8529 |  | 34.5115 |  |  | mV |
| s21_max_gain_margin | at least -5 | 0.724 | -3.013 | -5.423 | 3.351 |  | dB |
| vga_bias_drift | at most 0.03 | 0.0535 | 0.0246 | 0.1052 | 0.0115 |  | dB |
| skew_margin | at least 1 | 3.203 | 1.634 | 1.611 | 1.676 |  | codes |
| skew_margin_mismatch | at least 1 |  |  |  |  | 2.944 worst of 5 | codes |
| calibrated_step_min | at least 2.8125 | 3.99 | 3.824 | 3.969 | 3.936 |  | deg |
| calibrated_step_min_mismatch | at least 2.8125 |  |  |  |  | 3.314 worst of 5 | deg |
| calibrated_step_max | at most 8.4375 | 6.704 | 7.071 | 6.771 | 6.814 |  | deg |
| calibrated_step_max_mismatch | at most 8.4375 |  |  |  |  | 6.874 worst of 5 | deg |
| model_skew_step | at least 1 | 2.179 | 2.646 | 2.496 | 1.93 |  | deg |
| model_state_error_max | at most 0.5 | 0.1236 | 0.3656 | 0.1775 | 0.5627 |  | deg |
| model_state_error_max_mismatch | at most 0.5 |  |  |  |  | 0.1547 worst of 5 | deg |
| model_state_error_rms | at most 0.25 | 0.0592 | 0.1828 | 0.0707 | 0.2488 |  | deg |
| model_state_error_rms_mismatch | at most 0.25 |  |  |  |  | 0.0704 worst of 5 | deg |
| cal_loop_codes | at most 1 | 0 |  |  |  |  | codes |
<!-- end of results table -->
