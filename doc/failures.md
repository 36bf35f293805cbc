# Design failures

Each note gives what went wrong on the schematic, why, and what we changed. All were met while the
first cut was brought up at tt, with occasional runs at the other corners. The figures come from
`signoff sim` runs of the block benches named in the design review (balun_op, frontend_ac,
vm_codes, tail_dac_step, iq_trim_sweep, vga_ac, det_cmp) and from `signoff run
signoff/kaibeam.toml`, all on the schematic.

## Front end

- **CS and CG currents of the balun 18 % apart at ff_cold.** Every mirror device had l = 0.25, and
  the CS device (Vds 1.6 V) and the CG sink (Vds 0.35 V) sit on opposite sides of the reference
  diode's Vds. We moved the reference, sink and CS device to l = 0.35 and set the CS width to
  0.84 of 40 units. The ratio is now 0.94 to 1.04 over the corners.
- **No headroom for the CG gate reference.** Stacking the CG replica on the mirror diode put the
  ibias pin near 1.45 V, too high for the bias pfet at 1.62 V. The CG gate now has its own mirrored
  50 uA into a CG replica on 7 kohm, and the ibias pin sits at 0.80 V.
- **Balun outputs 154 degrees apart.** The DC block led the CG side by about 17 degrees and the CS
  output pole lagged by about 20. We enlarged the block to 7.2 pF, added a 13 x 13 um MIM on the CG
  drain and raised the CS loads slightly.
- **CS gain 3.4 dB low with l = 0.5.** The long device's Cgs divided the signal with a single
  coupling cap. l = 0.35 and two 30 x 30 um coupling caps fixed it.
- **Quadrature spread of the lossy hybrid.** A lossless ring holds 90 +- 0.5 degrees over the MIM
  spread, but Q = 10 coils give about +- 3 degrees. The skew bank absorbs it, and that is why
  ff_cold has no spare skew code (see the pending list).

## Vector modulator

- **Pass switches in the tail DAC fail at ss_cold.** Passing the 0.87 V mirror gate voltage through
  a switch driven from 1.62 V gave 274 kohm (nfet) to 1.2 Mohm (pfet), so a code change would settle
  in about 50 ns. Each leg gate now has its own diode, fed by pfet current that the code steers.
  Off legs are pulled to vss, and no switch is in series with a leg.
- **Steering pfets starved the feeds at ss_cold.** Body effect made them drop 0.34 V with their
  nwell at vdd. Each switch pair now has its own nwell tied to its feed node.
- **Matched devices of different geometry disagreed by up to 12 %.** The SKY130 models are binned,
  so w = 2 with nf = 1 and w = 4 with nf = 2 are not two copies of one device. Every matched device
  is now a repeated instance of one geometry.
- **Leg current 26 % under its ratio.** At l = 0.15 the diode's Vds (0.83 V) against the leg's
  (0.3 V) shifts the current. A gm-unit copy with its gate at the gm bias now cascodes each diode,
  which puts the diode at the tail node voltage.
- **Input capacitance moved with the code.** Behind the balun's 300 ohm this gave 9.3 degrees of
  phase spread between codes 1 and 31. Switched nfet capacitors in each slice now hold the input
  capacitance constant, and the spread is 1.1 degrees.
- **The 1 pF input coupling cap lost about 1 dB** against the gate load. It is now 1.8 pF.
- **Calibrated steps out of order on mismatch samples.** On three of the five CI mismatch samples of
  the first landing, 1 to 4 of the 64 calibrated steps fell outside half to one and a half nominal
  steps, the shortest 1.8 degrees between states 21 and 22, where the I code crosses from 15 to 17. Each
  bit's current was copied through one minimum-length diode (w = 4, l = 0.15) and two feed pfets,
  and a DC mismatch run of the DAC alone (40 fixed seeds, tt) put the bit errors at 5 to 14 % and the
  15 to 16 step at 1.0 to 1.6 LSB sigma. We moved the legs and diodes to a unit of four times the
  area at the same W/L (w = 8, l = 0.3), gave bits 3 and 4 two and four diodes, and made the feed
  pfets w = 64, l = 1.2. The same run gives 0.37 LSB sigma, and the calibration bench finds every
  calibrated step between 3.3 and 6.7 degrees on the five samples at tt. A long diode of another
  geometry would have cost no current, but its ratio to the legs moved by a factor of 8 for a
  factor of 4 in width near weak inversion, so the diodes stay copies of the leg unit.
- **iq_trim step short at ss_hot.** The gain goes as about I^0.7 here, and the range came out at
  +1.41 dB. The trim unit current was raised, giving 0.124 dB a step at tt and 0.101 dB at ss_hot.

## VGA, buffer and calibration path

- **VGA tails in triode.** The first bias left them at 0.23 V, and their output conductance cut the
  gain range. A replica of one pair finger on 3.5 kohm now sets the pair source near 0.34 V.
- **VGA phase drift of 11 degrees over the gain range.** The drain capacitance of large tail devices
  led at minimum gain. Smaller tails and 85 fF from each pair gate to its own cascode source add a
  lag that grows at low gain, and the drift seen from the source is now 1.5 degrees.
- **pfet current-source load without headroom.** Its saturation voltage needs about 0.38 V against a
  0.3 V load drop, so plain res_high_po loads are used.
- **Buffer out of headroom at ss_cold.** Body effect raised the follower's Vgs and pushed the 5 mA
  sink into triode. Each follower's body is tied to its source in an isolated p-well, and the sink
  is wider. The layout must honour the isolated well.
- **Comparator always chose one side.** The SR latch loaded the StrongARM outputs unequally,
  depending on its state. Equal inverters now sit between the StrongARM and a NOR latch.
- **Detector step of only 1.7 mV.** The square-law devices were in strong inversion, their output
  conductance fed back through the load, and the gain stage was saturated by an offset against its
  reference. Weak-inversion devices with a cascode, a reference pair sized 1.2 times, and a wide,
  lightly degenerated gain pair give about 10 mV now.
- **Slow detector settling.** The second filter pole had a 7 ns time constant against the gain-stage
  gate and its Miller capacitance. The filter resistor went from 48 to 8 kohm.
- **Comparator kickback.** An evaluation pulls both held voltages down by about 180 mV and can shrink
  the held difference by up to half. Wider crossbar switches and 0.3 pF hold caps reduced it, and it
  remains the suspected cause of the one mismatch sample of det_cmp that misreads.

## Chain and benches

- **d_cosim cannot restart.** Icarus refuses a second run after ngspice's `reset`, so the four AC
  reference runs of chain_tran and its transient are two decks, run by one command bench.
- **Chain transient aborted near its end with a time step of 1e-23 s.** It happened only with the
  decoder in d_cosim, and only when the 5 ps maximum step divided the 10 ns state windows, so that
  steps landed exactly on the digital events. A 4.7 ps maximum step and a 40.5 ns stop cleared it at
  tt. The same deck without d_cosim never failed.
- **Calibration runs killed for memory.** Each `alterparam` and `reset` pair in a sweep leaked about
  50 MB in ngspice, so a 64-point run grew to 3.5 GB, and nine corner and sample runs in parallel ran
  out of memory. Every sweep now moves the DC value of a select source with `alter`, which needs no
  reset, and the code and trim pins follow it through B-sources that read the decoder table.
- **VGA tail short of headroom after a code step.** At ss_cold the VGA tail node sits at 121 mV in
  the last 5 ns after the 0 to 8 step (194 mV at tt), against 0.2 V planned. It still passes every
  row, and it stays in the pending list until the VGA bias is reworked.
