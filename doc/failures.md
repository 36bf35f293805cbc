# Design failures

Each note gives what went wrong, why, and what we changed. The notes up to "Chain and benches"
were met while the first cut was brought up at tt, with occasional runs at the other corners, from
`signoff sim` runs of the block benches named in the design review (balun_op, frontend_ac, vm_codes,
tail_dac_step, iq_trim_sweep, vga_ac, det_cmp) and from `signoff run signoff/kaibeam.toml`, all on the
schematic. The later sections come from the second pass over the corners and mismatch, the rebuilt
detection path and the drawn core. Each of those notes names its run, and a figure from the drawn
core says so.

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
  spread, but Q = 10 coils give about +- 3 degrees. The skew bank absorbs it, and in the first cut
  that left no spare skew code at ff_cold (see the second pass below).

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
  row, and the second pass below reworks the VGA bias.

## Front end and VGA, second pass over the corners

- **S11 of -10.7 dB at ss_cold.** The ring was centred at 2.435 GHz with 35.4 and 48.8 ohm arms, and
  its -12 dB band is only about 21 % wide, so the cap-high corners pushed 2.5 GHz to the edge. Moving
  the centre alone (2.46 to 2.48 GHz) reached no better than -11.4 dB over the corners and crossings
  (frontend_ac by hand). We recentred at 2.50 GHz and raised the arms to 44 and 58.4 ohm. The balun
  ports then match better, and their own capacitance, which does not follow the MIM spread, takes a
  larger share of the port nodes. Worst S11 is now -12.8 dB at ss_cold (frontend_ac and sparams,
  ss_cold), -13.0 dB at ss_hot and -18.1 dB at tt.
- **No spare skew code at ff_cold.** With Q = 10 coils the ring's quadrature slopes by about
  23 degrees per GHz at tt (a lossless ring stays within 2 degrees from 2.2 to 2.5 GHz), so the MIM
  spread moves the quadrature by 3 to 4 degrees either way, and the step is smallest where it must
  reach furthest (res and cap low). The skew unit went from 86 to 108 fF and the bank was recentred.
  With tt at 3.35 the chain's own balance (45 against 135 degree amplitude, chain AC by hand) reached
  5.97 at ff_cold on mismatch seed 1, because the I/Q cells add up to 0.45 code of skew. The bank
  now balances tt at 3.24, since ff_cold sits 2.1 codes above tt and the cap-high corners only 1.6
  below. The hybrid's balancing codes are 3.24 (tt), 1.74 (ss_cold), 1.71 (ss_hot) and 5.36
  (ff_cold) in frontend_ac. The chain's balancing codes reach 5.86 at ff_cold (seed 1) and 1.33 at ss_hot (seed 2).
- **VGA tail node at 121 mV in chain_tran at ss_cold.** The 0 to 8 step is not the cause: the VM
  output common mode moves less than 2 mV between states 0, 8, 27 and 45 (operating points of the
  chain at ss_cold and tt). The transient's operating point is taken with every decoder output at 0,
  so the VM draws no current, and its output drops 183 mV at ss_cold (330 mV at tt) when the codes
  arrive. The step passes the VGA input coupling, and the gate common mode returns through the bias
  resistors and the replica's source resistor with a time constant near 45 ns, so the tail node was
  still 80 mV low 15 to 20 ns later, on top of a pair source of only 209 mV at ss_cold. We raised the
  replica source resistor from 3.5 to 7.4 kohm (pair source 345 mV at ss_cold) and put each cascode
  in an isolated p-well tied to its source (pair drains 90 mV higher). chain_tran now prints 237 mV
  at ss_cold and 332 mV at tt. An operating point with window 1's codes would remove the start-up
  dip from the bench itself.
- **VGA range of 7.3 dB at ss_hot.** The triode's on-resistance doubles at ss_hot, and a tail close
  to triode shunted the source nodes. The triode went from 40 to 70 um, and the raised pair source
  keeps the tails in saturation. The range is 9.2 dB at ss_hot (sparams).
- **Phase drift of 6.3 degrees at ss_hot.** The gate-to-cascode feedthrough caps had been sized in
  vga_ac against a 200 ohm source, where the VM node drifts 6.8 degrees, but in the chain it drifts
  only 3.6, so the VGA's own lag at low gain overcorrected. We tried the cure at the cause first:
  MIMs of about 75 fF from each gate to the opposite source hold the input capacitance, and the VM
  node then drifts under 1.7 degrees, but the VGA itself gains 10 to 17 degrees of lead at low gain
  and S21 drops 1.1 dB (chain AC at all four corners), so they were left out. The feedthrough caps
  went from 88 to 68 fF, sized in the chain, which also returns about 0.7 dB of S21. vga_ac now drives
  the VGA from 150 ohm and 200 fF per side, which reproduces the chain's node drift. The drift is
  0.1 degrees at tt and 2.1 at ss_hot (sparams).

## Calibration detection path, second revision

- **A fixed detector reference cannot cover the tone's range.** At the chain's level for -20 dBm and
  3 dB either side, the tone pulls filt down by 27 mV at ss_hot (-3 dB) and by 935 mV at ff_cold
  (+3 dB), so any DC stage with a fixed reference saturates at one end or holds about 1 mV at the
  other (scratch det_cmp at the four corners, first-cut env_det, levels from an AC run of the whole
  chain). The gain stage is now auto-zeroed. Both first-stage gates are reset to vb outside the
  decision and float from the order-1 edge of the previous decision to the end of cycle 2. The
  stages then amplify only the change since the freeze, at any level.
- **Reference held on filt slowed the detector.** Holding the reference gate on filt put its cap
  behind the 48 kohm sq node (25 ns), and the floating gate followed the shared source through Cgs,
  which cut the gain to about 2.4 (scratch det_cmp, ss_hot). A follower now isolates filt, and the
  coupling cap sits at the follower's output.
- **Reset switches dead at ss_cold.** With vb at 0.6 vdd both devices of the reset transmission gate
  were off at ss_cold, so the auto-zero never settled and the held step fell as the tone rose
  (1.8 mV at +3 dB, scratch det_cmp at ss_cold). vb is now 0.75 vdd, with pfet switches alone.
- **The release raced the change to state A.** Releasing the freeze at the start of cycle 1, on the
  same edge as the state change, lost about 17 % of A's step (scratch det_cmp, ss_hot). The freeze
  now starts at the order-1 comparator edge of cycle 3, 30 ns before state A.
- **Hold caps remember the previous decision.** With 3 kohm loads and two 1.15 pF caps the tracking
  time constant was about 7 ns, so each held difference kept about 6 % of the previous one. The
  second stage now has 1.5 kohm loads and the track switches are wider (about 2 %).
- **First decision after power-up is wrong.** The caps and the preamplifier inputs start at the
  operating point's floating levels. At ss_cold, order 1 saw 108 % of the held difference and
  order 2 saw 75 % (scratch det_cmp). The bench now runs one unjudged decision in its lead-in. The
  sequencer needs such a decision too.
- **Slow detector settling gives unequal weights to A and B.** The sq pole, the 16 kohm first-stage
  node and the cap tracking settle the chain to about 72 % in one cycle. A's step then reads 6.3 mV
  and B's step 10.2 mV at ss_hot, -3 dB (signoff sim det_cmp --corner ss_hot). The decisions are
  right, but the held step is set by the smaller value. Not fixed.
- **Preamplifier gain spread.** With a mirror-only tail the gain ran from 7.6 (ss_cold, bias current
  halved) to 10.4 (tt, ff_cold) in an AC run of the preamplifier. A resistor now carries part of the
  tail current. det_cmp prints 8.0 to 9.3 at the -3 dB level.
- **Offset larger than the pair predicts.** cmp_offset gives a sigma of 1.5 mV in order 1 and 1.14 mV
  in order 2 (signoff sim cmp_offset --corner tt, five samples), against 0.65 mV for the 60 um2 pair.
  Sample 4 holds a 2-sigma draw of the pair. There is also about 1.4 mV of order-dependent offset
  that the two orders do not cancel. An 80 um2 pair with 1.4 pF caps dropped the hold transfer to
  0.735 and lowered the held step at ss_hot, so it was not kept. Not fixed.
- **Offset bench read no decisions.** `let x = a > b` in an ngspice control block redirects output
  to a file named b. The bench uses `gt`.
- **Narrow second stage misread at ff_cold.** Halving the second-stage pair (w=60) to speed the
  16 kohm node raised the ss_hot step to 7.8 mV, but at ff_cold (chain level) decision 2 held
  +145 mV instead of about -70 mV and misread (signoff sim det_cmp --corner ff_cold). Reverted to
  w=120. The cause was not found.
- **Hold transfer below 0.75.** With vdet at vdd - 0.27 V the preamplifier input capacitance grows,
  so order 1 sees 0.69 (tt), 0.64 (ff_cold), 0.74 (ss_cold), 0.76 (ss_hot) and 0.68 (ss, -40 C,
  1.62 V, res and cap low) of the held difference (det_cmp hold_transfer_min). Order 2 still
  matches order 1 within 2 %. Larger caps slow the tracking. Not fixed.
