Design review
=============

The architecture plan was reviewed before any circuit was drawn, by reading and arithmetic alone.
Each finding below names a case that breaks the architecture plan, how bad it is, what we changed, and the bench
that shows the fix. A second review of the plan added the cases C1 to C3, and the review of the
plan's second revision, after the first cut had run at every corner, added S1 to S5, and the
review of its third revision (the loop closed on the transistors, the core folded) added T1 to T5.
The status
column says whether that bench has run, where, and whether on the schematic or with the drawn core
extracted; "open" means the part is not built yet and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 28 25

   * - Case
     - Severity
     - Failing case
     - Fix
     - Bench and status
   * - R1
     - high
     - The coil ring of the hybrid ties every port together at DC, so balun bias current would
       flow through the termination and the source, leaving the CS device off.
     - MIM DC block at each balun input, nfet sink under the CG source, res_high_po bias on the CS
       gate.
     - ``balun_op`` prints the CS and CG currents and the termination current. Run at every corner by ``signoff run``: CS over CG current 0.95 to 1.03 (row balun_current_balance), no current in the termination or the source at tt.
   * - R2
     - high
     - Gate-switched tail legs on one bias line: a large code step loads the line and it recovers
       too slowly for a 10 ns state window at ss_cold.
     - A low-impedance driver on the DAC bias line.
     - ``tail_dac_step`` now drives the I cell through the real bias, iq_trim and gm replica of the vector modulator and prints the 1 % settling time (row dac_settling). With the drawn core extracted it settles in 1.62 ns at tt and 2.73 ns at ss_cold, the worst corner (signoff sim at each corner), once each switch dumps its feed into a copy of the bit's diodes, so the feed no longer kicks the reference line through the feed pfets, and the holder and steering drivers are sized with the bits. The row dac_unit_step holds the 15 to 16 step at one LSB within half an LSB.
   * - R3
     - high
     - A calibration started before the bias has settled, with no tone or at low gain, sees equal
       held voltages, and ends with plausible but wrong trims.
     - A 256-cycle wait after reset, cal_fail on a railed or all-tie search, and maximum gain
       forced during calibration.
     - ``logic`` runs the FSM on the model with no tone and with a balance beyond the trim range, and
       expects cal_fail (row logic_bench); ``reset_tb`` checks that no hold strobe comes before the
       wait ends (row logic_reset). Both met by ``signoff sim signoff/kaibeam.toml logic``. The forced
       gain is in the VGA (see C1).
   * - R4
     - high
     - Cgd feedthrough of the idle cell reads as a false I/Q imbalance of 0.4 to 0.7 dB in the
       0 against 16 comparison.
     - The decoder picks the idle cell's sign so that feedthrough adds equally to both compared
       states. The imbalance figure uses sign-differenced cell gains.
     - ``chain_ac`` prints S21 of state 0 with both idle Q signs; ``vm_codes`` prints the
       feedthrough. Run at tt: the two idle Q signs give S21 of 3.263 and 3.265 dB, and the feedthrough is 77 dB below code 31, far below the architecture plan's estimate.
   * - R5
     - high
     - Registered codes allow only two code changes in 40 ns, and window 1 always matches itself.
     - Combinational decoder; each window is judged against the same deck's AC run of its state,
       and the bench prints the distinct states seen.
     - ``chain_tran`` with the decoder in d_cosim. Run at every corner: 4 of 4 windows correct and 4 distinct states (row function_corners).
   * - R6
     - high
     - A drawn core would never see DRC, LVS or extraction in a configuration of kind models.
     - The core gets its own configuration of kind analog once drawn.
     - ``signoff/vm_core.toml`` (kind analog) judges DRC in KLayout and Magic, LVS and extraction of the drawn core, with the rows lsb_gain_error and lsb_gain_error_mismatch on the core alone; the layout fault tests/faults/shorted_msb_gate.patch must fail LVS, and tests/faults/swapped_lsb_slice.patch, a swapped entry of the placement order that LVS cannot see, must be refused by the script's centroid check; the rows input_cap_match_i and input_cap_match_q hold the two inputs of each cell within 2 fF of each other. The core has its layout key in ``signoff/parts/vm.toml``, so every chain bench simulates the extracted core.
   * - R7
     - medium
     - One quad shared by all slices moves its source pole with the code, a phase error that no trim
       removes.
     - Each slice has its own quad, scaled with it.
     - ``vm_codes`` prints gain and phase at codes 1, 3, 22 and 31. Run at tt: codes 22, 3 and 1 lie within 0.3, 0.9 and 1.1 degrees of code 31.
   * - R8
     - medium
     - The VM output common mode steps with the code sum and eats the VGA tail headroom.
     - cm_dac tops the load current up to 44 units in every state.
     - ``vm_codes`` prints the VM supply current in two states. Run at tt: 4.300 and 4.303 mA in states I31/Q0 and I22/Q22. ``chain_tran`` starts from its first state's codes and finds the VGA tail node at 489 mV at tt, 383 mV at ss_hot and 336 mV at ss_cold at its lowest over the last three windows (row vga_tail_headroom, at least 200 mV; ``signoff sim`` runs, schematic blocks with the extracted core).
   * - R9
     - medium
     - MIM spread moves the hybrid centre by about 6 %, leaving little S11 margin at the band
       edges.
     - Pad absorbed into the port-1 capacitor, hybrid centred for the spread.
     - ``sparams`` and ``frontend_ac`` print S11 at 2.3 and 2.5 GHz over all eight skew codes. The ring is now centred at 2.50 GHz with 44 and 58.4 ohm arms; row s11_margin holds -11 dB at every corner with the extracted core (see the README for the figures), and ``make crossings`` gives -13.0 to -17.4 dB at the three crossings (frontend_ac, doc/crossings.md).
   * - R10
     - medium
     - The S21 budget summed to +0.5 dB, not 0, and lost more to RC poles and ss_hot.
     - Each stage budgeted with its load; more gain in the VM and VGA.
     - ``sparams`` prints each stage's gain at every corner on the extracted core. S21 at maximum gain is -5.4 dB at ss_hot (sparams, extracted core), met against -6 dB but short of the -3 dB schematic target, because the drawn rows add about 127 fF on each output and 100 fF on each gm input (pending row s21-margin-extracted).
   * - R11
     - medium
     - The phase error terms are fixed per-state patterns, so an RSS understates their sum.
     - Budget the RMS of the per-state sum, from the model.
     - The calibration bench prints the model's RMS phase error over the 64 states at the FSM's codes
       beside the transistors' (row model_agreement, 0.032 to 0.078 degrees apart over the corners),
       and the model's error with each term made ideal in turn. In the clean-clone CI of 97b794e
       (extracted core) the full model gives 0.68 degrees at tt and 0.87 at ff_cold. An ideal
       hybrid raises ff_cold to 1.81 degrees and ss_hot to 0.99, and an ideal trim raises every
       corner but tt above 1.3 degrees, because the ideal term drops the skew or trim correction that
       the calibration chose against the other terms' errors. Ideal cells or no feedthrough move the
       error by under 0.04 degrees. The terms are not independent, so the budget is the per-state sum.
   * - R12
     - medium
     - A binary search leaves up to one code of residual.
     - Skew step near 1.5 degrees at tt, residual booked at one step.
     - ``logic`` sweeps the true skew balance over one code in tenths at the ss_hot step, with
       comparator offsets of 0 and about two codes either way: largest residual 0.94 code (2.5
       degrees), RMS 0.51 code (1.34 degrees).
   * - R13
     - medium
     - The skew step shrinks at ff_cold, so the range may not cover the quadrature spread there.
     - Range sized at the smallest step.
     - ``calibration`` prints the chosen skew code, its fractional balance and skew_margin_codes (rows skew_margin and skew_margin_mismatch, at least one code); ``frontend_ac`` prints the hybrid's own balancing code (rows skew_balance_margin and its mismatch row). The skew unit grew from 86 to 108 fF and the bank was recentred, so tt balances near code 3.2, and the hybrid's balance lies between 1.67 and 5.36 over the corners and crossings (frontend_ac).
   * - R14
     - medium
     - The skew bank also lowers its port's amplitude, which the first amplitude pass cannot see.
     - An amplitude refinement pass after the skew pass.
     - ``calibration`` prints the imbalance after each pass, from the model after the first two and
       from the transistors at the end. At ss_hot the skew pass raised the model's imbalance from
       0.024 to 0.204 dB, and the refinement brought it to 0.094 dB on the transistors.
   * - R15
     - medium
     - Gain follows the reference current as about I^0.6, so a current-specified trim falls short.
     - iq_trim is specified in gain: 0.1 dB a step, at least 1.5 dB each way.
     - ``iq_trim_sweep`` prints g_I/g_Q across the codes. Run at tt: 0.118 dB a step, +1.77 and -1.88 dB at the ends. At ss_hot 0.101 dB a step.
   * - R16
     - medium
     - The VGA input capacitance follows the gain and moves the VM pole, so the phase drifts with
       gain.
     - A cascode on the VGA pair.
     - ``vga_ac`` prints the VM-node phase at both ends of the range. Run at tt: the VM node still moves 6.8 degrees over the range, because the cascode removes only the Miller part. The chain's drift is 3.1 to 6.3 degrees over the corners (stretch row vga_phase_drift, missed at ss_hot).
   * - R17
     - medium
     - The calibration bench and fault reruns were under-counted in the CI time.
     - Ten minutes booked for calibration; faults aim at short benches.
     - CI wall time in each closing note. This revision's CI runs the chain benches on the extracted core, whose AC points take about twice as long, so calibration, chain_tran and sparams carry longer run limits. The circuit fault aimed at tail_dac_step while chain_ac needed gmin stepping (120 s against 609 s); with chain_ac at 170 s at tt alone and tail_dac_step rerun at four corners (up to 375 s each), it aims at function_typical again, and the skew pass of the calibration is a binary search. Operating points at tt, ss_cold, ss_hot and on the mismatch samples converge by direct Newton at every trim code, sparams takes 37 points instead of 73, and the chain transients take a longer time step. At ff_cold each AC point starts from its own solution at 0 C (bench/warm_start.py), since the kit's nfets fail Newton there. The clean-clone CI of 97b794e took 1597 s and 143 CPU-minutes on 8 cores (8712e7d: 1601 s and 136 CPU-minutes, before the comparator's corner runs and latch_time; 70e44f2: 2761 s and 183 CPU-minutes; 7a4d6cc: 338 CPU-minutes). The last run, of b358578, took 1785 s and 199 CPU-minutes with the same figures, because every bench ran 40 to 60 % slower on this machine, so the 150 CPU-minute budget stays open (``ci-cpu-time``); the wall time stayed under 30 minutes in every run.
   * - C1
     - high
     - The pfet that forces maximum gain in calibration fights a user driver holding vga_ctrl at
       0 V, so the gain can stay 10 dB low and the search fails.
     - A transmission gate, off while cal_busy is high, separates the vga_ctrl pin from the
       triode gate, and the pfet pulls only the gate.
     - ``vga_ac`` and ``det_cmp`` run with the pin driven to 0 V and cal_busy high. Run at every corner: the forced gain is within 0.001 dB of maximum gain (row calibration_gain_forced), and no current flows into the pin.
   * - C2
     - medium
     - S11 measured at the reset skew code hides a worse match at the code that calibration
       selects.
     - ``sparams`` takes S11 as the worst over all eight skew codes, and S21 as the worst over the
       eight states at both ends of the skew range and at the nominal code.
     - ``sparams``. Run at every corner (rows s11 and s21_max_gain). S11 moves by under 0.02 dB with
       the state and the S21 of each state moves one way over the skew range, so the bench takes 37
       operating points instead of 73. At tt the reduced set gives the same worst S21 as the full
       set (0.691 dB, state 24 at skew code 7, scratch run of the full set, extracted core).
   * - C3
     - medium
     - A cal_start raised during the 256-cycle wait is lost, and neither cal_done nor cal_fail
       ever rises.
     - The FSM stores a rising cal_start seen during the wait and starts when the wait ends.
     - ``logic`` raises cal_start during the wait and expects the calibration to start when it
       ends (row logic_bench, met).
   * - S1
     - high
     - At the swap each hold cap meets a comparator gate that still holds the other state, so order 2
       sees about half of order 1's held difference, and the two trip searches part.
     - Each state is sampled onto two caps; order 1 presents the first pair, order 2 the second pair
       crossed; the preamplifier inputs are shorted before each connection.
     - ``det_cmp`` prints the preamplifier's input difference before each edge in both orders (rows order_balance and order_balance_mismatch, order 2 within 10 % of order 1). Run at every corner and on five samples: order 2 within 0.01 to 1.4 % of order 1 (det_cmp, signoff sim on the schematic with the extracted core). With 0.5 pF hold caps and the preamplifier's 10 um2 pair the hold transfer is 0.81 to 0.875.
   * - S2
     - high
     - A DC stage with more gain against a reference matched at one tone level saturates at ss_hot and
       ss_cold, and a fixed bench level hides it.
     - The detector's gain stages are auto-zeroed once a decision and frozen from the order-1 edge;
       the preamplifier (gain 6.8 to 7.8 in det_cmp, schematic, with offset storage) takes the gain after the hold.
     - ``det_cmp`` drives the VGA at the level that an AC run of the whole chain gives for -20 dBm at that corner, and 3 dB either side (rows step_resolved, held_step at least 6 mV). ``cmp_offset`` finds the offset of sample_swap, preamplifier and StrongARM (rows offset_sigma and offset_sigma_order2, at most a fifth of 6 mV). The faster detector holds at least 7.95 mV (ss_hot, 3 dB below the chain's level) and resolves the step at every corner, on the five samples at tt and on five samples at ff_cold (det_cmp in the clean-clone CI run and signoff sim at ff_cold, schematic detection path with the extracted core). With source followers between the preamplifier's coupling caps and the StrongARM, the offset sigma is 0.80 mV in order 1 and 0.68 mV in order 2 on the five samples (cmp_offset at tt in the clean-clone CI run, schematic; 0.62 and 0.54 mV over ten scratch seeds), so the worst held step (7.95 mV at ss_hot, det_cmp) is about ten sigma. ``cmp_offset`` also runs at every corner, flags a trip past either end of its ramp (rows offset_trips_inside) and holds the offset that the two orders do not cancel within 1.2 mV (rows offset_shared): 0.075 mV at tt, ss_cold and ss_hot and 0.525 mV at ff_cold, and 0.15 to 0.375 mV on the samples (clean-clone CI of 97b794e). The ramp now sits at the detector's zero level, and the spread is judged as mean plus 3 sigma (case Offsets below). ``latch_time`` holds +0.3 and -0.3 mV at the sample_swap input in both orders and times the StrongARM from its clock to a decided latch output, and from there to the preamplifier's input short (row latch_margin, at least 1 ns): latch time 0.98, 1.16, 1.50 and 0.65 ns and margin 1.22, 2.31, 1.29 and 1.03 ns at tt, ss_cold, ss_hot and ff_cold (``signoff sim`` of latch_time and the clean-clone CI of 97b794e, schematic). The short follows the clock by about 1.7 ns at ff_cold, where res low shortens its RC, and by 2.8 ns at ss_hot.
   * - S3
     - medium
     - With the offset far below a skew step both trip searches return one code, so the residual is up
       to a full step.
     - One full step booked at each corner's step; the smallest step that leaves a spare code at
       ff_cold.
     - The skew step is 2.0 to 2.9 degrees over the corners (frontend_ac), larger than the 2.1 degrees planned, so the booked residual grows. ``logic`` sweeps the true balance over one code at the ss_hot step (see R12).
   * - S4
     - medium
     - The CPU table left out the block benches and the model fault.
     - A short model bench of its own; CI wall time and CPU time recorded each landing.
     - ``model_hybrid`` fits the model's hybrid term from eight AC points of the front end and
       prints its smallest skew step (row model_skew_step); the circuit fault skew_unit_left_off
       aims at it. CI wall time and CPU time in each closing note, and ``.ci/run`` prints both (clean-clone CI of 97b794e: 1597 s wall, 8562 s user and system CPU on 8 cores; of b358578: 1785 s and 11981 s; of ab95bf2: 1886 s and 10214 s, over the 150 CPU-minutes, pending ci-cpu-time).
   * - S5
     - medium
     - The drawn core fails LVS whatever is drawn while its children carry ideal wire-load capacitors, and
       a deck that includes ip/vm_core.spice by path puts the schematic beside the extracted core.
     - vm_core holds no wire load; its parent vector_modulator, included by the decks and never
       listed, holds the rest; no deck includes the leaf by path.
     - ``signoff run signoff/vm_core.toml``: LVS matches 733 devices and 54 ports. The chain benches' cell files hold only the extracted vm_core and none of its children.
   * - T1
     - high
     - A row asking the detector for 1 dB of range about its zero cannot stand beside the held-step
       row, because vdet swings only about 0.27 V and the gain that meets the range leaves ss_hot
       under 5 sigma at -3 dB.
     - No range row. The zero is taken on state A of each decision after its codes are applied, so
       A sits at the zero and a clipped B still lands on its correct side.
     - hold_a rises on the falling clock edge inside cycle 1, so the detector zeroes on state A in
       the first half of cycle 1; the logic bench fails a hold_a high in the first half of a cycle
       (fault zero_on_previous_b). ``det_cmp`` puts B at +1, -1, +2.5 and -2.5 dB from A at the
       chain's level and 3 dB above (row large_step_resolved, every corner). Met at tt and ss_hot
       in ``signoff sim`` runs on the schematic, with B clipped at 1.82 V at tt.
   * - T2
     - medium
     - Per-state model rows that compare the model at its own codes with the transistors at other
       codes fail a perfect model, since one skew step alone gives 0.74 degrees RMS at tt.
     - The model's 64 states are taken at the codes of the transistor run.
     - ``calibration`` prints model_state_error_max_deg and model_state_error_rms_deg, the model
       against the transistors state by state at the FSM's codes (rows model_state_error_max and
       model_state_error_rms, at most 0.5 and 0.25 degrees, at every corner and on the samples). It
       also prints the model's RMS phase error with each term made ideal in turn (R11). Each cell is
       now its code-0 feedthrough plus one complex weight a bit, found by toggling that bit. Met at
       tt (0.124 and 0.059 degrees), ss_cold (0.366 and 0.183), ss_hot (0.178 and 0.071) and on the
       samples (at most 0.155 and 0.070) in the clean-clone CI of ab95bf2, on the schematic blocks
       with the extracted core. Open at ff_cold (``model_state_error_max``): 0.563 degrees
       largest, RMS 0.249, because the FSM
       chooses skew code 5 there and the fit separates the paths with skew bit 2 off
       (``doc/failures.md``).
   * - T3
     - high
     - With no tone the detector's noise is common to both capacitors of a state, so it reads as
       decisions and not as ties, and the searches end in cal_done with random trims.
     - A tone check before the passes: state 0 against 16 at gain_trim 0 and at 31 must read
       opposite and correct in both orders, or cal_fail. The held difference's noise is added to
       the offset in the 5 sigma rule.
     - ``logic`` runs a case whose comparator decides at random and one whose decisions tie without
       a rail, and both must end in cal_fail (row logic_bench, met); the faults
       tone_check_ignored and tie_detection_removed aim at them. The check costs 9 cycles, so
       cal_cycles is 104. ``det_noise`` integrates ``.noise`` at vdet, weighted for two samples
       20 ns apart (row detection_noise, at most 0.8 mV at tt and ss_hot). Open: 50.9 mV at tt
       and 34.5 mV at ss_hot on the schematic (clean-clone CI of ab95bf2), larger than the held step, so the 5 sigma rule is
       missed by far (``doc/failures.md``).
   * - T4
     - high
     - The closed loop at every corner and sample, with det_cmp and chain_tran at their real cost,
       would take CI to 190 to 230 CPU-minutes against 150.
     - cal_loop runs at tt in CI and at every corner and sample outside it. ``.ci/run`` prints its
       CPU time.
     - ``.ci/run`` prints its wall and CPU time. At -40 C on the ff corner every operating point of
       the chain needed true gmin stepping; bench/warm_start.py now starts each point from its own
       0 C solution. ``cal_loop`` runs the ctrl RTL in Icarus through d_cosim with the detection
       path on transistors (row cal_loop_codes at tt in CI). ``make cal-loop`` ran every corner, the
       five samples, the tone 3 dB up at ff_cold, the order-1 offset moved by 2.4 mV and no tone
       (``doc/cal_loop.md``, schematic): every run chose the model-only FSM's codes exactly, and
       no tone ended in cal_fail after 13 cycles.
   * - T5
     - medium
     - Folding the DAC rows cannot give 1.5 dB of S21 margin, because the summing track costs about
       0.9 dB whatever the fold.
     - One dB of margin booked on named terms: the diode columns off the track and the gm-input
       wiring shortened, with no current added.
     - The core was drawn a second time with the gm inputs on metal4 over the slice columns only
       (row s21_max_gain_margin, at least -5.0 dB at every corner). Open: -5.42 dB at ss_hot on
       the extracted core against -5.46 dB before (``sparams``), because about 70 fF of each gm
       input's 101 fF is per-unit gate wiring (``doc/failures.md``). ``vm_core_cap`` holds the two
       inputs' capacitance within 2 fF (rows input_cap_match_i and input_cap_match_q, met).

   * - Offsets
     - high
     - cmp_offset ran at tt only, its sigma rows left out the mean, a trip past the ramp's end read as
       4.575 mV, and its ramp sat at vdd - 0.27 V while the detector's zero level runs 1.51 to 1.67 V.
     - The ramp sits at the detector's zero level, a trip at either end fails, and the shared offset
       and the spread (mean plus 3 sigma) each get a row at a fifth of the 6 mV design value.
     - ``cmp_offset`` at every corner and on the samples (rows offset_trips_inside, offset_shared,
       offset_spread_mismatch). Open (``offset_spread_mismatch``): 1.22 mV on the tt samples against 1.2 mV (clean-clone CI of ab95bf2).
   * - Latch
     - medium
     - At ss_hot the StrongARM took 2.1 to 2.3 ns to decide at about 0.3 mV, 0.5 ns before the
       preamplifier's input short.
     - ``latch_time`` prints the latch time at 0.3 mV and the margin to the short.
     - Row latch_margin, at least 1 ns at every corner: 1.20 ns at tt (schematic)
       and 1.02 ns at ff_cold, the least of the corners, in the clean-clone CI of ab95bf2.
   * - Held error
     - medium
     - tt sample 2 held +25.65 and -28.03 mV in the two orders at -3 dB, which looked like an
       offset that the orders do not cancel.
     - Found to be the gain stage's curvature about its zero: B = A reads 0.4 mV at most on the
       samples, and the orders differ by the hold switches' injection, which offset_shared holds.
     - A scratch det_cmp run with a decision at equal states (``doc/failures.md``, Detection path).
   * - P-wells
     - low
     - The isolated p-wells of env_det's and cmp_preamp's body-tied nfets carry junction
       capacitance to the deep n-well that no netlist held.
     - A labelled 20 fF estimate beside each, as for the wire loads.
     - In ip/env_det.spice and ip/cmp_preamp.spice; every detection bench runs with them.
   * - VGA bias
     - medium
     - chain_tran started with every code at 0, so the VM common mode stepped 44 units at the first
       edge and every window was judged while the VGA's bias recovered.
     - chain_tran starts from its first state's codes, vga_ac prints the input coupling's recovery,
       and the VGA replica runs four times lower in impedance (1/e at 16.4 ns from 31 ns at tt).
     - Row vga_bias_drift (at most 0.03 dB): open at 0.054 dB at tt and 0.106 dB at ss_hot,
       because a gain_trim change moves the two states' common mode and the trim references settle
       for more than 15 ns (``chain_tran``, ``doc/failures.md``).
   * - Logic timing
     - high
     - The state-to-code path arrived 0.53 ns late at ss_n40C_1v60, the one slow corner the flow
       did not time, with every output loaded by 10 fF only.
     - The flow times ss_100C_1v60 and ss_n40C_1v60, each code port carries its dac_switch gates
       and wire, and cm_code is a 16-entry table of state[3:0].
     - ``flow`` (rows flow_setup_slack, flow_hold_slack): setup slack 0.525 ns at ss_n40C_1v60,
       hold slack 0.148 ns at ff_n40C_1v95, no routing violations (``signoff sim`` of flow).
   * - Noiseless
     - medium
     - The README and the datasheet gave the 0.15 dB step and the calibration as met at every
       corner, from noiseless runs alone.
     - Those figures are marked noiseless.
     - Open: detection_noise (``det_noise``, ``doc/failures.md``).
