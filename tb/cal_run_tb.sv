`timescale 1ns / 1ps

module cal_run_tb;

  localparam int CYCLE_LIMIT = 4000;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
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

  // PASS RESULTS AND CYCLE COUNT
  integer edges = 0;
  integer first_hold = -1;
  integer last_edge = -1;
  integer trim_after_amplitude = -1;
  integer skew_after_skew = -1;
  logic [1:0] last_pass = 2'd0;

  // hold_a rises in the middle of the first decision's first cycle, which counts from its rising edge.
  always @(posedge hold_a) if (first_hold < 0) first_hold = edges;

  always @(posedge clk_ref) begin
    edges++;
    #1;
    if ((cal_done || cal_fail) && last_edge < 0) last_edge = edges;
    if (dut.calibration.pass != last_pass) begin
      if (dut.calibration.pass == 2'd2) trim_after_amplitude = gain_trim;
      if (dut.calibration.pass == 2'd3) skew_after_skew = skew_trim;
      last_pass = dut.calibration.pass;
    end
  end

  initial begin
    real re, im;

    #55 rst_n = 1'b1;
    repeat (300) @(posedge clk_ref);
    #3 cal_start = 1'b1;

    repeat (CYCLE_LIMIT) begin
      @(posedge clk_ref);
      if (cal_done || cal_fail) break;
    end
    if (!(cal_done || cal_fail)) $fatal(1, "cal_run_tb: no cal_done or cal_fail within %0d cycles", CYCLE_LIMIT);
    #2;

    $display("cal_cycles = %0d", last_edge - first_hold);
    $display("cal_done = %0d", cal_done);
    $display("cal_fail = %0d", cal_fail);
    $display("trim_after_amplitude = %0d", trim_after_amplitude);
    $display("skew_after_skew = %0d", skew_after_skew);
    if (cal_done) $display("trim_after_refinement = %0d", gain_trim);
    else          $display("trim_after_refinement = -1");
    $display("gain_trim = %0d", gain_trim);
    $display("skew_trim = %0d", skew_trim);

    // 64 STATES AT THE FINAL CODES
    for (int k = 0; k < 64; k++) begin
      state = 6'(k);
      #2;
      $display("model_state %0d %.9e %.9e", k, model.gain_re, model.gain_im);
    end
    $finish(0);
  end

endmodule