- **No operating point at ff_cold with the preamplifier.** Every AC point of the calibration bench at
  ff_cold failed dynamic gmin, true gmin and source stepping and fell back to a transient operating
  point, so the run did not finish in 30 minutes (signoff sim calibration --corner ff_cold). Swapping
  blocks back to the first cut one at a time in a scratch deck at ff_cold pointed at the preamplifier's
  cascodes, whose gates sit at vdd with the body at vss. With each cascode in an isolated p-well tied
  to its source, true gmin stepping converges again, as in the first cut.

## Drawn core

- **Unused gate contacts below the metal1 minimum area.** The kit's generator puts a poly contact at both ends of every finger (and alternates them on the 0.15 um devices), and the contacts we did not wire were single small metal1 pads (met1.6, 2,460 boxes in Magic's own check on the first build of layout/vm_core.tcl). Fix: every unused contact gets a metal1 patch of 0.29 by 0.32 um or a strap across the fingers.
- **Latch-up distance.** The first drawing had one substrate tap strip at the top of each column and one n-well tap above each pfet row. `signoff run signoff/vm_core.toml --only drc,lvs` (first run) failed Magic's LU.2 (1,649 n-diffusion points more than 15 um from a p-tap, the sign quads and capacitance holders) and LU.3 (267 p-diffusion points of the 16 um tall reference pfets). KLayout and LVS passed. Fix: a second tap strip through the sign tracks of every column, joined into one strip a row and tied to vss at the left end and in the gap, and a second n-well tap under each pfet row, tied to vdd through the dummy pfets.
- **Leaf schematic without its children.** `signoff extract signoff/vm_core.toml` refused the first configuration ("the schematic of vm_core has no .subckt tail_dac"), because only ip/vm_core.spice was read. Fix: the vm_core cell lists its four schematic files, in vm_core.toml and in signoff/parts/vm.toml.
- **Output and input pairs coupled along the rows.** The first clean drawing put outp and outn on adjacent metal3 tracks 0.4 um apart for the 400 um of the rows, and gip next to gin. The extracted core gave 96 fF from outp to outn and 40 fF from gip to gin, and `signoff sim signoff/kaibeam.toml chain_ac --corner tt --samples 0` fell from s21_mean_db 3.54 (schematic) to -1.55 (extracted). Fix: outn moved 1.55 um away from outp, vcas placed between gip and gin, and the tracks narrowed, which gave 44 fF and 8 fF.
- **Extracted core loses output gain.** After the two fixes above the drawn core still carried about 155 fF of wiring on each output and 104 to 119 fF on each gm input, against the schematic's 5 fF input estimates. `signoff sim signoff/kaibeam.toml sparams --corner ss_hot --samples 0` gave s21_db -6.63 with the output tracks on metal4 (schematic -3.1), below the -6 dB row. Fix, in part: one output track a side shared by both rows, wider spacing in the input band, and the sign quads moved next to the output tracks, which brought the wiring to 127 fF an output (27 fF of it from outp to outn) and 98 to 108 fF an input. The same run then gave -6.17 dB, still 0.17 dB short. The rest comes from the 400 um row length and the drain wiring inside the sign quads, and is not fixed.
- **Schematic-side fault on a drawn leaf.** tests/faults/crossed_msb_sign.patch no longer applied after the split of vm_core (its lines name i_tail4), and a patch of ip/vm_core.spice cannot move a run that simulates the extracted core. Fix: the fault now crosses the code lines of the two top I bits at their switches in ip/vector_modulator.spice (tests/faults/crossed_msb_code.patch); `signoff sim signoff/kaibeam.toml chain_ac --corner tt --samples 0` with it applied gave 52 states in order instead of 64.

## Chain on the extracted core

- **The DAC step settled slowly for three reasons, and none of them was the gate charge of the
  feeds alone.** On the extracted core the 0 to 31 step settled in 2.3 ns at tt and 3.8 ns at
  ss_cold, and 15 to 16 took 4.7 ns at tt. The nodes of the step deck were traced one by one (scratch
  copies of `signoff sim ... tail_dac_step` at tt, ss_cold and ff_cold):
  - The dump pfet held an off feed about 0.1 V (tt) to 0.13 V (ff_cold) below the level it took
    when steered onto the bit's gate line. Every code step moved the feed drains, which kicked the
    reference line by about 1.4 mV through the gate-drain capacitance of the feed pfets, and that
    line recovers with about 8 ns. The reference sets both the feed currents and the legs, so the
    supply current stayed near 1 % off for several ns (ff_cold schematic: 3.0 ns). With the dump
    forced to the gate voltage the kick vanished. Fix: each switch dumps into a diode that copies
    the bit's own diodes (w = 4 a finger, l = 0.3), so the feed sits at the same voltage either
    way. Halving the feeds (w = 32, l = 0.6) alone was worse at 2 ns (larger kick, shorter recovery).
  - The w = 1 pfets that drive the on lines of the input capacitance holders took about 3 ns to
    charge 0.2 pF a bit at ss_cold. Their supply current is part of the measured step, up to
    0.48 mA at 0.3 ns and still 54 uA at 2.8 ns. Fix: w = 8 / 4 second stage, w = 2 / 1 first stage.
  - The w = 0.5 / 1 inverters of the steering switches and the w = 1 pull-down of the gate line
    were slow against the wider switches of bits 3 and 4 (gate line still 0.3 V high 1 ns after
    31 to 0 at ss_cold). Fix: inverters and pull-down sized with the switch width.
- **Trapezoidal ringing on the supply current.** After these fixes the tt step deck showed the
  supply current flipping sign every 10 ps time step, about 60 uA peak to peak, for more than
  10 ns after a falling code step, while every saved node was settled. That read as 5.1 ns (31 to 0)
  and 6.5 ns (15 to 16). Fix: `.option method=gear` in the step deck. The core as it was before
  these fixes reads nearly the same with Gear (tt, extracted: 2.25, 2.24 and 4.5 ns against 2.26, 2.46 and 4.7 ns),
  so the change in method does not account for the improvement.
- **Remaining margin at ss_cold.** The slew of the gate lines from 0 V to about 0.8 V on the
  feed current is now the limit (about 1.5 ns at ss_cold). A gate line parked near 0.5 V while
  off (tried with an ideal 0.55 V source only) cut the ss_cold 0 to 31 step to 1.6 ns, but a real
  park needs a low-impedance node that takes the charge of the lines turning off, which was not built.
- **Held step short at ss_hot.** The extracted core lowers the chain's level at ss_hot (36.5 mV at the
  VM output for -20 dBm), so 3 dB below it the held step is 4.6 mV against the 6 mV design value
  (det_cmp, CI run). Fixed by the faster detector of the third pass below.
- **Misread second decision on mismatch samples at ff_cold.** `signoff sim signoff/kaibeam.toml det_cmp
  --corner ff_cold` misread one to four of the five samples, with the second decision's held difference
  of the wrong sign or several times too large (for example +226 mV where about -37 mV is expected).
  CI's mismatch rows run at tt, where all five resolve. The kicks of the shared bias on the
  square-law gates, found in the third pass below, were the likely cause.
- **Every chain operating point needs true gmin stepping.** In chain_ac, sparams and calibration each
  AC point's operating point fails direct Newton and dynamic gmin stepping at every corner and
  converges only by true gmin stepping, 800 to 1800 iterations (about 9 s at tt and 25 s at ff_cold
  with the extracted core). The calibration bench at ff_cold ran 50 minutes of the CI run's 52.
  Nodesets from a converged point of the same state converge in 7 iterations, but nodesets from
  another state do not help, and neither do KLU (which sent some points on to source stepping), a
  raised itl1, other gminfactor values or a 10 Mohm shunt on every node. The skew pass of the
  calibration bench now uses a binary search (about 10 AC points instead of 16), which saves little.
  The diagnosis in the section on the chain's operating point is not fixed yet, so the CI wall time stays above its 30-minute
  aim.

## Calibration detection path, third pass

- **Detector settled to about 72 % in one cycle.** A current step of 13.7 nA injected into sq of a
  scratch copy of env_det (det_cmp timing, ss_hot) showed three poles of about 4 ns each: sq
  (41 kohm against its 25 fF filter cap, the 8 kohm and 25 fF second pole and the cascode drain), the
  16 kohm first-stage nodes (Cgs and Miller capacitance of the w=120 second-stage pair) and vdet
  (1.5 kohm and the switches against two 1.15 pF hold caps). We removed both filter caps, halved the
  cascode, made the second-stage pair w=80 l=0.15, and cut the hold caps to 0.5 pF, which the small
  preamplifier pair of the offset storage below allows (hold transfer 0.875). The held step at ss_hot,
  3 dB below the chain level, went from 4.64 to 8.04 mV (final design) and is now the same up and down
  (`signoff sim signoff/kaibeam.toml det_cmp --corner ss_hot --samples 0`).
