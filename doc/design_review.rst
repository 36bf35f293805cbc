Design review
=============

The architecture plan was reviewed before any circuit was drawn, by reading and arithmetic alone.
Each finding below names a case that breaks the plan, how bad it is, what we changed, and the bench
that shows the fix. A second review of the plan added the cases C1 to C3. The status column says
whether that bench has run on the schematic, and where; "open" means the part is not built yet
and the item stands in ``signoff/pending``.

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
     - ``balun_op`` prints the CS and CG currents and the termination current. STATUS_R1
   * - R2
     - high
     - Gate-switched tail legs on one bias line: a large code step loads the line and it recovers
       too slowly for a 10 ns state window at ss_cold.
     - A low-impedance driver on the DAC bias line.
     - ``tail_dac_step`` prints the 1 % settling time. STATUS_R2
   * - R3
     - high
     - A calibration started before the bias has settled, with no tone or at low gain, sees equal
       held voltages, and ends with plausible but wrong trims.
     - A 256-cycle wait after reset, cal_fail on a railed or all-tie search, and maximum gain
       forced during calibration.
     - Open: the calibration FSM and its logic bench are not built yet. The forced gain is in the
       VGA (see C1).
   * - R4
     - high
     - Cgd feedthrough of the idle cell reads as a false I/Q imbalance of 0.4 to 0.7 dB in the
       0 against 16 comparison.
     - The decoder picks the idle cell's sign so that feedthrough adds equally to both compared
       states. The imbalance figure uses sign-differenced cell gains.
     - ``chain_ac`` prints S21 of state 0 with both idle Q signs; ``vm_codes`` prints the
       feedthrough. STATUS_R4
   * - R5
     - high
     - Registered codes allow only two code changes in 40 ns, and window 1 always matches itself.
     - Combinational decoder; each window is judged against the same deck's AC run of its state,
       and the bench prints the distinct states seen.
     - ``chain_tran`` with the decoder in d_cosim. STATUS_R5
   * - R6
     - high
     - A drawn core would never see DRC, LVS or extraction in a configuration of kind models.
     - The core gets its own configuration of kind analog once drawn.
     - Open: the core is not drawn yet.
   * - R7
     - medium
     - One quad shared by all slices moves its source pole with the code, a phase error that no trim
       removes.
     - Each slice has its own quad, scaled with it.
     - ``vm_codes`` prints gain and phase at codes 1, 3, 22 and 31. STATUS_R7
   * - R8
     - medium
     - The VM output common mode steps with the code sum and eats the VGA tail headroom.
     - cm_dac tops the load current up to 44 units in every state.
     - ``vm_codes`` prints the VM supply current in two states. STATUS_R8
   * - R9
     - medium
     - MIM spread moves the hybrid centre by about 6 %, leaving little S11 margin at the band
       edges.
     - Pad absorbed into the port-1 capacitor, hybrid centred for the spread.
     - ``sparams`` and ``frontend_ac`` print S11 at 2.3 and 2.5 GHz. STATUS_R9
   * - R10
     - medium
     - The S21 budget summed to +0.5 dB, not 0, and lost more to RC poles and ss_hot.
     - Each stage budgeted with its load; more gain in the VM and VGA.
     - ``sparams`` prints each stage's gain. STATUS_R10
   * - R11
     - medium
     - The phase error terms are fixed per-state patterns, so an RSS understates their sum.
     - Budget the RMS of the per-state sum, from the model.
     - Open: the model is not built yet.
   * - R12
     - medium
     - A binary search leaves up to one code of residual.
     - Skew step near 1.5 degrees at tt, residual booked at one step.
     - Open: needs the FSM on the model.
   * - R13
     - medium
     - The skew step shrinks at ff_cold, so the range may not cover the quadrature spread there.
     - Range sized at the smallest step.
     - ``frontend_ac`` prints the quadrature at every skew code. STATUS_R13
   * - R14
     - medium
     - The skew bank also lowers its port's amplitude, which the first amplitude pass cannot see.
     - An amplitude refinement pass after the skew pass.
     - ``calibration`` prints the imbalance after each pass. STATUS_R14
   * - R15
     - medium
     - Gain follows the reference current as about I^0.6, so a current-specified trim falls short.
     - iq_trim is specified in gain: 0.1 dB a step, at least 1.5 dB each way.
     - ``iq_trim_sweep`` prints g_I/g_Q across the codes. STATUS_R15
   * - R16
     - medium
     - The VGA input capacitance follows the gain and moves the VM pole, so the phase drifts with
       gain.
     - A cascode on the VGA pair.
     - ``vga_ac`` prints the VM-node phase at both ends of the range. STATUS_R16
   * - R17
     - medium
     - The calibration bench and fault reruns were under-counted in the CI time.
     - Ten minutes booked for calibration; faults aim at short benches.
     - CI wall time in each closing note. STATUS_R17
   * - C1
     - high
     - The pfet that forces maximum gain in calibration fights a user driver holding vga_ctrl at
       0 V, so the gain can stay 10 dB low and the search fails.
     - A transmission gate, off while cal_busy is high, separates the vga_ctrl pin from the
       triode gate, and the pfet pulls only the gate.
     - ``vga_ac`` and ``det_cmp`` run with the pin driven to 0 V and cal_busy high. STATUS_C1
   * - C2
     - medium
     - S11 measured at the reset skew code hides a worse match at the code that calibration
       selects.
     - ``sparams`` takes S11 and S21 as the worst over all eight skew codes.
     - ``sparams``. STATUS_C2
   * - C3
     - medium
     - A cal_start raised during the 256-cycle wait is lost, and neither cal_done nor cal_fail
       ever rises.
     - The FSM stores a rising cal_start seen during the wait and starts when the wait ends.
     - Open: the FSM is not built yet; its logic bench must raise cal_start early.
