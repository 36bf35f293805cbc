// Control logic of kaibeam-rotator: phase-state decoder, trim registers and start-up calibration.
`timescale 1ns / 1ps

module kaibeam_ctrl #(
  parameter int START_WAIT = 256   // start-up wait of the calibration, a power of two
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       cal_start,
  input  logic [5:0] state,
  input  logic       cmp_out,
  output logic       i_sign,
  output logic [4:0] i_code,
  output logic       q_sign,
  output logic [4:0] q_code,
  output logic [3:0] cm_code,
  output logic [4:0] gain_trim,
  output logic [2:0] skew_trim,
  output logic       cal_busy,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       hold_a,
  output logic       hold_b,
  output logic       cmp_swap,
  output logic       cmp_clk
);

  logic [5:0] cal_state;
  logic [5:0] decoder_state;

  kaibeam_cal_fsm #(.START_WAIT(START_WAIT)) calibration (
    .clk_ref   (clk_ref),
    .rst_n     (rst_n),
    .cal_start (cal_start),
    .cmp_out   (cmp_out),
    .cal_state (cal_state),
    .gain_trim (gain_trim),
    .skew_trim (skew_trim),
    .cal_busy  (cal_busy),
    .cal_done  (cal_done),
    .cal_fail  (cal_fail),
    .hold_a    (hold_a),
    .hold_b    (hold_b),
    .cmp_swap  (cmp_swap),
    .cmp_clk   (cmp_clk)
  );

  // The state input reaches the decoder through this mux alone, so it stays a short
  // input-to-output path outside calibration.
  assign decoder_state = cal_busy ? cal_state : state;

  kaibeam_decoder decoder (
    .state   (decoder_state),
    .i_sign  (i_sign),
    .i_code  (i_code),
    .q_sign  (q_sign),
    .q_code  (q_code),
    .cm_code (cm_code)
  );

endmodule