- **Shared bias kicked the square-law gates at ff_cold.** Each release and freeze of the auto-zero and
  each preamplifier switching edge kicked ib_det by up to 5 mV, and the square-law gates follow ib_det
  through their 10 kohm bias resistors. A common shift of 1 uV on those gates moves sq by about 2 % of
  the 0.15 dB step, so at ff_cold sq swung by 20 mV against a 2 mV step, vdet railed at vdd, and the
  down step read -49.7 mV against +15.3 mV up, with the -3 dB level reading more than the chain level
  (scratch det_cmp at ff_cold, 61 mV chain level). This is the likely cause of the ff_cold mismatch
  misreads. The reference side of the first stage is now driven by a replica square-law pair and
  follower without the tone, so the kicks reach both gates alike.
- **Held difference 1 to 3 mV low with no step.** Running det_cmp with a step of 1 (no step) gave
  -1.0 mV at ss_hot and -1.4 mV at tt on the held A - B, and cmp_offset with zero drive gave -2.7 to
  -3.5 mV with 0.5 pF caps (scratch, five seeds). The A track switches opened on the same edge on which
  the B switches closed, so the A caps stored their injection while vdet was being pulled by the B
  caps. This was the order-dependent offset of about 1.4 mV that cmp_offset reported, since it is a
  held error and not a comparator offset. The track enables now interlock, the B switches close after
  the A nfet gate has fallen and the other way round. The error is within 0.4 mV on five seeds.
- **cmp_offset read a clipped trip point.** With the -3 mV held error above, several seeds tripped
  outside the ramp of -4.5 to +4.65 mV and printed 4.575 mV, the end of the ramp, which looked like a
  large offset (scratch cmp_offset, seeds 1 to 5). A trip at either end of the ramp is not a measured
  offset.
- **Preamplifier offset storage.** The preamplifier offset is now stored on 0.3 pF coupling caps while
  sample_swap shorts its inputs (the comparator inputs were then held at vr, which the fourth pass
  below replaced). Its pair shrank from 60 to
  10 um2, which took the preamplifier input from about 0.5 pF to under 0.1 pF and made the small hold
  caps possible.
- **Comparator offset not met, and five samples are a lottery.** With the design of the second commit,
  cmp_offset gave 0.46 mV (order 1) and 0.43 mV (order 2) on the five CI samples, but 1.04 mV over ten
  seeds (scratch cmp_offset at tt). Adding the four devices of the tail mirror shifts every later
  mismatch draw, and the same circuit then gives 1.85 and 1.65 mV on the five CI samples and 1.65 and
  1.45 mV over ten seeds (`signoff sim signoff/kaibeam.toml cmp_offset --corner tt`, the same ten in
  scratch). Moving the preamplifier's tail back to ib_det changed nothing. A StrongARM input pair of
  48 instead of 12 um2, a latch of 8 instead of 2 um2, or a wider tail with a shorter pair changed the
  ten-seed sigma by under 0.1 mV, while removing the preamplifier's mismatch halved it. In seed 6 with
  1.5 mV held, the kickback at the clock edge pulled both comparator inputs down by 0.45 V and took the
  7.6 mV difference to about zero within 0.2 ns, while the latch needed 1.1 ns to regenerate, so the
  decision was set by mismatch. Grounded 0.3 pF caps on the comparator inputs with 1 pF coupling caps
  put one of ten seeds outside the ramp. A lower source impedance at the comparator inputs or a faster
  latch is the next thing to try. Not fixed.
- **Settling still short of the plan's 0.1 % in 15 ns.** A current step injected into sq, with the A caps
  tracking for 40 ns, leaves an error at vdet of 3.1 % at 15 ns and 0.73 % at 20 ns at ss_hot, and 1.1 %
  and 0.17 % at tt (scratch, schematic, design of the second commit). Before this pass the error at
  20 ns was about 28 % at ss_hot. The remaining time constant of about 3.5 ns at ss_hot comes from the
  16 kohm first-stage nodes against the w=80 second-stage pair and from vdet against the hold caps.
  Not fixed.
- **Compression at ff_cold, 3 dB above the chain level.** With the replica alone, mismatch sample 5 at
  ff_cold held 391 mV on the up step and only 29 mV on the down step (`signoff sim
  signoff/kaibeam.toml det_cmp --corner ff_cold`), and the nominal run 321 and -188 mV. The tone pulled
  the tone-side sq to about 0.93 V while the replica sat at 1.54 V, so the two pairs answered the ibias
  kicks of the large stage tails unequally, and ga - gb swung by up to 50 mV. The tails, follower sinks
  and preamplifier now take a mirror node of their own (itail, 0.1 mA more), so ibias carries only the
  square-law gate bias. The same run now gives 177 to 315 mV up and -178 to -317 mV down on the five
  samples, within 1 % of each other.

## Comparator offset, fourth pass

