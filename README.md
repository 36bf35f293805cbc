# kaibeam-rotator

kaibeam-rotator is the phase and gain element of one channel of a 2.3 to 2.5 GHz phased-array
receive beamformer on SKY130. It turns the phase of its input through 64 states of 5.625 degrees,
sets its gain over about 10 dB, and calibrates its own I/Q amplitude balance and quadrature skew
at start-up. Every block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po devices, simulated in ngspice. The only other elements are the four lumped coils of the
hybrid (an inductance in series with its Q = 10 loss) and labelled wire-load estimates.

```
 rfin ─ hybrid ─ thru ─ balun_i ─┐ vector_modulator                 ┌─ out_buffer ─ rfout
  50 Ω  (lumped,  cpl ── balun_q ─┤  vm_core (drawn): I and Q slices, ├─ vga ┤  (50 Ω)
        skew trim)               │  tail DAC units, cm_dac, load    │  (triode    └─ env_det ─ sample_swap ─ cmp_preamp ─ strongarm ─ cmp_out
        50 Ω iso                 │  schematic: coupling, bias,      │   degeneration)  (auto-zeroed)  (four hold caps)
                                 │  iq_trim, steering switches      │
                                 └──────────────────────────────────┘
 bias: constant-gm with start-up, 50 uA to every block
 state[5:0], cal_start, cmp_out ─ kaibeam_ctrl (SystemVerilog): decoder, trim registers, calibration FSM
```

The hybrid splits the input into I and Q. Two CS/CG active baluns make them differential and
feed a vector modulator whose I and Q cells are arrays of binary-weighted Gilbert slices. Each
slice has its own gm pair, quad and tail leg, so the output amplitude is linear in the 5-bit code
and the slice poles do not move with it. The quad gates set the sign. Each bit's legs copy a diode
of the same unit device, fed by large pfets, so the bit ratios are device counts. cm_dac tops the
load current up to 44 units in every state, so the output common mode does not follow the state.
A cascoded VGA with a triode nfet between its source nodes sets the gain, and source followers
drive 50 ohm.

The envelope detector, the sample-and-swap stage, the preamplifier and the StrongARM comparator
are the analog half of the calibration. The detector's gain stages are auto-zeroed once a decision,
so they amplify only the change of the tone. Each state is held on two capacitors, and the two
orders of a decision present the two pairs crossed, so the comparator offset cancels and both
orders see the same held difference. The preamplifier (gain 6.8 to 7.8 in det_cmp over the
corners, schematic) stores its own offset on coupling capacitors while its inputs are shorted and
drives the StrongARM through source followers,
so the StrongARM's kickback neither reaches the hold capacitors nor wipes the amplified difference. A tone-free replica of the square-law pair drives the reference
side of the detector, so the kicks of the control edges on the shared bias reach both sides alike.

The drawn core, `vm_core`, holds both slice arrays, both tail DAC unit arrays with their diodes and
feed pfets, cm_dac and the load. Its parent `vector_modulator` (input coupling, gm bias replica,
iq_trim, sign drivers and the DAC steering switches) stays schematic. Each DAC's row places its 31
slices and 9 bit diodes in an order centred for every bit, with two dummy columns at each end that
fill the gm, quad and holder rows, and the Q row mirrors the I row about the output tracks. The
script refuses to write a GDS whose bit centroids lie more than half a column off the centre.
cm_dac places its pair slots about a middle column in both rows, centred for bits 1 to 3, with
bit 0's single pair in the I row's middle column and a dummy column at each end. The gm inputs run
on metal4 over the slice columns, and vss and vdd are pinned on both rows at both ends.
layout/vm_core.tcl draws it with the kit's device generators and straight wires. The comparator
core (sample_swap, cmp_preamp and the StrongARM) is not drawn yet.

![Drawn vm_core, 421 by 128 um](doc/vm_core.png)

## Results

The figures below come from the clean-clone `.ci/run` of revision ab95bf2 (SIGNOFF OPEN for the
chain, whose six missed rows stand in `signoff/pending`, and SIGNOFF PASS for the drawn core),
which ran `signoff run signoff/kaibeam.toml` at the four corners tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, res and cap high), ss_hot (ss, 1.62 V, 85 C, res and cap high) and ff_cold (ff,
1.98 V, -40 C, res and cap low), and on five fixed-seed mismatch samples at tt where the row asks
for them. Every chain bench simulates the second drawing of vm_core as Magic extracted it
(capacitance only), with the other blocks on the schematic, so the rows marked "extracted core"
hold the drawn layout. The calibration FSM searches on the real-number model, whose parameters the
calibration bench fits from transistor runs of the same corner and sample, and the 64 states are
then simulated on the transistors at the FSM's codes. The closed loop (cal_loop) runs the FSM with
the detection path on transistors at tt.

