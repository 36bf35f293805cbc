// One-vector wrapper of the phase-state decoder for ngspice's d_cosim.
`timescale 1ns / 1ps

module decoder_cosim (
  input  logic [5:0]  state,
  output logic [15:0] codes   // {cm_code, q_code, q_sign, i_code, i_sign}
);

  kaibeam_decoder decoder (
    .state   (state),
    .i_sign  (codes[0]),
    .i_code  (codes[5:1]),
    .q_sign  (codes[6]),
    .q_code  (codes[11:7]),
    .cm_code (codes[15:12])
  );

endmodule
