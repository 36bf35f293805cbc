// ctrl for ngspice's d_cosim in the closed calibration loop, with the model's VM output as two words.
`timescale 1ns / 1ps

// The shim of ngspice's Icarus co-simulation keeps a port's value in one 32-bit word and loops forever
// on a wider output port, so the outputs are split into ports of 32 bits or fewer.
module cal_loop_cosim (
  input  logic [3:0]  pins,      // {cmp_out, cal_start, rst_n, clk_ref}
  output logic [15:0] word_q,
  output logic [15:0] word_i,
  output logic [6:0]  strobes    // {cal_fail, cal_done, cmp_clk, cmp_swap, hold_b, hold_a, cal_busy}
);

  localparam int WORD_BITS = 16;
  localparam int ENTRIES = 64 * 32 * 8;

  logic       clk_ref, rst_n, cal_start, cmp_out;
  logic       i_sign, q_sign;
  logic [4:0] i_code, q_code;
  logic [3:0] cm_code;
  logic [4:0] gain_trim;
  logic [2:0] skew_trim;
  logic       cal_busy, cal_done, cal_fail;
  logic       hold_a, hold_b, cmp_swap, cmp_clk;

  // INPUTS
  // An edge of an ADC bridge passes through x, and 0 to x is already a rising edge in Verilog, so
  // each clock edge would count twice. Each input keeps its last defined level instead.
  logic [3:0] levels = 4'b0000;

  always @(pins)
    for (int index = 0; index < 4; index++)
      if (pins[index] === 1'b0 || pins[index] === 1'b1) levels[index] = pins[index];

  assign {cmp_out, cal_start, rst_n, clk_ref} = levels;

  // The start-up wait is cut to 8 cycles, because the bench starts from the operating point of a
  // bias that is already up.
  kaibeam_ctrl #(.START_WAIT(8)) controller (
    .clk_ref, .rst_n, .cal_start, .state (6'd0), .cmp_out,
    .i_sign, .i_code, .q_sign, .q_code, .cm_code, .gain_trim, .skew_trim,
    .cal_busy, .cal_done, .cal_fail, .hold_a, .hold_b, .cmp_swap, .cmp_clk
  );

  // WORD TABLE
  // One entry for each state, gain_trim and skew_trim, written by bench/cal_loop.py from the fitted
  // model: the VM output's in-phase and quadrature amplitudes as signed words.
  logic [2*WORD_BITS-1:0] table_words [0:ENTRIES-1];
  logic [13:0]            address;

  initial begin
    for (int entry = 0; entry < ENTRIES; entry++) table_words[entry] = 'x;
    $readmemh("cal_loop_words.hex", table_words);
    for (int entry = 0; entry < ENTRIES; entry++)
      if ((^table_words[entry]) === 1'bx) $fatal(1, "cal_loop_cosim: cal_loop_words.hex lacks entry %0d", entry);
  end

  assign address = {controller.decoder_state, gain_trim, skew_trim};
  assign {word_q, word_i} = table_words[address];
  assign strobes = {cal_fail, cal_done, cmp_clk, cmp_swap, hold_b, hold_a, cal_busy};

  // PASS RESULTS AND CYCLE COUNT
  integer edges = 0;
  integer first_hold = -1;
  integer last_edge = -1;
  integer trim_after_amplitude = -1;
  integer skew_after_skew = -1;
  logic [1:0] last_pass = 2'd0;
  logic       reported = 1'b0;

  always @(posedge hold_a) if (first_hold < 0) first_hold = edges;

  always @(posedge clk_ref) begin
    edges++;
    #1;
    if (controller.calibration.pass != last_pass) begin
      if (controller.calibration.pass == 2'd2) trim_after_amplitude = gain_trim;
      if (controller.calibration.pass == 2'd3) skew_after_skew = skew_trim;
      last_pass = controller.calibration.pass;
    end
    if ((cal_done || cal_fail) && !reported) begin
      reported = 1'b1;
      last_edge = edges;
      $display("loop_cal_cycles = %0d", last_edge - first_hold);
      $display("loop_cal_done = %0d", cal_done);
      $display("loop_cal_fail = %0d", cal_fail);
      $display("loop_trim_after_amplitude = %0d", trim_after_amplitude);
      $display("loop_skew_after_skew = %0d", skew_after_skew);
      $display("loop_trim_after_refinement = %0d", cal_done ? integer'(gain_trim) : -1);
      $display("loop_gain_trim = %0d", gain_trim);
      $display("loop_skew_trim = %0d", skew_trim);
      $display("loop_end_ns = %0.1f", $realtime);
    end
  end

endmodule
