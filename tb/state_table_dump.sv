// Writes the decoder's code for every phase state, one CSV row a state.
`timescale 1ns / 1ps

module state_table_dump;

  logic [5:0] state;
  logic       i_sign;
  logic [4:0] i_code;
  logic       q_sign;
  logic [4:0] q_code;
  logic [3:0] cm_code;
  integer     file;
  integer     index;

  kaibeam_decoder decoder (.*);

  initial begin
    file = $fopen("state_table.csv", "w");
    $fdisplay(file, "state,i_sign,i_code,q_sign,q_code,cm_code");
    for (index = 0; index < 64; index = index + 1) begin
      state = 6'(index);
      #1;
      $fdisplay(file, "%0d,%0d,%0d,%0d,%0d,%0d", state, i_sign, i_code, q_sign, q_code, cm_code);
    end
    $fclose(file);
    $finish;
  end

endmodule