- **Kickback wiped the amplified difference on the coupling caps.** The StrongARM inputs were the
  floating plates of the 0.3 pF coupling caps, so at the clock edge the pair's Cgs and Cgd pulled both
  inputs down by about 0.45 V and the drain that fell first pulled its own gate down most, which took
  the amplified difference to about zero before the latch had regenerated. The comparator's own
  mismatch then set the decision, and cmp_offset gave 1.85 and 1.65 mV on the five CI samples (1.65 and
  1.45 mV over ten seeds). The coupling caps now drive the gates of two nfet source followers (w=20
  l=0.5, bodies tied to the sources, 40 uA sinks on the preamplifier's bias), and the followers drive
  the comparator. The follower gates are reset to vdd by a pfet while the preamplifier inputs are
  shorted, which replaces the vr divider and its 1 pF cap. The comparator inputs now sit near
  vdd - 0.65 V at tt. Over ten seeds the offset sigma fell to 0.50 mV (order 1) and 0.48 mV (order 2),
  and to 0.38 and 0.36 mV on the five CI samples (scratch cmp_offset at tt, seeds 1 to 10, and
  `signoff sim signoff/kaibeam.toml cmp_offset --corner tt`).
- **Removing two unused inverters moved the CI figure from 0.38 to 0.80 mV.** The nfet reset switches
  went away with the vr divider, so the buffer that drove their gates was removed as well. That shifts
  every later mismatch draw, and the same circuit then gave 0.62 and 0.54 mV over ten seeds and 0.80
  and 0.68 mV on the five CI samples (scratch cmp_offset at tt, seeds 1 to 10, and `signoff sim
  signoff/kaibeam.toml cmp_offset --corner tt`). Both draw sets stay well below 1.2 mV, which is the
  margin to rely on, not either set of five.

## Operating point of the chain (diagnosis, not yet fixed)

- **The chain's operating point needs gmin stepping because several DC-independent blocks each fail
  direct Newton.** Every block hangs on its own bias line and is AC-coupled to its neighbours, so the
  chain is a set of independent DC problems that must all converge in the same iterations. A failing
  block forces dynamic gmin stepping for all of them, and two failing blocks together push ngspice on
  to true gmin stepping. Op-only scratch decks made from the chain_ac run deck (tt, state 0) showed
  the pieces. With ideal 55 uA bias currents the chain still needed true gmin stepping (867
  iterations), so the constant-gm bias core is not the cause. Without the detection path the RF chain
  needed dynamic gmin stepping (379 iterations with the extracted core, 374 with the schematic core).
  The detection path alone needed true gmin stepping (852 iterations), and env_det alone needed
  dynamic gmin stepping (478 iterations). Not fixed yet.
- **env_det, freeze logic.** Consider env_det alone with its tail mirror replaced by an ideal 55 uA
  source. It converged directly in 8 iterations once the auto-zero pfet gates were taken off the
  freeze NAND (gates tied low, or on 10 kohm to vss), and in 9 iterations with .nodeset on han, hbn,
  swn, ckn, freeze and fz1 to fz3. With the freeze logic in place it needed 480 iterations. Tolerances
  (reltol 1e-2, vntol 1e-4), itl1 = 5000 and rshunt = 1e8 did not help, so the Newton iteration is
  oscillating and is not merely slow. The control logic starts at wrong levels in the first iterations
  and opens the switches, so ga and gb float. After that the first gain stage does not come back
  (removing xpa, xpb, xt1a and xt1b alone gives 9 iterations).
- **env_det, tail mirror.** With the freeze logic removed, the real xmn1, xmp1 and xmp2 mirror still
  needed 254 iterations, where an ideal itail current needed 8. The mirror alone converged in 7
  iterations. Nodesets on pm, itail and ibias did not help.
- **Vector modulator.** The modulator alone with ideal bias failed direct Newton whenever I bit 0 or
  bit 4 was on (181 and 395 iterations, schematic core). It converged in 57 iterations with all codes
  0 and in 51 with bit 3 alone. At ff_cold the RF chain without the detection path already needed
  true gmin stepping (1341 iterations, 12.5 s extracted), so this is the main cost at ff_cold.
- **Not the cause.** The bias core, the dac_switch dump path (removing xpdump, xdump or xnoff left the
  modulator failing), sample_swap loading vdet (vdet replaced by a source, 930 iterations) and the
  StrongARM latch (a 100 kohm bleed on q, 904 iterations) were ruled out. Note that the op lands the
  latch at its metastable point (q = qb = 0.90 V, cmp_out = 0.65 V at tt), so the power bench sees the
  output inverters' crowbar current.
- **Simulator options tried.** noopiter, gminsteps = 1, gmin = 1e-10, KLU and looser tolerances gave
  no useful gain. Source stepping first (noopiter, gminsteps = 0) cut the schematic-core chain from
  905 to 381 iterations but raised the extracted one from 904 to 1251 (11.7 s against 7.5 s), so it
  is not used.

## Calibration logic and model

- **Every search railed on a good parameter set.** The first cal_run_tb run on model_tt.txt ended in
  cal_fail after 45 cycles, with G = 0 for every state. Icarus 13 returned 1 from `$isunknown` on a
  concatenation of known ports, so the model took its codes as unknown and held G at zero, and
  every decision read (0, 0). We test the codes with a reduction XOR against 1'bx instead.
- **A `case` on a string variable picked the wrong item in Icarus.** The model's parser stopped on
  the vga line of a good set as a garbled tone line. The item dispatch is now an if/else chain of
  string compares, and pytest (tests/test_logic.py) loads a good set and six bad ones.
- **Outputs unknown "during reset" in logic_tb.** With rst_n initialised low at time 0 no negedge
  reached the asynchronous resets, so every flop stayed X until the first clk_ref edge (three
  failures in the first bench/logic.py run). The benches now start with rst_n high and pull it low.
  In silicon the reset is level-sensitive, so this is a testbench matter only.
- **Skew search railed with a modest offset at the ss_hot balance.** A synthetic ss_hot set with a
  -8 mV comparator offset (about 0.45 skew codes there) ended in cal_fail at the skew pass (70
  cycles). With the balance at code 1.4, an offset above about 0.4 skew codes moves one of the two
  trip codes to code 1, which the FSM reads as a rail. We kept offset cases only at tt and ff_cold
  (model_tt_offset, model_ff_cold_offset). The measured offset (below 1 mV) is far from this, but the
  ss_hot balance leaves little room at the bottom of the skew range.
- **The refinement pass rails when the offset exceeds three amplitude codes.** In the residual
  sweep (ss_hot step, balance 3.0 to 4.0) an offset of two skew codes is about 7.5 amplitude codes,
  beyond the +-4 code refinement window, and 22 of the 33 sweep runs end in cal_fail after the skew
  pass (bench/logic.py, sweep_refine_fails). The skew residual is taken after the skew pass. Fixed:
  each order now refines in its own window of 8 codes about its own first-pass trip, and a
  refinement failure in the sweep counts as a failure of the bench. All 33 sweep runs end in
  cal_done (logic bench).
- **A midpoint slip of one code passed the logic bench.** The bench checked each result within one
  code of the true balance, so a midpoint one code high (skew 4 against a balance of 3.18) passed.
  The bench now works out the exact code that each pass must return from the model's own
  decisions in each order, and a slip of +1 made by hand fails 45 checks.
- **No tone gave random trims.** Without a tone the detector's noise is common to both capacitors of
  a state, so it reads as decisions and not as ties, and the searches ended in cal_done. The FSM
  now checks the tone first: state 0 against 16 at gain_trim 0 and at 31 must read opposite and
  correct in both orders, or it raises cal_fail (9 cycles, cal_cycles 95 to 104 on the fitted
  sets). The logic bench has a case with random decisions and one whose decisions tie without a
  rail, and both must end in cal_fail.

## Stock ORFS flow of the calibration logic

- **Clock period read from the SDC text.** ORFS takes ABC_CLOCK_PERIOD_IN_PS from the SDC with a regular expression that matches only `set clk_period N` or a literal `-period N`. With `set period 20.0` and `-period $period`, `make print-ABC_CLOCK_PERIOD_IN_PS` gave the string `$period`, which went to ABC as the clock target. The value it finds is in ns anyway, while ABC reads ps. We name the variable clk_period in flow/constraint.sdc and set ABC_CLOCK_PERIOD_IN_PS = 20000 in flow/config.mk. Seen on the first development run in the scratch folder.
- **Slang hides its diagnostic.** The flow's synthesis stopped with "Design elaboration failed; see full log for details", and the Yosys log held nothing more. Running `yosys -p "read_slang ... --top kaibeam_ctrl FILES"` by hand shows the message. Here the cause was the next item.
- **A relative path through a linked folder.** With the flow folder reached through a symbolic link, `$(FLOW_DIR)/../rtl` in make resolved `..` against the link's target, so only the decoder was read and the top was missing. flow/config.mk now builds the path with `$(abspath ...)`, which works on the text.
- **No corner option on report_worst_slack.** The OpenSTA in this OpenROAD uses scenes. `report_worst_slack -corner` fails with STA-0562 and `sta::worst_slack_corner` does not exist. In a two-corner session, use `report_checks -scenes slow -path_delay max -format slack_only`. flow/run_flow.py avoids the question by loading one corner's Liberty in each session.
- **Pin access dominates the run time.** On one core the pin access of 132 unique instances takes 58 s, once in global routing and again in detailed routing, which is about 2 of the 3.5 minutes of the whole flow (build/flow/logs/.../5_1_grt.log, 5_2_route.log).
- **RSZ-0062 at positive slack.** repair_timing after global routing warns "Unable to repair all setup violations" while the state-to-code path has 0.10 ns of slack, because SETUP_SLACK_MARGIN is 0.2 ns. It is no failure, and the routed slack at the slow corner is 0.218 ns.
- **The state-to-code path was late at the cold slow corner.** The flow timed only ss_100C_1v60,
  where state[1] through the cal_busy multiplexer and the code adder reached cm_code[3] with 0.279 ns
  to spare, but these cells are slower at ss_n40C_1v60, where the same path arrived at 5.431 ns
  against 5 ns, and every output carried 10 fF against about 40 fF for the bit-4 code inverter of
  dac_switch alone. Fix: cm_code is a 16-entry table of state[3:0] in place of 44 - |I| - |Q|, the
  flow repairs and times three corners (ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95) and judges the
  worst of them, and each code port carries the gate area it drives at 10 fF/um^2 plus 20 fF of
  wire (63 fF on i_code[4], which a transient of its gates at ss, -40 C, 1.62 V puts at 34 fF). The
  decoder's table is unchanged for every state (build/gen/state_table.csv before and after). The
  worst path, state[1] to q_code[2] at ss_n40C_1v60, now arrives at 4.375 ns, and setup slack is
  0.525 ns, hold slack 0.148 ns at ff_n40C_1v95 (`signoff sim signoff/kaibeam.toml flow`, routed
  with parasitics).

## VGA bias between the two samples of a decision

chain_tran now starts from its first state's codes, holds each state for 20 ns (a cycle of the
calibration) and runs the skew pass's 8 and 24, then the amplitude pass's 0 and 16 with gain_trim
moved from 16 to 24 as state 0 is applied. It prints the VGA's gain (VGA output over VM output) in
the last 5 ns of each state, where a decision samples it, against its AC gain at the same codes.
vga_ac prints the input coupling's common-mode step response.

- **The VGA's gate common mode took 31 ns to recover.** A common-mode step at the VM output passes
  the input coupling capacitors and returns through the 5 kohm bias resistors and the replica
  behind vbin (7.4 kohm in its source). vga_ac's step left 53 % at 20 ns (time to 1/e 31.3 ns, tt,
  schematic). The pair's source node follows the gates and moves the triode degeneration's
  gate-source voltage, so the gain moved about 0.03 dB for 10 mV. Fix: the replica runs at four
  times the current with a quarter of the resistor (same drop, +0.3 mA), which leaves 29 % at 20 ns
  (1/e at 16.4 ns). A 5 pF capacitor on vbin was tried first: it speeds up the return from a spike
  but leaves 42 % of a step at 20 ns, so it was not kept.
- **Every magnitude change spikes the VM output's common mode.** The bit's own diodes discharge a
  gate line in about 0.2 ns, while the feed recharges one in about 1 ns, so when I turns off and
  Q turns on the load current dips by 2 mA for about 1.2 ns and the output common mode rises
  233 mV (tail_dac_step deck with both cells swapped, tt, in a scratch copy). A weaker gate
  pull-down (length 0.4 to 4 um) changed nothing, because the pull-down is not what discharges the
  line. Not fixed.