| Row | Limit | tt | Worst of the corners | Bench |
|---|---|---|---|---|
| 64 states in order (AC, unwrapped), extracted core | 64 | 64 | tt only | chain_ac |
| Four-state transient, windows correct, extracted core | 4 | 4 | 4 at every corner | chain_tran |
| RMS phase error after calibration, extracted core | 4 deg | 0.62 deg | 0.83 deg (ss_cold), 0.86 deg (mismatch) | calibration |
| RMS gain error after calibration, extracted core | 0.8 dB | 0.087 dB | 0.117 dB (ss_cold), 0.128 dB (mismatch) | calibration |
| I/Q imbalance after calibration, extracted core | 0.3 dB | 0.115 dB | 0.140 dB (ss_cold), 0.079 dB (mismatch) | calibration |
| I/Q imbalance before trim, extracted core | printed | 0.003 dB | 0.48 dB (ff_cold) | calibration |
| Calibrated steps, smallest and largest, extracted core | 2.81 to 8.44 deg | 3.99 to 6.70 deg | 7.07 deg (ss_cold), 3.31 deg (mismatch) | calibration |
| Skew margin to the nearer end of the range, extracted core | 1 code | 3.20 | 1.61 (ss_hot), 2.94 (mismatch) | calibration |
| Model against transistors, RMS phase error, extracted core | 1.5 deg | 0.020 deg | 0.178 deg (ff_cold) | calibration |
| Model against transistors state by state, largest and RMS, extracted core | 0.5 and 0.25 deg | 0.12 and 0.059 deg | 0.56 (pending) and 0.249 deg (ff_cold), 0.15 and 0.070 deg (mismatch) | calibration |
| Calibration length on the model | 128 cycles | 104 | 104 at every corner | calibration |
| Closed loop on the transistor detection path, distance from the model-only codes | 1 code | 0 | tt only in CI, 0 at every corner and sample in `make cal-loop` | cal_loop |
| S21 at maximum gain, 2.45 GHz, extracted core | -6 dB min | +0.72 dB | -5.42 dB (ss_hot) | sparams |
| S21 at maximum gain, project margin row, extracted core (pending) | -5 dB min | +0.72 dB | -5.42 dB (ss_hot) | sparams |
| S11, 2.3 to 2.5 GHz, all skew codes, extracted core | -10 dB max | -18.1 dB | -12.8 dB (ss_cold) | sparams |
| VGA control range, extracted core | 7 dB min | 10.8 dB | 9.3 dB (ss_hot) | sparams |
| Phase drift over the VGA range (stretch), extracted core | 5 deg | 1.8 deg | 3.7 deg (ss_hot) | sparams |
| VGA gain drift within a decision after a trim change, extracted core (pending) | 0.03 dB | 0.054 dB | 0.105 dB (ss_hot) | chain_tran |
| 0.15 dB step resolved, offset cancelled, noiseless | 1 | 1 | 1 at every corner and on the five samples, but not resolved with the detection noise at tt and ss_hot (pending) | det_cmp |
| Held step at the chain's level and 3 dB either side | 6 mV (design value) | 39.0 mV | 8.0 mV (ss_hot) | det_cmp |
| Detection noise on the held difference, .noise estimate (pending) | 0.8 mV | 50.9 mV | 34.5 mV (ss_hot) | det_noise |
| Offset sigma of sample_swap, preamplifier and StrongARM, ramp at the detector's zero level | 1.2 mV | 0.38 mV (order 1), 0.20 mV (order 2) | mismatch samples at tt | cmp_offset |
| Offset mean plus 3 sigma, order 1 (pending) | 1.2 mV | 1.22 mV | mismatch samples at tt | cmp_offset |
| Offset that the two orders do not cancel | 1.2 mV | 0.075 mV | 0.525 mV (ff_cold), 0.30 mV (mismatch) | cmp_offset |
| Latch margin to the input short at 0.3 mV | 1 ns | 1.20 ns | 1.02 ns (ff_cold) | latch_time |
| DAC code step 0 to 31, 1 % settling, extracted core | 3 ns | 1.65 ns | 2.72 ns (ss_cold) | tail_dac_step |
| DAC settling, project margin row, extracted core (pending) | 2.5 ns | 1.65 ns | 2.72 ns (ss_cold) | tail_dac_step |
| DAC step 15 to 16 in LSB of the full step, extracted core | 0.5 to 1.5 | 1.006 | 1.015 (ss_hot) | tail_dac_step |
| Supply power | 60 mW | 57.7 mW | tt only | power |
| Input P1dB at maximum gain (stretch) | -15 dBm min | -9.6 dBm | tt only | p1db |
| Bias start-up after the supply ramp | 5 us | 0.96 us | 0.98 us (ss_hot) | startup |
| Logic setup slack, state to codes within 5 ns, and hold slack | 0 ns | 0.525 and 0.148 ns | ss_n40C_1v60 and ff_n40C_1v95 | flow |

