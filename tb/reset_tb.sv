`timescale 1ns / 1ps

module reset_tb;

  localparam int WAIT_CYCLES = 256;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_start = 1'b0;
  logic [5:0] state = 6'd0;
  logic       cmp_out = 1'b0;
  logic       i_sign, q_sign;
  logic [4:0] i_code, q_code;
  logic [3:0] cm_code;
  logic [4:0] gain_trim;
  logic [2:0] skew_trim;
  logic       cal_busy, cal_done, cal_fail;
  logic       hold_a, hold_b, cmp_swap, cmp_clk;
  logic       clock_on = 1'b0;

  always #10 if (clock_on) clk_ref = !clk_ref;

  kaibeam_ctrl dut (.*);

  // UNKNOWN OUTPUTS
  integer unknown_outputs = 0;
  integer early_strobes = 0;

  task automatic count_unknown(input string when);
    logic [32:0] outputs;
    outputs = {i_sign, i_code, q_sign, q_code, cm_code, gain_trim, skew_trim,
               cal_busy, cal_done, cal_fail, hold_a, hold_b, cmp_swap, cmp_clk};
    for (int k = 0; k < 33; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown output bit %0d %s", k, when);
      end
    if (gain_trim !== 5'd16 || skew_trim !== 3'd3 || {cal_busy, cal_done, cal_fail} !== 3'b000
        || {hold_a, hold_b, cmp_swap, cmp_clk} !== 4'b0000) begin
      unknown_outputs++;
      $display("outputs not at their reset values %s", when);
    end
  endtask

  // HOLD STROBES BEFORE THE WAIT ENDS
  integer edges = 0;

  always @(posedge clk_ref) begin
    edges++;
    #1;
    if (edges <= WAIT_CYCLES && (hold_a !== 1'b0 || hold_b !== 1'b0 || cmp_clk !== 1'b0 || cal_busy !== 1'b0)) begin
      early_strobes++;
      $display("strobe or cal_busy at edge %0d, inside the wait", edges);
    end
  end

  initial begin
    // reset with clk_ref stopped, cal_start already high
    #5 cal_start = 1'b1;
    rst_n = 1'b0;
    #1 count_unknown("after reset with clk_ref stopped");
    #20 count_unknown("in reset with clk_ref stopped");

    // release, then run clk_ref through the wait
    rst_n = 1'b1;
    #1 count_unknown("after release with clk_ref stopped");
    clock_on = 1'b1;
    edges = 0;
    repeat (WAIT_CYCLES) @(posedge clk_ref);
    #2;
    repeat (8) @(posedge clk_ref);
    #2;
    if (cal_busy !== 1'b1) begin
      early_strobes++;
      $display("cal_start raised in reset did not start the calibration after the wait");
    end

    // reset again with clk_ref running, in the middle of a decision
    repeat (21) @(posedge clk_ref);
    #7 rst_n = 1'b0;
    #1 count_unknown("after reset with clk_ref running");
    cal_start = 1'b0;
    repeat (5) @(posedge clk_ref);
    #1 count_unknown("in reset with clk_ref running");
    #4 rst_n = 1'b1;
    edges = 0;
    #1 count_unknown("after release with clk_ref running");
    repeat (WAIT_CYCLES + 4) @(posedge clk_ref);

    // every combination of the state input reaches the decoder outputs
    for (int k = 0; k < 64; k++) begin
      state = 6'(k);
      #1;
      if ((^{i_sign, i_code, q_sign, q_code, cm_code}) === 1'bx) begin
        unknown_outputs++;
        $display("unknown decoder output in state %0d", k);
      end
    end

    $display("early_strobes = %0d", early_strobes);
    $display("reset_unknown_outputs = %0d", unknown_outputs + early_strobes);
    $finish(0);
  end

endmodule