- **gain_trim moves the common mode of a decision's two states.** iq_trim moves units from one
  reference to the other, so away from code 16 state 0 (all I) and state 16 (all Q) draw different
  currents: about 25 mV of common mode apart at gain_trim 24 (tt). The reference lines then settle
  for more than 15 ns, and the VM output's common mode and level ramp through the whole of state A
  (at tt the level of state 0 rose 0.18 dB from 5 to 17 ns after the change). The VGA's gain at
  the end of state A is then 0.054 dB off its settled value at tt, 0.106 dB at ss_hot and 0.025 dB
  at ss_cold (chain_tran, `signoff sim`, schematic blocks with the extracted core), against a fifth
  of the 0.15 dB step. Not fixed (signoff/pending, vga_bias_drift): the reference lines' settling
  after a trim change is the cause left, and the closed loop does not see it, because its VM output
  comes from the model as words that step at once.

## Calibration bench on the model

- **The transistor searches cost as much as the states they chose.** The calibration bench asked
  about 36 AC points of the whole chain for its binary searches before it simulated the 64 states,
  and every point's operating point needed true gmin stepping (about 7 s at tt). The searches now
  run on the model, fitted from 41 probed points. A first version started each fitted state's
  points from that state's own printed DC solution as .nodeset lines, so that the same state at
  another trim or skew code converged in about ten Newton iterations at tt, with AC values equal to
  a fresh operating point's to seven digits. It took 704 s at tt against 1075 s (`signoff sim
  signoff/kaibeam.toml calibration --corner tt --samples 0`). At ff_cold most of those points still
  fell back to true gmin stepping, and once the code start of the chain benches was fixed (next
  section) a fresh point at tt costs about 1 s, less than a run of its own with nodesets. The fit is
  now one ngspice run of fresh points. Nodesets from another state do not help, because the
  modulator's DC solution changes with the codes.
- **The FSM sits one trim code below the transistor search at tt.** When both trip searches agree,
  the FSM takes the last code where A reads below B, so the amplitude residual is up to one code on
  one side, as the design review books it. At tt the FSM chose code 15 where the transistor search
  had chosen 16, and the calibrated imbalance is 0.117 dB instead of 0.001 dB, against the 0.3 dB
  limit.

## Operating point of the chain, second pass (tt fixed)

- **The decoder's first Newton iteration trapped the modulator.** The code B sources read
  state_select, and in the first iteration of every op that node still holds 0 V (or the previous
  solution), so the modulator is first linearised with the codes of another state and the trim code
  0. A code bit that is off in that iteration and on afterwards leaves the op oscillating for good
  (itl1 = 500 still failed). The modulator alone (extracted core, ideal 50 uA) shows it. With codes
  from plain V sources it converged directly at state 16 (72 iterations), and with the bench's
  decoder it needed dynamic gmin (232 iterations, 334 at state 0 because of the trim bits). Turning
  one Q bit on after the first iteration (bit 0, 1, 2 or 4) reproduced the trap (255 to 316
  iterations), while turning a bit off, a sign flip or a cm bit did not (35 to 48). In that
  single-bit case the trap went away when the dump pfet's n-well was tied to vdd instead of the feed,
  or the dump path was removed, but neither cured the full decoder case (205 to 424 iterations), so
  the circuit is left as it is. Fix in bench/chain_codes.spice: a nodeset puts state_select at -1,
  and the code sources decode a negative select as every bit on, so in the first iteration every bit
  is on and the real state only turns bits off. The final solution is unchanged. Scratch decks
  vm_s*.sp, vmon_s*.sp and f_*/ (tt).
- **env_det's second stage oscillates from a cold start.** In the chain with the select fixed and
  nodesets on every other block, env_det alone cold still needed true gmin stepping (915
  iterations). Bisecting the nodesets pointed at the second gain stage. A nodeset on o1a and db
  alone gave 45 iterations (o1b and vdet gave 73). The earlier findings (tail mirror, freeze logic)
  are the same oscillation seen from other nodes, because either of those nodesets cures it. Fix in
  bench/chain_dut.spice: .nodeset on xdut.xdet.o1a = 1.12 V and xdut.xdet.db = 1.52 V.
- **Result at tt.** Op-only copies of the chain_ac deck (extracted core) went from 905 and 903
  iterations (about 7 s) at states 0 and 16 to 59, 59, 90 and 59 iterations (about 1 s) at states
  0, 16, 5 and 40, all by direct Newton. A loop deck over six states kept 59 to 90 iterations an op.
  The signoff run still needed true gmin stepping at 57 of 66 points (508 s), because in the AC
  loop the trim select also starts at 0 and a trim bit then turns on. A nodeset of trim_select and
  skew_select on their defaults (bench/chain_controls.spice) fixed the by-hand loop (59, 59 and 90
  iterations at states 0, 16 and 5). With it chain_ac at tt (extracted core, --samples 0) took 244 s
  against about 650 s, with every figure unchanged, but 15 of its 66 points still went to gmin
  stepping. Not investigated for lack of time. Benches that alter trim or skew (sparams,
  calibration) only get the default as a start value.
- **ff_cold not fixed.** With the same fix the ff_cold op still needs true gmin stepping (1462 to
  1593 iterations against 1714 to 1716, about 12 s against 15 s). With nodesets on every other node,
  leaving env_det, the hybrid, sample_swap, the modulator or the preamplifier cold each failed
  (1642 to 1858 iterations), while the bias, baluns, VGA, buffer and comparator cold converged (8 to
  29). The env_det nodeset holds tt levels (o1a is 1.38 V and db 1.72 V at ff_cold), which may be
  part of it. Not investigated further.

## CI time on two cores

- **sparams simulated 73 operating points of the whole chain a corner.** It took every state at every
  skew code, although S11 moves by under 0.02 dB with the state and the S21 of each state moves one
  way over the skew range (at tt the 45 degree states spread 1.4 dB between codes 0 and 7, the
  single-path states 0.4 dB). A scratch run of all 64 points at tt (extracted core) put the worst S21
  at 0.691 dB, state 24 at code 7. The bench now sweeps S11 over the skew codes in state 0 and takes
  the other states at codes 0, 3 and 7, which is 37 points, and gives the same 0.691 dB
  (`signoff sim signoff/kaibeam.toml sparams --corner tt --samples 0`, 175 s of CPU for the bench).
- **VGA range compared two skew codes.** sparams took the maximum-gain states at skew code 4 and the
  minimum-gain states at code 3, so the gain range and the phase drift held a skew step of gain and
  phase. Both ends are now taken at code 3. At tt the range goes from 10.664 to 10.758 dB and the
  drift from 2.164 to 1.838 degrees (the scratch run above against the new bench's minimum-gain
  points), so the drift that the README gave for tt held about 0.3 degrees of skew step.
- **The whole-chain transients took a step every 4.7 to 5 ps.** chain_tran (40.5 ns) and p1db (48 ns)
  ran 444 s and 472 s at tt, with about 85 time steps per period of the 2.45 GHz tone. At a
  9.7 ps and 10 ps maximum step (about 41 a period) they take 286 s and 304 s, and every figure
  moves by under 0.02 dB of gain and 0.12 degrees of phase (chain_tran windows, p1db gains) and
  input P1dB by 0.01 dB (`signoff sim signoff/kaibeam.toml chain_tran --corner tt --samples 0` and
  the same for p1db, before and after, extracted core). chain_tran's maximum step still does not
  divide the 10 ns windows.
- **Every op off tt needed gmin stepping, and so did tt at every trim code but 16.** Op-only copies of
  the chain deck (extracted core) took 571 iterations (dynamic gmin) at ss_cold and 845 to 939 (true
  gmin) at ss_hot, and at tt with trim 15 or 17 most states took 915 to 1014 (true gmin), against
  59 to 90 at trim 16. Bisection with nodesets from converged solutions found, for each case, one
  block that fails on its own start: env_det's square-law pair and followers (tt, trim 15), the preamplifier's
  inputs and tail (ss_hot, whose inputs float on hold caps that only off switches hold, at 0.81 V at
  ss_cold and 1.40 V at ss_hot), and the DAC feeds outside the core (ss_cold). No single block was
  enough, because ngspice releases every nodeset in the same iteration, once no device anywhere is
  limiting, and the blocks share no DC path, so the modulator's codes decide when the detector and
  the preamplifier are let go. Fix in bench/chain_controls.spice: nodesets on sq, sqr, fs and fsr of
  the detector and ap and an of the preamplifier at their tt levels scaled with vdd, and on the ten
  DAC feeds at their tt levels (every corner holds them within 0.11 V). None of them follows a code.
  Every point tried (tt at trims 15, 16, 17 and 19, ss_hot and ss_cold at skew codes 0, 3 and 7, states
  0, 5, 16 and 40) now converges by direct Newton in 40 to 94 iterations, and the sum over those
  40 points fell from 278 to 104 s. The solutions agree with the gmin-stepped ones within 63 uV at
  tt and 0.45 mV at nodes that only off devices hold (hold caps, the comparator tail), which is the
  decks' reltol of 1e-3. A point at trim 16 costs about 0.7 s more, because every nodeset is held
  until the release (scratch decks under the op-only copies, tt, ss_hot and ss_cold).
- **ff_cold still needs true gmin stepping (about 1460 to 1590 iterations, 20 s an op).** A single
  nfet_01v8 of l = 0.15 and w = 1 to 5 um with its gate at 1.98 V and a drain that only its own
  channel holds (so Vds = 0) fails direct Newton at ff and at tt at -40 C, but converges at 0 C and
  above, at ss -40 C, with l = 0.18 or more, with w = 0.42 or with a nodeset of the drain at 0 V.
  Its I-V is smooth and monotonic about Vds = 0, and itl1 = 2000, looser tolerances, rshunt and a
  bleed resistor do not help, so it is an oscillation of Newton in the kit's model at that bin and
  temperature. In the chain these are the low logic nodes held by on nfets: bank0, bank1, skew0_bar,
  skew1_bar and gate2 of the hybrid, freeze (with dsq and dsqr) of env_det, 13 low nodes of
  sample_swap, and 32 logic nodes of the modulator outside the core (the sign lines, on and off
  lines, gate lines and the switches' own inverters) with the 14 feeds, and the preamplifier's tail
  and gates. Nodesets on all of them gave 7 to 44 iterations a block, but the modulator's logic
  nodes follow the state, which the benches sweep with alter, and nodesets taken from the
  parse-time state broke tt (919 iterations, true gmin). KLU converged ff_cold by dynamic gmin in
  698 iterations but sent tt to source stepping (4953), so it is not used. Fixed by a warm start,
  see the last item of this section.
- **CI of b8bd7cb: 2990 s and 271 CPU-minutes on 8 cores** (7a4d6cc: 2982 s and 338 CPU-minutes).
  The calibration bench is still most of it. From its run folders (wall time under CI's load), the
  ff_cold run took 44 minutes, since every one of its 105 ops needed true gmin stepping, and the
  five mismatch samples at tt took 19 to 23 minutes each, since 27 to 41 of the 41 fit points and
  45 to 64 of the 64 state points needed dynamic or true gmin stepping. An op-only copy of sample 3
  (state 0, trim 16) needs 380 to 620 iterations with the new nodesets and without them alike, so
  the samples fail for another reason than the nominal corners. The tt run took 13 minutes (11 fit
  and 16 state points still stepped), ss_cold 7 and ss_hot 9. sparams took 15 minutes at ff_cold
  and 2 to 4 elsewhere, chain_tran about 4.5 minutes of CPU a corner (286 s at tt alone), det_cmp 1.6
  to 4 minutes a run.
- **The mismatch samples' ops started the output pairs at 0 V.** Bisection on an op-only copy of
  sample 3 (nodesets from its own solution on all but one block converged for every block, and on
  one block alone failed for every block) found vm_p, vm_n, vga_p and vga_n. These resistor-loaded
  outputs sit on either side of the VGA's input coupling and start at 0 V. A start at their tt level
  scaled with vdd, or 0.1 V either side of it, or at vdd, converges by direct Newton (43 to 83
  iterations), and so do the 13 fit points and the 64 state points tried on samples 1, 3 and 5
  (about 2.5 s a point against 8 to 10 s). The nominal tt op at state 32 failed the same way (915
  iterations, 48 with the start). At ff_cold the same start costs about a fifth more iterations,
  because that corner needs gmin stepping for the reason above. The calibration bench therefore adds
  the start above 0 C only. On sample 3 the comparator latch then settles latched instead of at its
  metastable point, which moves rfout by under 0.001 dB (scratch op-only decks of samples 1, 3 and
  5, tt, ss_hot, ss_cold and ff_cold). With it, `signoff sim signoff/kaibeam.toml calibration
  --corner tt` needed no gmin stepping in any op of its six runs (nominal and five samples), took
  about 280 s of CPU a run, and printed every row within 0.002 of the CI figures of b8bd7cb.
- **CI of 70e44f2: 2761 s and 183 CPU-minutes on 8 cores.** No op of the calibration at tt,
  ss_hot or on the five samples needed gmin stepping, and those runs took 3 to 6.5 minutes each
  against 13 to 23 before, with every row within 0.003 of the run of b8bd7cb. The ff_cold
  calibration (40 minutes, every op by true gmin stepping) now sets both the wall time and about a
  fifth of the CPU. Not fixed.
- **ff_cold operating points, warm start.** The single nfet above fails in every bin of w from 0.84 um
  up at l = 0.15 (0.84, 0.9, 1, 1.5, 2, 3, 5 and 7 um) and converges below it (0.42 to 0.7 um), and a
  w = 1 device drawn as two fingers converges too, so the failing bins cover the chain's logic,
  its switches, the VM core's own switches and several analog devices. Redrawing the logic alone
  as fingers of 0.7 um or less left the chain at 1291 iterations (true gmin), so no circuit change was
  kept. The model's reported gds is 1.39 times the slope of its own I-V at Vds = 0 at -40 C (1.33 at
  0 C), which points at the temperature handling of that BSIM4 (version 4.5) model, outside the
  project. Further options tried without effect: nodedamping, noopiter, gminsteps of 1, 3 and 30
  (3 and 30 found another solution, vm_p 0.8 mV away), pseudo-transient (optran, 70 to 90 s an op
  and other levels on the floating hold nodes), and KLU with the select nodes given a diagonal
  (source stepping, and S21 2 % off at state 40). What works is a temperature continuation:
  each point is solved at 0 C, where Newton converges in 60 to 90 iterations, and its solution
  starts the -40 C point as nodesets (alterparam and reset, 2.9 s), which converges in 20 or 21
  iterations. On scratch points at states 0, 16 and 40 S21 agreed with the gmin-stepped answer to
  ten digits. bench/warm_start.py runs the calibration's and sparams' points this way at -40 C on
  the ff and tt transistor corners, and in one pass elsewhere. sparams became a command bench for
  it (bench/sparams.py; the deck bench/sparams.sp is gone). `signoff sim signoff/kaibeam.toml
  sparams --corner ff_cold` took 277 s of CPU against 903 s in CI before (CI's load included) and
  gave every figure unchanged but S21 at maximum gain, 3.303 against 3.305 dB. The calibration at
  ff_cold took 746 s of CPU against 2421 s, with no op by gmin stepping, once its 0 C pass was also
  given the output pairs' start (without it 19 of the 64 states at 0 C needed true gmin stepping).
  Four of its 64 states (6, 26, 38, 58) read 0.167 degrees and 0.002 dB from CI's run of 70e44f2,
  so the RMS phase error went from 0.807 to 0.811 degrees and the smallest step from 3.786 to
  3.856 degrees. A fresh gmin-stepped op of state 6 at the same codes agrees with the warm-started
  one within 28 uV at every node, so the CI run's sequence of gmin-stepped ops had landed on
  another solution at those states.
- **Output pairs started at 0 V in chain_ac, sparams and det_cmp's level run.** Like the mismatch
  samples above, 16 of chain_ac's 66 ops at tt, 8 of sparams' 37, and every one of det_cmp's four
  level ops (cal_busy high, vga_ctrl at 0 V) went to true gmin stepping. The same start of the
  output pairs (bench/output_start.spice, above 0 C) removes all of them: chain_ac took 175 s
  against 355 s, sparams at tt 104 s against 201 s and det_cmp's level run 16 s against 61 s, and
  every figure is unchanged (the levels agree to 3 parts in a million).
- **CI of 8712e7d: 1601 s and 136 CPU-minutes on 8 cores** (70e44f2: 2761 s and 183 CPU-minutes).
  The spec check took 968 s against 2429 s, and the faults 549 s against 251 s, since the logic
  gained two planted faults. Run-folder times under CI's load, summed over each bench's runs, before
  and after: calibration 4847 and 2932 s (ff_cold 2421 and 767 s), sparams 1346 and 544 s (ff_cold
  903 and 270 s), det_cmp 1223 and 855 s, chain_ac 355 and 172 s, chain_tran 1067 and 1189 s,
  tail_dac_step 560 and 634 s, p1db 238 and 274 s, cmp_offset 248 and 259 s, flow 295 and 334 s.
  chain_tran, tail_dac_step, p1db and flow did not change, so their rise is CI's load. The
  calibration at ff_cold no longer sets the wall time. Against the CI of 70e44f2 every figure is
  the same but these: at ff_cold the RMS phase error (0.807 to 0.811 degrees), the smallest
  calibrated step (3.786 to 3.856), model_agreement (0.066 to 0.062) and S21 at maximum gain (3.305
  to 3.303 dB), all from the warm start above; cal_cycles (95 to 104, the tone check); the flow's
  setup and hold slack (0.279 to 0.203 ns and 0.146 to 0.165 ns, the larger FSM); and the held
  step at tt (38.627 to 38.628 mV).
- **CI of 97b794e: 1597 s and 143 CPU-minutes on 8 cores.** It adds cmp_offset at the four corners
  and the latch_time deck. Every figure of 8712e7d's run is unchanged, and the new comparator rows
  are met.
- **A rerun of the same commit took 154 CPU-minutes.** The clean-clone CI of 1fc4189 changed only
  docs against 97b794e and gave every figure the same, yet took 1704 s and 154 CPU-minutes against
  1597 s and 143. The spec check took 1100 s against 1008 s, and the fault crossed_msb_code ran
  tail_dac_step 120 to 375 s a corner, against about 120 s in the CI of 70e44f2. So this machine's
  speed varies by about 8 % from run to run, and 143 CPU-minutes left too little margin. Fix: the
  fault now aims at function_typical, one chain_ac run at tt (223 s with the fault applied, 52 states
  in order), instead of tail_dac_step at four corners, and chain_tran's four AC points use the warm
  start and the output pairs' start (bench/chain_tran_ac.sp is gone).
- **CI of b358578: 1785 s and 199 CPU-minutes.** The fault took 221 s against 503 to 517 s, but
  every bench ran 40 to 60 % slower than in the CI of 97b794e, the unchanged ones too (p1db 231 to
  363 s, power 73 to 117 s, calibration 3382 to 5400 s summed over its runs), with every figure
  the same. The CPU budget is therefore met on a quiet run of this machine and missed on a busy one.
  Not fixed (signoff/pending, ci-cpu-time).
- **CI of ab95bf2: 1886 s and 170 CPU-minutes on 8 cores, on a quiet machine.** It adds the closed
  loop at tt (about 9 CPU-minutes: the model fit and the loop's transient) and the per-bit cell fit,
  which takes every calibration run from 41 to 78 AC points. The calibration at ff_cold alone took
  about 21 CPU-minutes in a `signoff sim` run, because each point is solved at 0 C first and every
  -40 C point then re-expands the netlist for its nodesets (about 2.6 s of the 5 s a point). A
  scratch deck that kept the first point's nodesets and skipped the re-expansion fell back to gmin
  stepping (3058 iterations for three points against 20). Not fixed (signoff/pending, ci-cpu-time).
- **An earlier clean-clone CI of this work was killed for memory.** A chain ngspice run holds about
  1.6 GB, and that CI ran eight of them beside other simulations on the same 24 GB machine, so the
  kernel ended five of its calibration runs (exit -9). CI itself stays within memory on its own.


## Detection path, zero on state A and its noise

These notes come from `signoff sim` runs of det_cmp, det_noise, cmp_offset and latch_time at tt and
ss_hot (ff_cold for cmp_offset, the 5 tt samples for its spread), on the schematic of the detection
path, after the change below.

- **Detector zero on the previous decision's state B.** The gain stages amplify only the change
  since their zero, and vdet clips about 0.28 V above it, so with the zero on the last B only 0.27
  to 1.1 dB of tone change fitted at tt, less than a first decision with the imbalance before trim
  or a tone check at gain_trim 0 or 31. Fix: hold_a now rises on the falling edge inside cycle 1
  (an AND of the cycle-1 flop and its falling-edge copy), so every strobe is low in the first half
  of cycle 1 and the detector zeroes on state A once its codes are applied. det_cmp gained four
  decisions at the chain level and 3 dB above with B at +1, -1, +2.5 and -2.5 dB from A. All of
  them read correctly in both orders at tt and ss_hot, with B clipped at 1.82 V (tt) in the +2.5 dB
  case. The 0.15 dB rows are unchanged (held step 38.61 mV at tt, 7.91 mV at ss_hot).
- **State A is not settled when the zero is taken after a large change.** After B at +2.5 dB, the
  next A (at 0 dB) was held 0.10 V below the zero level at tt, so the detector had not settled
  within the 10 ns before its zero. The held difference does not depend on when the zero is taken,
  because both states carry the same zero, so this residual is the one that A and B already carried
  before the change. It is not fixed.
- **The detector's own noise is larger than the held step.** det_noise runs `.noise` at the frozen
  gain stage (hold_a high, no tone) and weights the density at vdet by 2(1 - cos(2 pi f 20 ns)) for
  two samples 20 ns apart. It gives 50.6 mV rms on A - B at tt and 34.4 mV at ss_hot, against held
  steps of 38.6 and 7.9 mV for 0.15 dB. Between 1 and 100 MHz the largest contributions at vdet
  are the VGA's reference mirror (13.9 mV, mostly flicker), each of the four square-law devices
  (9.4 mV), each of the four 10 kohm gate-bias resistors (7.8 mV) and the bias generator's mirrors
  (8.5 and 6.7 mV). The square-law pair works at 6 uA a device, so the current change for 0.15 dB
  (about 56 nA at tt) is comparable with its shot-like noise in the 100 MHz that the sampling needs.
  The transients and the model are noiseless, so no bench showed it before. SNR grows only with the
  square root of the square-law current, so a current change alone cannot reach the 5 sigma rule.
  It needs a longer average per decision or more tone at the detector. Not fixed (signoff/pending,
  detection_noise).
- **Offset spread.** With the ramp's common mode at the detector's own zero level (1.52 V at tt,
  1.37 V at ss_hot, as det_cmp's vdet at state A), the offsets are those of the fixed 1.53 V ramp:
  order 1 from -1.125 to 0.675 mV on the tt samples, sigma 0.805 mV, so |mean| + 3 sigma is
  2.55 mV. That is within a fifth of tt's own held step but not of ss_hot's. Not fixed
  (signoff/pending, offset_spread_mismatch).

## Closed calibration loop

These came up while the cal_loop bench was brought up at tt (runs in /tmp outside the project, then
`signoff sim ... cal_loop` at tt and ss_hot on the schematic detection path).

- **The co-simulation hung on its first output change.** ctrl's wrapper had one 39-bit output
  vector (two 16-bit words and seven strobes). ngspice's Icarus shim keeps each port's value in one
  32-bit word and walks a mask from the port's top bit, so on a port wider than 32 bits the walk
  never ends and the transient stopped in its first nanoseconds with no error. Fix: the wrapper has
  three output ports of 16, 16 and 7 bits, which d_cosim lists in declaration order.
- **Every clock edge counted twice.** An ADC bridge passes through x between its thresholds, and
  0 to x is already a rising edge in Verilog, so the FSM stepped on both halves of each rising edge,
  and in a run of the logic alone cal_busy had not risen after 400 ns (20 cycles), where it rises
  after 11.
  Fix: the wrapper keeps each input's last defined level. chain_tran's decoder is combinational and
  does not see it.

## Model state by state

- **The cell curves through codes 0, 22 and 31 missed state by state.** In the clean-clone CI of
  97b794e (extracted core) the largest per-state difference of model and transistors was 0.66 to
  0.90 degrees over the corners and 0.98 on the samples (limit 0.5), and its RMS 0.34 to 0.48 (limit
  0.25). A quadratic through three codes cannot follow a bit's own weight. Fix: each cell is its
  code-0 feedthrough plus one complex weight a bit, each found by toggling that bit off from full
  scale with the other cell at code 0. The chain's AC deck can now set an I, Q or cm_dac code
  directly, and cm_dac is set to bring the load as near 44 units as its 15 codes reach. The fit
  takes 20 more AC points and drops the 3 of state 40 (58 in all).
- **Toggled weights read the slope near full scale.** At tt the five toggled weights add up to
  2.3 % less than full scale less feedthrough, and 0.35 degrees off it, because a cell's gain per
  unit falls as its code rises. Superposition itself holds in the decoder's states: least-squares
  weights over all 64 states of the calibration run at tt match them within 0.17 degrees largest
  and 0.07 RMS. The toggled weights are now scaled together by one complex factor so that code 31
  gives the measured full scale. At ss_cold this took the largest difference from 1.18 to 0.64
  degrees.
- **The output does not follow the VM node alone.** Over the 64 states the output's phase against
  the VM node's spreads 0.47 degrees at tt, 0.95 at ss_hot and 1.15 at ss_cold, in a pattern that
  changes sign with the states' signs. With cells referred to the VM node the largest difference
  at ss_hot stayed at 0.61 degrees (RMS 0.32). Every gain of the fit is now taken from the output
  and referred to the VM node through one mean VGA gain.
- **cm_dac's bit 0 moves the output at ss_cold.** With the codes of state 32 held and only cm_dac's
  code changed (12, 13, 14, 15), the output's phase against the VM node is -47.93, -47.66, -47.93
  and -47.93 degrees, while the VM node moves by 0.002 degrees. At state 0 the same change moves
  nothing. The bit 0 legs sit at 0.24 V of drain voltage at ss_cold when on. No cell term holds this,
  and the calibration at ss_cold keeps 0.64 degrees largest against 0.5 (RMS 0.21). Not fixed.
- **Up and down held steps of unequal size on the samples.** On tt sample 2 the -3 dB level held
  29.49 mV for A above B and -30.20 mV for A below B, and 116.8 against -130.5 mV at +3 dB, which
  read like an error of 0.4 to 6.9 mV common to both orders. A scratch run of det_cmp with one
  more decision at equal states after the two judged ones (tt and samples 1 and 2, not kept in the
  bench) held only -0.38 to +0.37 mV at A = B on the samples and 0.11 to 0.18 mV at tt. The
  difference of the up and down steps is therefore the gain stage's curvature about its zero,
  whose level moves by about 50 mV from sample to sample (vdet at A from 1.51 to 1.59 V), and not
  an offset: B = A still reads as zero. What the two orders do see apart, 0.07 to 0.3 mV between
  A1 - B1 and A2 - B2 on the samples, is the mismatch of the four hold switches' injection, and
  cmp_offset's offset_shared holds it. The unjudged first decision of the bench held -7.3 mV at
  A = B, because the tone starts at 0 s and the detector's inputs are still settling 100 ns later,
  so the bench judges none of it.
- **Skew bit 2 turns the output against the VM node.** At ff_cold the output's phase turns about
  0.17 degrees against the VM node when skew bit 2 switches, so a point separated over skew codes
  0, 3 and 7 mixed two VGA phases and left one state 1.2 degrees off. Fix: the paths of a point are
  separated over codes 0, 1 and 3, all with bit 2 off. The per-state rows are then met at tt (0.124
  and 0.059 degrees), ss_cold (0.366 and 0.183) and ss_hot (0.178 and 0.071), and on the samples
  (at most 0.155 and 0.070). At ff_cold the FSM chooses skew code 5, with bit 2 on, and states 16
  and 48 (Q alone) sit about 0.55 degrees off the model while states 8 and 24, fitted at every skew
  code, agree within 0.2. The largest difference is 0.563 degrees there (RMS 0.249). The figures
  come from the clean-clone CI of ab95bf2 (schematic blocks with the second drawing's extracted
  core), and the pattern at ff_cold from a `signoff sim` run of calibration with the first drawing. Not fixed (signoff/pending): a term for the bit-2 turn, or toggles at
  a bit-2 code, would need the fit to separate the VGA's phase from the hybrid's.

## Calibration at the channel

- **The skew trim does not reach the band's edges at every corner.** With the tone at 2.5 GHz at
  ss_hot and at 2.3 GHz at ff_cold the skew search ends on a rail and ctrl raises cal_fail (`make
  channels`, extracted core). The quadrature balance falls by 2.2 to 3.6 skew codes from 2.3 to
  2.5 GHz, on top of the spread between ss_hot and ff_cold at 2.45 GHz, so the channels need codes
  from 1.08 to 8.05. At ss_hot and 2.5 GHz the transistors balance at 1.08 and the model at 0.99,
  and a trip at code 1 counts as a rail. The bank is unchanged. Only a step about 1.4 times larger
  would reach every channel, and that would raise the residual skew that the 2.45 GHz budget books
  at one step, while moving the range helps one end and breaks the other.

## Drawn core, second drawing

The core was drawn a second time: the array order is centred for every bit with dummies at both
ends, the script refuses to write a GDS whose bit centroids (legs and diodes) lie more than half a
column from the centre, cm_dac's pair slots are centred in both rows, vss and vdd are pinned on
both rows at both ends, and the gm inputs run on metal4 over the slice columns only, with a vss
shield between them. The figures come from `signoff sim` runs of sparams and tail_dac_step at each
corner and from `signoff run signoff/vm_core.toml` (extracted core).

- **The shorted-gate fault stopped catching.** Its via stayed at column 2, where the bit 3 gate
  track no longer runs after the re-centring, so LVS still matched. It now sits at column 5, whose
  bit 4 gate drop crosses the bit 3 track, and LVS fails on i_gate3 and i_gate4. A second fault
  swaps a bit 1 slice with an MSB slice, which LVS cannot see, and the script's centroid refusal
  catches it.
- **S21 at maximum gain gains only 0.04 dB.** It is -5.42 dB at ss_hot against -5.46 dB in the
  first drawing. Each gm input carries about 101 fF, of which about 70 fF is the per-unit gate
  wiring (about 2.2 fF a slice a side), so no rerouting brings it near the schematic's 5 fF. In
  scratch runs on edited copies of the extracted netlist, halving every input capacitance gained
  about 0.53 dB, and summing tracks 5.2 um apart gained 0.05 dB but coupled 3.6 fF from gip into
  outp. Not fixed (signoff/pending, s21_max_gain_margin): the bit 0 to 2 diodes could only leave
  the summing track's path in a diode strip at the array's centre, worth about 0.25 dB.
- **The DAC step settles 0.22 ns slower than its margin row.** Each tail DAC diode now keeps its own
  drain with its two cascodes, since the array-long drain3 and drain4 tracks carried 58 and 81 fF
  inside each bit's loop, and the gate tracks are narrower and further apart. At ss_cold the 0 to
  31 step settles in 2.72 ns (2.86 ns before these changes). With the wiring of every gate line
  removed from the extracted netlist it still took 2.51 ns, and with the slice tail nets' wiring
  removed 2.33 ns, so the line from each gm pair's source to its leg holds the rest. Not fixed
  (signoff/pending, dac_settling_margin).
- **With wire resistance the DAC step misses 3 ns.** `make rc-check` extracts the core with wire
  resistance at ss_cold: the source rail rises 1.6 mV along a row, the bit weights move by at most
  0.9 %, S21 of state 0 falls by 0.41 dB, and the 0 to 31 step settles in 3.10 ns against 3 ns
  (doc/rc_check.md). Setting the gate lines' resistance to nearly zero left 3.10 ns, so they are not
  the cause. Not found yet.

## Drawn comparator leaf (not landed)

A first drawing of sample_swap's hold capacitors, crossbar and control, cmp_preamp and the
StrongARM as one leaf was made in a scratch copy of the project. It did not land, for the reasons
below.

- **The crossbar closed at the comparator edge.** sample_swap's control gates were sized for 5 fF
  wire estimates, and the first drawing placed them in one long row with a track a net, so
  request_late carried 139 fF, request_n 83 fF and the delay node 16 fF. On the extracted leaf the
  crossbar closed 0.8 ns after the comparator's clock edge instead of before it, and the leaf's
  offset ramp read its end (4.575 mV) at tt. A second drawing put the logic beside the switches it
  drives, sized every control gate for its drawn load of 40 to 140 fF, and made the delay 12 kohm
  on 150 fF. The leaf then passed DRC, LVS, its layout fault and its own offset rows alone (sigma
  0.416 mV on the five samples, extracted).
- **The resized control shortens the latch margin at ff_cold.** With the resized gates on the
  schematic, without the drawn loads, the preamplifier's input short follows the clock sooner, and
  latch_margin fell to 0.958 ns at ff_cold against 1 ns (`signoff sim` of latch_time, det_cmp and
  cmp_offset at the four corners; every other detection row was still met). The short needs a
  delay of its own design rather than one that comes from wiring.
- **In the chain the extracted leaf misses two rows.** With both cores extracted at tt, the
  StrongARM decided in up to 3.4 ns with about 120 fF on its outputs (latch margin 0.55 ns against
  1 ns), and order 2 read 13 % below order 1 (order_balance 0.134 against 0.1). Decks that probe
  nets inside the leaf also fail, because the extraction flattens their names.
- **A leaf's children cannot hold wire estimates.** LVS fails on ideal capacitors inside the
  leaf's children, and a schematic parent can only reach the leaf's ports, so the chain's schematic
  runs would lose the estimates on the hold capacitors and the preamplifier's inner nodes.

## Results given without their noise

- **The 0.15 dB step and the calibration were given as met at every corner.** The README's results
  table and the datasheet's Calibration and Results per corner gave step_resolved 1 and cal_done at
  every corner with no condition, although det_cmp, calibration and cal_loop are transients, in
  which ngspice's devices are silent, and det_noise puts 50.9 mV rms on A - B at tt and 34.5 mV at
  ss_hot against held steps of 39.0 and 8.0 mV (clean-clone CI of ab95bf2, schematic). A study made
  outside the project's benches, whose scripts are not in the project and were not rerun for this
  note, measured what that noise does. A `.noise` run of the same difference (gain stage frozen,
  both hold capacitors tracking, two samples 20 ns apart, on the schematic detection path, which has
  no drawn layout) gave 54 mV at tt and 35 mV at ss_hot. The
  ctrl RTL then ran in Icarus with noise of that size on every decision, one draw a held pair seen
  by both orders, on amplitudes from transistor AC runs of the chain in calibration mode (extracted
  core, -20 dBm at 2.45 GHz through 50 ohm and a 150 fF pad). Over 40 start-ups a corner, 26 ended
  in cal_fail at ss_hot and 8 at ss_cold, and one of the 14 that reached cal_done at ss_hot left
  0.367 dB of I/Q imbalance; every start-up at tt and ff_cold finished within 0.3 dB. Fix: the
  README's row, the datasheet's Calibration and Results per corner, and the reason of
  detection_noise in signoff/pending now say that these figures come from noiseless runs. The
  noise itself is not fixed (signoff/pending, detection_noise).