Figures in the "Worst" column are the worst over the four corners, and "mismatch" marks the worst of
the five samples at tt. The drawn core alone is judged by `signoff run signoff/vm_core.toml` (DRC in
KLayout and Magic, LVS, extraction and the I cell's code 1 against code 31), which is run beside the
chain's configuration. Every row that is not met stands in
`signoff/pending` with its reason. `make crossings` runs the block benches at the crossings of the
ranges and writes doc/crossings.md.

The two plots below are from the chain_ac and sparams runs at tt of the same CI (schematic blocks
with the extracted core, nominal trims); `make plots` redraws them from `signoff sim` runs.

![Phase error and gain of the 64 states at tt, nominal trims](doc/chain_ac_tt.png)
![S11 and S21 of state 0 at every skew code, tt](doc/sparams_tt.png)

## Ports and calibration

The datasheet (doc/datasheet.md) gives the ports of the analog top and of the logic top, the
operating conditions, the calibration sequence and its timing, and the figures at every corner.

## Where things are

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a file; kaibeam_rotator.spice is the analog top, vm_core.spice the drawn leaf and vector_modulator.spice its schematic parent |
| layout/ | vm_core.tcl, the Magic script of the drawn core |
| rtl/ | kaibeam_ctrl.sv (the logic top), kaibeam_cal_fsm.sv and kaibeam_decoder.sv |
| model/ | kaibeam_model.sv, the real-number model, and the generator of its synthetic test sets |
| bench/ | ngspice decks, their post-processing and the command benches (chain_tran, calibration, sparams, det_cmp, logic); warm_start.py runs the chain's AC points with the warm start that ff at -40 C needs |
| tb/ | the logic's self-checking bench on the model, the reset test, the calibration run on the fitted model, and the decoder's table dump |
| flow/ | the stock ORFS flow of kaibeam_ctrl (config.mk, constraint.sdc) and its one script |
| signoff/ | kaibeam.toml (kind models, the whole chain), vm_core.toml (kind analog, DRC, LVS and extraction of the core), the copied limits, the benches and cells in parts/, and the pending list |
| tests/ | pytest for the measurement code, the model's parameter sets in cases/, and the planted faults in faults/ |
| doc/ | design review, failure notes, crossings, plots and the picture of the core with its script |

## Running it

The project needs ngspice, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with the
ORFS flow under FLOW_HOME, Python 3 with numpy, scikit-rf, matplotlib and pytest
(see requirements.txt), the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command of this
workplace. `signoff` simulates every bench at the corners of the specification and holds each
figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make -j8` | builds the code table from the RTL, runs every bench at tt (`signoff sim ... --corner tt`), the block benches that print the design review's figures included, and draws the plots in doc/ |
| `make layout` | draws the core into build/layout/vm_core.gds (a build product, never committed) |
| `make check` | what CI runs: installs the Python packages into build/venv, builds, draws the core, runs pytest, then `signoff run` on each configuration in signoff/, and prints the pending list |
| `make flow` | runs the stock ORFS flow on kaibeam_ctrl under build/flow and times it at the slow and fast corners |
| `make corner-docs RUN="..."` | after `make check`, draws the corner plots in doc/ from build/signoff/kaibeam/spec and writes the datasheet's results table from its values.csv, naming the run given |
| `make touchstone` | simulates the 64 states at tt from 2.0 to 2.8 GHz on the chain with the extracted core and writes one two-port Touchstone file a state into build/touchstone/ (nominal trims and maximum gain; TOUCHSTONE_TRIM, TOUCHSTONE_SKEW and TOUCHSTONE_GAIN choose others) |
| `make cal-loop` | closes the calibration loop on the transistor detection path at every corner, on the five mismatch samples and in three further cases (the tone 3 dB up at ff_cold, no tone, the order-1 comparator offset moved by 3 sigma), outside CI, and writes doc/cal_loop.md with doc/cal_loop_record.py |
| `make channels` | calibrates with the tone at 2.3, 2.4, 2.45 and 2.5 GHz at tt, ss_hot and ff_cold (one run a corner, three at a time), simulates the 64 states at each channel's codes and at the 2.45 GHz codes across the band, outside CI, and writes doc/channels.md with doc/channels_record.py; CAL_CHANNEL_GHZ set on the calibration bench calibrates at one channel |
| `make rc-check` | extracts the drawn core once with wire resistance and once with capacitance alone at ss_cold, runs rc_rail, tail_dac_step and sparams (state 0) on each, outside CI, and writes doc/rc_check.md with doc/rc_check_record.py |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and writes doc/crossings.md |
| `.ci/run` | installs make if it is missing, checks for ngspice, Icarus, Magic, Netgen, KLayout, OpenROAD, Yosys, the flow and signoff, runs `make check`, and prints its wall time and its CPU time, which must stay within 150 CPU-minutes so that a machine of two cores ends it within CI's 120 minutes |

A state's file loads into scikit-rf or any circuit simulator that reads Touchstone, for example:

```python
import skrf
state = skrf.Network("build/touchstone/kaibeam_tt_state08.s2p")
print(state["2.45GHz"].s_db[0, 1, 0], state["2.45GHz"].s_deg[0, 1, 0])
```

One bench at one corner while working: `signoff sim signoff/kaibeam.toml chain_ac --corner tt`. While drawing, `signoff extract signoff/vm_core.toml` gives the match and the extracted netlist in seconds.
