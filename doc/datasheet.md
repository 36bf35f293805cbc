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
for a tenth of vdd. The phase moves by up to 2.6 degrees over the whole range at tt, and states 0 and
8 move alike to within 0.2 degrees, so the phase steps hold at every gain.

![Gain and phase against vga_ctrl at tt](vga_control_tt.png)

The plot and the figures are from `signoff sim signoff/kaibeam.toml vga_sweep --corner tt`
(schematic blocks with the extracted core, states 0 and 8 at the nominal trims).

## Calibration

A decision takes four reference cycles: state A is applied and held, then state B, then the
comparator decides in order 1 and, with the hold capacitors crossed, in order 2. The first
decision of every run is unjudged, to bring the hold capacitors to their working levels. Two
decisions then check that a tone is present: state 0 against 16 at gain_trim 0 and at 31 (about
1.8 dB apart either way) must read opposite and correct in both orders, or the run ends in
cal_fail, because the detector's noise alone would otherwise read as decisions. The FSM runs a
binary search on the trip code of each order and takes their midpoint, so the comparator offset
cancels. The passes are the I/Q amplitude balance (state 0 against 16, 5 bits), the quadrature
skew (state 8 against 24, 3 bits) and an amplitude refinement, in which each order searches a
window of 8 codes about its own first-pass trip. A search that ends on a rail, or whose decisions
are all ties, raises cal_fail. The whole calibration takes 104 cycles from the first hold to
cal_done (2.08 us), against 128 allowed.


| Step | Knob | States compared | Decisions | Cycles |
|---|---|---|---|---|
| unjudged decision | none | 0 against 16 | 1 | 4 |
| tone check | gain_trim at 0, then 31 | 0 against 16 | 2 | 8 and 1 to close |
| I/Q amplitude balance | gain_trim, 5 bits | 0 against 16 | 2 x 5 | 40 and 1 |
| quadrature skew | skew_trim, 3 bits | 8 (45 degrees) against 24 (135 degrees) | 2 x 3 | 24 and 1 |
| amplitude refinement | gain_trim, 3 bits in each order's window | 0 against 16 | 2 x 3 | 24 and 1 |

The count runs from the first hold to cal_done. cal_start is accepted 256 cycles (5.12 us) after
rst_n is released, beyond the bias start-up, and a rising edge during the wait is stored.

## Results per corner

Every row of the specification and of the project, at the four CI corners and as the worst of the
five fixed-seed mismatch samples at tt. The analog blocks are schematic and the vector-modulator
core is the extracted layout. A row without a figure at a corner is not run there.

<!-- results table, written by doc/results_table.py -->
<!-- end of results table -->
