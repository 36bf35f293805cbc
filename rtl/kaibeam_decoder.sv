// Phase state to vector-modulator signs, DAC codes and common-mode fill, combinational.
`timescale 1ns / 1ps

module kaibeam_decoder #(
  // Idle-cell signs in states 0, 16, 32 and 48: 1 gives the idle cell the opposite sign of the
  // active one. Set from the feedthrough measured on the transistors, so that it adds equally to
  // the two amplitudes that the calibration compares.
  parameter bit Q_IDLE_OPPOSE = 1'b0,
  parameter bit I_IDLE_OPPOSE = 1'b1
) (
  input  logic [5:0] state,
  output logic       i_sign,
  output logic [4:0] i_code,
  output logic       q_sign,
  output logic [4:0] q_code,
  output logic [3:0] cm_code
);

  // QUARTER-WAVE TABLE
  // round(31 cos(k * 5.625 degrees)) for k = 0 to 16
  function automatic logic [4:0] magnitude(input logic [4:0] index);
    case (index)
      5'd0, 5'd1:   magnitude = 5'd31;
      5'd2, 5'd3:   magnitude = 5'd30;
      5'd4:         magnitude = 5'd29;
      5'd5:         magnitude = 5'd27;
      5'd6:         magnitude = 5'd26;
      5'd7:         magnitude = 5'd24;
      5'd8:         magnitude = 5'd22;
      5'd9:         magnitude = 5'd20;
      5'd10:        magnitude = 5'd17;
      5'd11:        magnitude = 5'd15;
      5'd12:        magnitude = 5'd12;
      5'd13:        magnitude = 5'd9;
      5'd14:        magnitude = 5'd6;
      5'd15:        magnitude = 5'd3;
      default:      magnitude = 5'd0;
    endcase
  endfunction

  logic       odd_quadrant;
  logic       on_axis;
  logic [4:0] offset;
  logic [4:0] cos_index;
  logic [4:0] sin_index;
  logic       cos_negative;
  logic       sin_negative;

  assign odd_quadrant = state[4];
  assign on_axis      = state[3:0] == 4'd0;
  assign offset       = {1'b0, state[3:0]};

  // MAGNITUDES
  always_comb begin
    if (odd_quadrant) begin
      cos_index = 5'd16 - offset;
      sin_index = offset;
    end else begin
      cos_index = offset;
      sin_index = 5'd16 - offset;
    end
  end

  assign i_code = magnitude(cos_index);
  assign q_code = magnitude(sin_index);

  // SIGNS
  // cos is negative strictly between states 16 and 48, sin strictly between 32 and 64
  assign cos_negative = (state > 6'd16) && (state < 6'd48);
  assign sin_negative = state > 6'd32;

  always_comb begin
    i_sign = cos_negative;
    q_sign = sin_negative;
    if (on_axis) begin
      if (odd_quadrant)
        i_sign = q_sign ^ I_IDLE_OPPOSE;
      else
        q_sign = i_sign ^ Q_IDLE_OPPOSE;
    end
  end

  // COMMON-MODE FILL
  // 44 - |I| - |Q| listed by state[3:0], which keeps the code adder off the state-to-code path.
  // The entries must follow the magnitude table above.
  function automatic logic [3:0] fill(input logic [3:0] position);
    case (position)
      4'd0:          fill = 4'd13;
      4'd1, 4'd15:   fill = 4'd10;
      4'd2, 4'd14:   fill = 4'd8;
      4'd3, 4'd13:   fill = 4'd5;
      4'd4, 4'd12:   fill = 4'd3;
      4'd5, 4'd11:   fill = 4'd2;
      4'd6, 4'd10:   fill = 4'd1;
      default:       fill = 4'd0;
    endcase
  endfunction

  assign cm_code = fill(state[3:0]);

endmodule
