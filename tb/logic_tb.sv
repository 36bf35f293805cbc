`timescale 1ns / 1ps

module logic_tb;

  localparam int    CYCLE_LIMIT   = 4000;
  localparam int    WAIT_CYCLES   = 256;
  localparam int    CYCLE_BUDGET  = 128;
  localparam real   IMBALANCE_DB  = 0.3;
  localparam int    NOMINAL_SKEW  = 3;
  localparam real   DEGREES       = 180.0 / 3.14159265358979;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_start = 1'b0;
  logic [5:0] state = 6'd0;
  logic       cmp_out;
  logic       i_sign, q_sign;
  logic [4:0] i_code, q_code;
  logic [3:0] cm_code;
  logic [4:0] gain_trim;
  logic [2:0] skew_trim;
  logic       cal_busy, cal_done, cal_fail;
  logic       hold_a, hold_b, cmp_swap, cmp_clk;

  always #10 clk_ref = !clk_ref;

  kaibeam_ctrl dut (.*);

  kaibeam_model model (.*);

  // REFERENCE DECODER FOR PROBING THE MODEL
  logic [5:0] probe_state;
  logic       probe_i_sign, probe_q_sign;
  logic [4:0] probe_i_code, probe_q_code;
  logic [3:0] probe_cm_code;

  kaibeam_decoder reference (
    .state   (probe_state),
    .i_sign  (probe_i_sign),
    .i_code  (probe_i_code),
    .q_sign  (probe_q_sign),
    .q_code  (probe_q_code),
    .cm_code (probe_cm_code)
  );

  integer failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // EDGE COUNT AND PASS RESULTS
  integer edges = 0;             // rising edges since the last release of rst_n
  integer first_hold = -1;
  integer end_edge = -1;
  integer trim_after_amplitude = -1;
  integer skew_after_skew = -1;
  logic [1:0] last_pass = 2'd0;

  // hold_a rises in the middle of the first decision's first cycle, which counts from its rising edge.
  always @(posedge hold_a) if (first_hold < 0) first_hold = edges;

  always @(posedge clk_ref) begin
    edges++;
    #1;
    if ((cal_done === 1'b1 || cal_fail === 1'b1) && end_edge < 0) end_edge = edges;
    if (dut.calibration.pass !== last_pass) begin
      if (dut.calibration.pass === 2'd2) trim_after_amplitude = gain_trim;
      if (dut.calibration.pass === 2'd3) skew_after_skew = skew_trim;
      last_pass = dut.calibration.pass;
    end
  end

  // STROBE RULES
  // Sampled a quarter cycle after each edge: no cmp_clk and no hold of state A in the first half (the
  // detector takes its zero on state A there), no hold with a comparison.
  always @(posedge clk_ref) begin
    #5;
    if (cmp_clk !== 1'b0) fail("cmp_clk high in the first half of a cycle");
    if (hold_a !== 1'b0) fail("hold_a high in the first half of a cycle, so the detector cannot zero on state A");
    if (hold_a === 1'b1 && hold_b === 1'b1) fail("hold_a and hold_b high together");
    #10;
    if (cmp_clk === 1'b1 && (hold_a === 1'b1 || hold_b === 1'b1)) fail("cmp_clk high during a hold");
  end

  // MODEL PROBES
  task automatic state_gain(input integer k, input integer trim, input integer skew, output real re, output real im);
    probe_state = 6'(k);
    #0.1;
    model.chain_gain(probe_i_sign, probe_i_code, probe_q_sign, probe_q_code, 5'(trim), 3'(skew), re, im);
  endtask

  function automatic real magnitude_db(input real re, input real im);
    magnitude_db = 10.0 * $log10(re * re + im * im);
  endfunction

  // Amplitude of state a over state b in dB.
  task automatic compared_db(input integer a, input integer b, input integer trim, input integer skew, output real db);
    real a_re, a_im, b_re, b_im;
    state_gain(a, trim, skew, a_re, a_im);
    state_gain(b, trim, skew, b_re, b_im);
    db = magnitude_db(a_re, a_im) - magnitude_db(b_re, b_im);
  endtask

  // Fractional code where A first rises above B, linear between codes; -1 when there is none.
  task automatic gain_balance(input integer skew, output real code);
    real below, above;
    code = -1.0;
    compared_db(0, 16, 0, skew, below);
    for (int trim = 1; trim < 32; trim++) begin
      compared_db(0, 16, trim, skew, above);
      if (below <= 0.0 && above > 0.0 && code < 0.0) code = trim - 1 + below / (below - above);
      below = above;
    end
  endtask

  task automatic skew_balance(input integer trim, output real code);
    real below, above;
    code = -1.0;
    compared_db(8, 24, trim, 0, below);
    for (int skew = 1; skew < 8; skew++) begin
      compared_db(8, 24, trim, skew, above);
      if (below <= 0.0 && above > 0.0 && code < 0.0) code = skew - 1 + below / (below - above);
      below = above;
    end
  endtask

  // EXPECTED CODES
  // The model's own decisions, without noise, give each order's trip code by a scan of the whole
  // range. The FSM must land exactly on the midpoint of the two trips less one half, rounded down.
  task automatic decision_pair(input integer a, input integer b, input integer trim, input integer skew,
                               output bit first, output bit second);
    real a_re, a_im, b_re, b_im, held_a, held_b;
    state_gain(a, trim, skew, a_re, a_im);
    state_gain(b, trim, skew, b_re, b_im);
    held_a = model.detector(a_re, a_im);
    held_b = model.detector(b_re, b_im);
    first  = model.compare(held_a, held_b);
    second = model.compare(held_b, held_a);
  endtask

  // Trip of d1 (lowest code reading 1) and of d2 (lowest code reading 0), one past the range when
  // there is none.
  task automatic trips(input bit on_skew, input integer other, output integer first_trip, output integer second_trip);
    bit     first, second;
    integer codes;
    codes = on_skew ? 8 : 32;
    first_trip = codes;
    second_trip = codes;
    for (int code = codes - 1; code >= 0; code--) begin
      if (on_skew) decision_pair(8, 24, other, code, first, second);
      else         decision_pair(0, 16, code, other, first, second);
      if (first)   first_trip = code;
      if (!second) second_trip = code;
    end
  endtask

  // Codes of the amplitude, skew and refinement passes, -1 where a trip sits on a rail.
  task automatic expected_codes(output integer amplitude, output integer skew, output integer refined);
    integer first_trip, second_trip, low_first, low_second, refine_first, refine_second;
    amplitude = -1;
    skew = -1;
    refined = -1;

    trips(0, NOMINAL_SKEW, first_trip, second_trip);
    if (first_trip <= 1 || first_trip >= 32 || second_trip <= 1 || second_trip >= 32) return;
    amplitude = (first_trip + second_trip - 1) / 2;
    low_first = first_trip < 5 ? 0 : (first_trip > 29 ? 24 : first_trip - 5);
    low_second = second_trip < 5 ? 0 : (second_trip > 29 ? 24 : second_trip - 5);

    trips(1, amplitude, first_trip, second_trip);
    if (first_trip <= 1 || first_trip >= 8 || second_trip <= 1 || second_trip >= 8) return;
    skew = (first_trip + second_trip - 1) / 2;

    trips(0, skew, refine_first, refine_second);
    if (refine_first <= low_first + 1 || refine_first >= low_first + 8
        || refine_second <= low_second + 1 || refine_second >= low_second + 8) return;
    refined = (refine_first + refine_second - 1) / 2;
  endtask

  task automatic check_codes(input string name, input integer amplitude, input integer skew, input integer refined);
    integer amplitude_expected, skew_expected, refined_expected;
    expected_codes(amplitude_expected, skew_expected, refined_expected);
    if (amplitude !== amplitude_expected || skew !== skew_expected || refined !== refined_expected)
      fail($sformatf("%s: passes gave %0d, %0d, %0d against %0d, %0d, %0d expected", name,
                     amplitude, skew, refined, amplitude_expected, skew_expected, refined_expected));
  endtask

  // g_I and g_Q from the sign differences of states 0, 32 and 16, 48.
  task automatic imbalance(input integer trim, input integer skew, output real db, output real quadrature_deg);
    real re0, im0, re16, im16, re32, im32, re48, im48, i_re, i_im, q_re, q_im;
    state_gain(0, trim, skew, re0, im0);
    state_gain(16, trim, skew, re16, im16);
    state_gain(32, trim, skew, re32, im32);
    state_gain(48, trim, skew, re48, im48);
    i_re = (re0 - re32) / 2;  i_im = (im0 - im32) / 2;
    q_re = (re16 - re48) / 2; q_im = (im16 - im48) / 2;
    db = magnitude_db(i_re, i_im) - magnitude_db(q_re, q_im);
    if (db < 0.0) db = -db;
    quadrature_deg = DEGREES * ($atan2(q_im, q_re) - $atan2(i_im, i_re));
    while (quadrature_deg > 180.0) quadrature_deg -= 360.0;
    while (quadrature_deg <= -180.0) quadrature_deg += 360.0;
  endtask

  // RESET AND RUN
  task automatic check_reset_values(input string when);
    if (gain_trim !== 5'd16 || skew_trim !== 3'd3) fail({"trims not at their nominal codes ", when});
    if ({hold_a, hold_b, cmp_swap, cmp_clk} !== 4'b0000) fail({"a strobe not low ", when});
    if ({cal_busy, cal_done, cal_fail} !== 3'b000) fail({"a status output not low ", when});
  endtask

  task automatic reset_ctrl();
    #3 rst_n = 1'b0;
    cal_start = 1'b0;
    #1 check_reset_values("during reset");
    repeat (3) @(posedge clk_ref);
    #3 rst_n = 1'b1;
    edges = 0;
    first_hold = -1;
    end_edge = -1;
    trim_after_amplitude = -1;
    skew_after_skew = -1;
    #1 check_reset_values("after reset");
  endtask

  // Raises cal_start after the given number of edges from the release, and waits for the end.
  task automatic calibrate(input integer start_edge, output bit finished);
    while (edges < start_edge) @(posedge clk_ref);
    #3 cal_start = 1'b1;
    repeat (4) @(posedge clk_ref);
    #3 cal_start = 1'b0;
    finished = 0;
    repeat (CYCLE_LIMIT) begin
      @(posedge clk_ref);
      #2;
      if (cal_done === 1'b1 || cal_fail === 1'b1) begin
        finished = 1;
        break;
      end
    end
    if (!finished) fail("no cal_done or cal_fail within the cycle limit");
    if (first_hold >= 0 && first_hold <= WAIT_CYCLES) fail($sformatf("first hold at edge %0d, inside the wait", first_hold));
  endtask

  // CASES
  integer cases_file;
  string  kind, file, line;
  integer fields;

  integer sweep_runs = 0;
  integer sweep_refine_fails = 0;
  real    residual_max_codes = 0.0, residual_sum_codes = 0.0;
  real    residual_max_deg = 0.0, residual_sum_deg = 0.0;

  task automatic normal_case(input string name);
    bit     finished;
    integer cycles, gain_code, skew_code, amplitude_code, skew_pass_code;
    real    gain_true, skew_true, db, quadrature;

    // ordinary start after the wait
    reset_ctrl();
    calibrate(WAIT_CYCLES + 20, finished);
    if (!finished) return;
    cycles = end_edge - first_hold;
    gain_code = gain_trim;
    skew_code = skew_trim;
    amplitude_code = trim_after_amplitude;
    skew_pass_code = skew_after_skew;
    if (cal_done !== 1'b1 || cal_fail !== 1'b0) fail({name, ": calibration did not end in cal_done"});
    if (cal_busy !== 1'b0) fail({name, ": cal_busy still high at the end"});
    if (cycles > CYCLE_BUDGET) fail($sformatf("%s: %0d calibration cycles", name, cycles));
    gain_balance(skew_code, gain_true);
    skew_balance(gain_code, skew_true);
    imbalance(gain_code, skew_code, db, quadrature);
    if (gain_true < 0.0 || (gain_code - gain_true) > 1.0 || (gain_true - gain_code) > 1.0)
      fail($sformatf("%s: gain_trim %0d against a balance at %.2f", name, gain_code, gain_true));
    if (skew_true < 0.0 || (skew_code - skew_true) > 1.0 || (skew_true - skew_code) > 1.0)
      fail($sformatf("%s: skew_trim %0d against a balance at %.2f", name, skew_code, skew_true));
    if (db > IMBALANCE_DB) fail($sformatf("%s: I/Q imbalance %.3f dB after calibration", name, db));
    check_codes(name, amplitude_code, skew_pass_code, gain_code);
    $display("%s: cal_cycles %0d, gain_trim %0d (balance %.2f), skew_trim %0d (balance %.2f), imbalance %.3f dB, quadrature %.2f degrees",
             name, cycles, gain_code, gain_true, skew_code, skew_true, db, quadrature);

    // cal_done holds until the next cal_start, which runs it again
    repeat (50) @(posedge clk_ref);
    #2;
    if (cal_done !== 1'b1) fail({name, ": cal_done fell before the next cal_start"});
    first_hold = -1;
    end_edge = -1;
    calibrate(edges + 1, finished);
    if (finished && (cal_done !== 1'b1 || gain_trim !== gain_code || skew_trim !== skew_code))
      fail({name, ": a second cal_start gave other codes"});

    // cal_start raised during the wait is stored and served
    reset_ctrl();
    calibrate(20, finished);
    if (first_hold < 0) fail({name, ": a cal_start raised during the wait was lost"});
    if (finished && (cal_done !== 1'b1 || gain_trim !== gain_code || skew_trim !== skew_code))
      fail({name, ": early cal_start gave other codes"});

    // reset in mid-calibration, then a clean run
    reset_ctrl();
    fork
      begin : start_late
        bit ignored;
        calibrate(WAIT_CYCLES + 20, ignored);
      end
      begin
        wait (first_hold > 0);
        repeat (57) @(posedge clk_ref);
        #13 rst_n = 1'b0;
        #1 check_reset_values("after a reset in mid-calibration");
        disable start_late;
      end
    join
    #5 rst_n = 1'b1;
    edges = 0;
    first_hold = -1;
    end_edge = -1;
    cal_start = 1'b0;
    calibrate(WAIT_CYCLES + 20, finished);
    if (finished && (cal_done !== 1'b1 || gain_trim !== gain_code || skew_trim !== skew_code
                     || end_edge - first_hold !== cycles))
      fail({name, ": the run after a reset in mid-calibration differs"});
  endtask

  task automatic fail_case(input string name);
    bit finished;
    reset_ctrl();
    calibrate(WAIT_CYCLES + 20, finished);
    if (!finished) return;
    if (cal_fail !== 1'b1 || cal_done !== 1'b0) fail({name, ": expected cal_fail"});
    if (cal_busy !== 1'b0) fail({name, ": cal_busy still high after cal_fail"});
    if (gain_trim !== 5'd16 || skew_trim !== 3'd3) fail({name, ": trims not back at nominal after cal_fail"});
    $display("%s: cal_fail after %0d cycles", name, end_edge - first_hold);
  endtask

  // The skew residual is taken after the skew pass, at the amplitude pass's trim.
  task automatic sweep_case(input string name);
    bit  finished;
    real skew_true, db, quadrature, residual;
    reset_ctrl();
    calibrate(WAIT_CYCLES + 20, finished);
    if (!finished) return;
    if (skew_after_skew < 0 || trim_after_amplitude < 0) begin
      fail({name, ": the skew pass gave no code"});
      return;
    end
    if (cal_fail === 1'b1) begin
      sweep_refine_fails++;
      fail({name, ": cal_fail after the skew pass"});
    end else
      check_codes(name, trim_after_amplitude, skew_after_skew, gain_trim);
    skew_balance(trim_after_amplitude, skew_true);
    if (skew_true < 0.0) begin
      fail({name, ": no skew balance inside the range"});
      return;
    end
    imbalance(trim_after_amplitude, skew_after_skew, db, quadrature);
    residual = skew_after_skew - skew_true;
    quadrature = quadrature - 90.0;
    sweep_runs++;
    residual_sum_codes += residual * residual;
    residual_sum_deg += quadrature * quadrature;
    if (residual < 0.0) residual = -residual;
    if (residual > residual_max_codes) residual_max_codes = residual;
    if (quadrature < 0.0) quadrature = -quadrature;
    if (quadrature > residual_max_deg) residual_max_deg = quadrature;
    $display("%s: skew_trim %0d against a balance at %.2f, quadrature error %.2f degrees", name, skew_after_skew, skew_true, quadrature);
  endtask

  initial begin
    string  cases;
    integer normal_cases;
    integer fail_cases;

    normal_cases = 0;
    fail_cases = 0;

    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "logic_tb: no +cases=FILE");
    cases_file = $fopen(cases, "r");
    if (cases_file == 0) $fatal(1, "logic_tb: cannot open %s", cases);

    while ($fgets(line, cases_file) > 0) begin
      fields = $sscanf(line, "%s %s", kind, file);
      if (fields < 1) continue;
      if (fields != 2) $fatal(1, "logic_tb: garbled case line '%s'", line);
      model.load_params(file);
      if (kind == "normal") begin
        normal_case(file);
        normal_cases++;
      end else if (kind == "fail") begin
        fail_case(file);
        fail_cases++;
      end else if (kind == "sweep")
        sweep_case(file);
      else
        $fatal(1, "logic_tb: unknown case kind '%s'", kind);
    end
    $fclose(cases_file);

    if (normal_cases == 0 || fail_cases == 0 || sweep_runs == 0) fail("a kind of case never ran");

    $display("normal_cases = %0d", normal_cases);
    $display("fail_cases = %0d", fail_cases);
    $display("sweep_runs = %0d", sweep_runs);
    $display("sweep_refine_fails = %0d", sweep_refine_fails);
    if (sweep_runs > 0) begin
      $display("skew_residual_max_codes = %.3f", residual_max_codes);
      $display("skew_residual_rms_codes = %.3f", $sqrt(residual_sum_codes / sweep_runs));
      $display("skew_residual_max_deg = %.3f", residual_max_deg);
      $display("skew_residual_rms_deg = %.3f", $sqrt(residual_sum_deg / sweep_runs));
    end
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
