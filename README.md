# kaibeam-rotator

kaibeam-rotator is the phase and gain element of one channel of a 2.3 to 2.5 GHz phased-array
receive beamformer on SKY130. It turns the phase of its input through 64 states of 5.625 degrees,
sets its gain over about 10 dB, and calibrates its own I/Q amplitude balance and quadrature skew
at start-up. Every block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po devices, simulated in ngspice. The only other elements are the four lumped coils of the
hybrid (an inductance in series with its Q = 10 loss) and labelled wire-load estimates.

```
 rfin ─ hybrid ─ thru ─ balun_i ─┐                                   ┌─ out_buffer ─ rfout
  50 Ω  (lumped,  cpl ── balun_q ─┤ vm_core: I and Q Gilbert cells, ├─ vga ┤  (50 Ω)
        skew trim)               │ tail DACs, cm_dac, iq_trim      │  (triode    └─ env_det ─ sample_swap ─ strongarm ─ cmp_out
        50 Ω iso                 └─────────────────────────────────┘   degeneration)
 bias: constant-gm with start-up, 50 uA to every block
 state[5:0] ─ kaibeam_decoder (SystemVerilog) ─ signs, 5-bit codes, cm_code
```

The hybrid splits the input into I and Q. Two CS/CG active baluns make them differential and
feed a vector modulator whose I and Q cells are arrays of binary-weighted Gilbert slices. Each
slice has its own gm pair, quad and tail leg, so the output amplitude is linear in the 5-bit code
and the slice poles do not move with it. The quad gates set the sign. cm_dac tops the load current
up to 44 units in every state, so the output common mode does not follow the state. A cascoded
VGA with a triode nfet between its source nodes sets the gain, and source followers drive 50 ohm.
The envelope detector, the sample-and-swap stage and the StrongARM comparator are the analog half
of the calibration, which compares two states in both input orders so that the comparator offset
cancels.

## Results

Every figure below is from the schematic. They come from one `signoff run signoff/kaibeam.toml` of this revision, at the
four corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ss_hot (ss, 1.62 V,
85 C, res and cap high) and ff_cold (ff, 1.98 V, -40 C, res and cap low), and on five fixed-seed
mismatch samples at tt where the row asks for them. Nothing is drawn or extracted yet, and the
real-number model does not exist yet, so no figure comes from either.

| Row | Limit | tt | Worst of the corners | Bench |
|---|---|---|---|---|
| 64 states in order (AC, unwrapped) | 64 | 64 | tt only | chain_ac |
| Four-state transient, windows correct | 4 | 4 | 4 at every corner | chain_tran |
| RMS phase error after calibration | 4 deg | 0.44 deg | 0.67 deg (ss_cold), 1.06 deg (mismatch) | calibration |
| RMS gain error after calibration | 0.8 dB | 0.067 dB | 0.096 dB (ss_cold), 0.12 dB (mismatch) | calibration |
| I/Q imbalance after calibration | 0.3 dB | 0.036 dB | 0.106 dB (ss_cold), 0.034 dB (mismatch) | calibration |
| I/Q imbalance before trim | printed | 0.036 dB | 0.275 dB (ff_cold) | calibration |
| S21 at maximum gain, 2.45 GHz | -6 dB min | +2.7 dB | -3.1 dB (ss_hot) | sparams |
| S11, 2.3 to 2.5 GHz, all skew codes | -10 dB max | -15.3 dB | -10.7 dB (ss_cold) | sparams |
| VGA control range | 7 dB min | 9.4 dB | 7.3 dB (ss_hot) | sparams |
| Phase drift over the VGA range (stretch) | 5 deg | 4.7 deg | 6.3 deg (ss_hot), missed | sparams |
| 0.15 dB step resolved, offset cancelled | 1 | 1 | 1 at every corner; 2 of 5 mismatch samples | det_cmp |
| Supply power | 60 mW | 54.7 mW | tt only | power |
| Input P1dB at maximum gain (stretch) | -15 dBm min | -10.5 dBm | tt only | p1db |
| Bias start-up after the supply ramp | 5 us | 0.96 us | 0.98 us (ss_hot) | startup |

The calibration figures use trim codes from transistor sweeps of both trims that follow the
passes of the calibration. The search on the real-number model, its cycle count and the model's
agreement with the transistors are not built yet. Every row that is not met stands in
`signoff/pending` with its reason.

![Phase error and gain of the 64 states at tt](doc/chain_ac_tt.png)
![S11 and S21 at tt](doc/sparams_tt.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin, rfout | in, out | RF, 50 ohm, 2.3 to 2.5 GHz, 150 fF pads in every bench |
| vga_ctrl | in | gain control, 0 to vdd, maximum gain at vdd; isolated by a transmission gate while cal_busy is high |
| cal_busy | in | high during calibration: forces maximum gain whatever vga_ctrl is |
| i_sign, i_code[4:0], q_sign, q_code[4:0], cm_code[3:0] | in | vector-modulator codes from the decoder |
| gain_trim[4:0] | in | I/Q gain trim, 16 is nominal, about 0.1 dB of I/Q gain ratio a step |
| skew[2:0] | in | quadrature skew trim, 4 is nominal, about 1.6 degrees a step at tt |
| hold_a, hold_b, cmp_swap, cmp_clk | in | calibration strobes: sample C_A, sample C_B, swap the comparator inputs, compare on the rising edge |
| cmp_out | out | comparator decision, 1 when the first input is higher |
| vdd, vss | supply | 1.62 to 1.98 V |

The calibration logic that will drive these strobes is not built yet. Its cal_start input must be
remembered when it rises during the 256-cycle wait after reset, so that the calibration starts
when the wait ends instead of being lost.

## Where things are

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a file; kaibeam_rotator.spice is the analog top |
| rtl/ | kaibeam_decoder.sv, the combinational state decoder |
| bench/ | ngspice decks, their post-processing and the command benches (chain_tran, calibration) |
| tb/ | the decoder's table dump, which the build turns into the AC benches' code table |
| signoff/ | kaibeam.toml, the copied limits, the benches and cells in parts/, and the pending list |
| tests/ | pytest for the measurement code, and the planted faults in faults/ |
| doc/ | design review, failure notes, plots |

## Running it

The project needs ngspice, Icarus Verilog, Python 3 with numpy, scikit-rf, matplotlib and pytest
(see requirements.txt), the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command of this
workplace. `signoff` simulates every bench at the corners of the specification and holds each
figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make -j8` | builds the code table from the RTL, runs every bench at tt (`signoff sim ... --corner tt`), the block benches that print the design review's figures included, and draws the plots in doc/ |
| `make check` | what CI runs: installs the Python packages into build/venv, builds, runs pytest, then `signoff run` on each configuration in signoff/, and prints the pending list |
| `.ci/run` | installs make if it is missing, checks for ngspice, Icarus and signoff, and runs `make check` |

One bench at one corner while working: `signoff sim signoff/kaibeam.toml chain_ac --corner tt`.
