// Start-up calibration of the I/Q amplitude and quadrature skew trims on the comparator's decisions.
`timescale 1ns / 1ps

module kaibeam_cal_fsm #(
  parameter int START_WAIT = 256   // cycles after reset before a start is taken, a power of two
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       cal_start,
  input  logic       cmp_out,
  output logic [5:0] cal_state,     // state presented to the decoder while cal_busy is high
  output logic [4:0] gain_trim,
  output logic [2:0] skew_trim,
  output logic       cal_busy,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       hold_a,        // high for the second half of cycle 1: the detector zeroes on A first
  output logic       hold_b,
  output logic       cmp_swap,
  output logic       cmp_clk
);

  localparam logic [4:0] NOMINAL_GAIN = 5'd16;
  localparam logic [2:0] NOMINAL_SKEW = 3'd3;

  localparam logic [1:0] PASS_CHECK     = 2'd0;
  localparam logic [1:0] PASS_AMPLITUDE = 2'd1;
  localparam logic [1:0] PASS_SKEW      = 2'd2;
  localparam logic [1:0] PASS_REFINE    = 2'd3;

  localparam logic [5:0] STATE_I      = 6'd0;
  localparam logic [5:0] STATE_Q      = 6'd16;
  localparam logic [5:0] STATE_45     = 6'd8;
  localparam logic [5:0] STATE_135    = 6'd24;

  // RESET AND START SYNCHRONISERS
  // The reset is asserted at once and released on clk_ref, so every flop leaves reset on the same edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  logic [1:0] start_sync;
  logic       start_last;
  logic       start_rise;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      start_sync <= 2'b00;
      start_last <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], cal_start};
      start_last <= start_sync[1];
    end

  assign start_rise = start_sync[1] && !start_last;

  // START-UP WAIT
  // The top bit of the count marks the end of the START_WAIT cycles that the bias needs to start.
  // Only the closed-loop bench shortens it.
  localparam int WAIT_BITS = $clog2(START_WAIT);

  logic [WAIT_BITS:0] wait_count;
  logic               ready;

  assign ready = wait_count[WAIT_BITS];

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n)   wait_count <= '0;
    else if (!ready) wait_count <= wait_count + 1'b1;

  // SEARCH GEOMETRY
  function automatic logic [4:0] test_bit(input logic [1:0] pass, input logic [3:0] decision);
    logic [2:0] step;
    step = 3'(decision >> 1);
    if (pass == PASS_AMPLITUDE) test_bit = 5'b10000 >> step;
    else                        test_bit = 5'b00100 >> step;
  endfunction

  function automatic logic [3:0] last_decision(input logic [1:0] pass);
    case (pass)
      PASS_CHECK:     last_decision = 4'd2;
      PASS_AMPLITUDE: last_decision = 4'd9;
      default:        last_decision = 4'd5;
    endcase
  endfunction

  // Gain trim of each tone check decision, 1 and 2, after the unjudged lead-in decision 0.
  function automatic logic [4:0] check_trim(input logic [3:0] decision);
    check_trim = (decision == 4'd1) ? 5'd0 : 5'd31;
  endfunction

  // Refinement window of a search, 8 codes with its own first-pass trip at sar 4, kept inside 0..31.
  function automatic logic [4:0] refine_low(input logic [4:0] sar);
    if (sar < 5'd4)       refine_low = 5'd0;
    else if (sar > 5'd28) refine_low = 5'd24;
    else                  refine_low = sar - 5'd4;
  endfunction

  function automatic logic railed(input logic [1:0] pass, input logic [4:0] sar);
    logic [4:0] full;
    full   = (pass == PASS_AMPLITUDE) ? 5'b11111 : 5'b00111;
    railed = (sar == 5'd0) || (sar == full);
  endfunction

  function automatic logic [5:0] state_a(input logic [1:0] pass);
    state_a = (pass == PASS_SKEW) ? STATE_45 : STATE_I;
  endfunction

  function automatic logic [5:0] state_b(input logic [1:0] pass);
    state_b = (pass == PASS_SKEW) ? STATE_135 : STATE_Q;
  endfunction

  // SEQUENCER REGISTERS
  logic       running;        // inside a decision
  logic       finishing;      // the cycle that closes a pass
  logic [1:0] pass;
  logic [3:0] decision;       // even: search on d1, odd: search on d2
  logic [1:0] cycle;
  logic       start_pending;
  logic       sample_a;       // cycle 1 of a decision, state A applied; hold_a is its second half

  // SEARCH REGISTERS
  // sar_first holds the codes above the low end of its range where d1 read 0, sar_second those where
  // d2 read 1.
  logic [4:0] sar_first;
  logic [4:0] sar_second;
  logic       tie_first;      // every decision of the d1 search so far was a tie
  logic       tie_second;
  logic       tone_heard;     // every judged tone check decision read as expected
  logic [4:0] refine_first;   // lowest refinement code of the d1 search
  logic [4:0] refine_second;
  logic       first_result;   // d1, captured at the end of cycle 3
  logic       second_result;  // d2, captured at the end of cycle 4
  logic       pending;        // a judged decision waits to be entered
  logic       pending_second;
  logic [4:0] pending_bit;
  logic       compare_armed;

  // DECISION ENTRY
  // A decision is entered one cycle after its d2 is captured, so cmp_out only ever feeds a flop.
  // A tone check decision must read A < B at gain_trim 0 (decision 1, so pending_second high)
  // and A > B at 31, in both orders.
  logic [4:0] sar_first_next;
  logic [4:0] sar_second_next;
  logic       tie_first_next;
  logic       tie_second_next;
  logic       tone_heard_next;
  logic       tie;

  assign tie = first_result == second_result;

  always_comb begin
    sar_first_next  = sar_first;
    sar_second_next = sar_second;
    tie_first_next  = tie_first;
    tie_second_next = tie_second;
    tone_heard_next = tone_heard;
    if (pending) begin
      if (pass == PASS_CHECK)
        tone_heard_next = tone_heard && first_result == !pending_second && second_result == pending_second;
      else if (pending_second) begin
        if (second_result) sar_second_next = sar_second | pending_bit;
        tie_second_next = tie_second && tie;
      end else begin
        if (!first_result) sar_first_next = sar_first | pending_bit;
        tie_first_next = tie_first && tie;
      end
    end
  end

  // MIDPOINT AND FAILURE
  // The trip code of d1 is the lowest code where d1 reads 1, that of d2 the lowest where d2 reads 0,
  // and each search ends with sar = trip - low - 1, where low is the lowest code of its range. The
  // result is the mean of the two trip codes less one half, rounded down, so two searches that agree
  // on trip t give t - 1, the last code where A reads below B. The sum treats d1 and d2 alike. A
  // search whose decisions all read the same has its trip at or beyond the last code tried, which
  // counts as a rail.
  logic [4:0] low_first;
  logic [4:0] low_second;
  logic [5:0] sar_sum;
  logic [5:0] trip_sum;
  logic [4:0] midpoint;
  logic       search_failed;

  assign low_first     = (pass == PASS_REFINE) ? refine_first : 5'd0;
  assign low_second    = (pass == PASS_REFINE) ? refine_second : 5'd0;
  assign sar_sum       = {1'b0, sar_first_next} + {1'b0, sar_second_next} + 6'd1;
  assign trip_sum      = {1'b0, low_first} + {1'b0, low_second} + sar_sum;
  assign midpoint      = trip_sum[5:1];
  assign search_failed = (pass == PASS_CHECK) ? !tone_heard_next
                         : railed(pass, sar_first_next) || railed(pass, sar_second_next)
                           || tie_first_next || tie_second_next;

  // code of the next decision
  logic [4:0] next_code;

  assign next_code = decision[0] ? low_first + (sar_first | test_bit(pass, decision + 4'd1))
                                 : low_second + (sar_second | test_bit(pass, decision + 4'd1));

  // SEQUENCER
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      running        <= 1'b0;
      finishing      <= 1'b0;
      pass           <= PASS_CHECK;
      decision       <= '0;
      cycle          <= '0;
      start_pending  <= 1'b0;
      sar_first      <= '0;
      sar_second     <= '0;
      tie_first      <= 1'b1;
      tie_second     <= 1'b1;
      tone_heard     <= 1'b1;
      refine_first   <= '0;
      refine_second  <= '0;
      first_result   <= 1'b0;
      second_result  <= 1'b0;
      pending        <= 1'b0;
      pending_second <= 1'b0;
      pending_bit    <= '0;
      compare_armed  <= 1'b0;
      cal_state      <= STATE_I;
      gain_trim      <= NOMINAL_GAIN;
      skew_trim      <= NOMINAL_SKEW;
      cal_busy       <= 1'b0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      sample_a       <= 1'b0;
      hold_b         <= 1'b0;
      cmp_swap       <= 1'b0;
    end else begin

      // stored start request
      // A rising cal_start while cal_busy is high is dropped, so a run always completes.
      if (start_rise && !cal_busy) start_pending <= 1'b1;

      // start
      if (!cal_busy && ready && start_pending) begin
        start_pending <= 1'b0;
        cal_busy      <= 1'b1;
        cal_done      <= 1'b0;
        cal_fail      <= 1'b0;
        gain_trim     <= NOMINAL_GAIN;
        skew_trim     <= NOMINAL_SKEW;
        pass          <= PASS_CHECK;
        decision      <= '0;
        cycle         <= '0;
        tone_heard    <= 1'b1;
        cal_state     <= STATE_I;
        sample_a      <= 1'b1;
        running       <= 1'b1;
      end

      // decision cycles
      if (running) begin
        cycle <= cycle + 2'd1;
        case (cycle)
          2'd0: begin
            sar_first  <= sar_first_next;
            sar_second <= sar_second_next;
            tie_first  <= tie_first_next;
            tie_second <= tie_second_next;
            tone_heard <= tone_heard_next;
            pending    <= 1'b0;
            cal_state  <= state_b(pass);
            sample_a   <= 1'b0;
            hold_b     <= 1'b1;
          end
          2'd1: begin
            hold_b        <= 1'b0;
            compare_armed <= 1'b1;
          end
          2'd2: begin
            first_result <= cmp_out;
            cmp_swap     <= 1'b1;
          end
          default: begin
            second_result  <= cmp_out;
            cmp_swap       <= 1'b0;
            compare_armed  <= 1'b0;
            pending        <= pass != PASS_CHECK || decision != 4'd0;
            pending_second <= decision[0];
            pending_bit    <= test_bit(pass, decision);

            if (decision == last_decision(pass)) begin
              running   <= 1'b0;
              finishing <= 1'b1;
            end else begin
              decision  <= decision + 4'd1;
              cal_state <= state_a(pass);
              sample_a  <= 1'b1;
              case (pass)
                PASS_CHECK: gain_trim <= check_trim(decision + 4'd1);
                PASS_SKEW:  skew_trim <= next_code[2:0];
                default:    gain_trim <= next_code;
              endcase
            end
          end
        endcase
      end

      // end of a pass
      if (finishing) begin
        finishing  <= 1'b0;
        pending    <= 1'b0;
        decision   <= '0;
        cycle      <= '0;
        sar_first  <= '0;
        sar_second <= '0;
        tie_first  <= 1'b1;
        tie_second <= 1'b1;
        tone_heard <= 1'b1;

        // A failed run returns the trims to nominal, because a railed midpoint looks like a valid code.
        if (search_failed) begin
          cal_busy  <= 1'b0;
          cal_fail  <= 1'b1;
          gain_trim <= NOMINAL_GAIN;
          skew_trim <= NOMINAL_SKEW;
        end else begin
          case (pass)
            PASS_CHECK: begin
              gain_trim <= test_bit(PASS_AMPLITUDE, 4'd0);
              pass      <= PASS_AMPLITUDE;
              cal_state <= state_a(PASS_AMPLITUDE);
              sample_a  <= 1'b1;
              running   <= 1'b1;
            end
            PASS_AMPLITUDE: begin
              gain_trim     <= midpoint;
              refine_first  <= refine_low(sar_first_next);
              refine_second <= refine_low(sar_second_next);
              pass          <= PASS_SKEW;
              skew_trim     <= 3'(test_bit(PASS_SKEW, 4'd0));
              cal_state     <= state_a(PASS_SKEW);
              sample_a      <= 1'b1;
              running       <= 1'b1;
            end
            PASS_SKEW: begin
              skew_trim <= midpoint[2:0];
              pass      <= PASS_REFINE;
              gain_trim <= refine_first + test_bit(PASS_REFINE, 4'd0);
              cal_state <= state_a(PASS_REFINE);
              sample_a  <= 1'b1;
              running   <= 1'b1;
            end
            default: begin
              gain_trim <= midpoint;
              cal_busy  <= 1'b0;
              cal_done  <= 1'b1;
            end
          endcase
        end
      end

    end

  // COMPARATOR CLOCK
  // cmp_clk is the difference of two toggles, one flipped on the falling edge of clk_ref in cycles 3
  // and 4 and one copied on the next rising edge, so it is high for the second half of those cycles
  // and comes straight from flops. cmp_out is captured on the rising edge that ends the cycle, and
  // cmp_clk falls a clock-to-output delay after that edge, so the comparator still holds its result
  // at the capture and the capture's hold check is met by the flop and XOR delay.
  logic toggle_fall;
  logic toggle_rise;

  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n)          toggle_fall <= 1'b0;
    else if (compare_armed) toggle_fall <= !toggle_fall;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) toggle_rise <= 1'b0;
    else          toggle_rise <= toggle_fall;

  assign cmp_clk = toggle_fall ^ toggle_rise;

  // STATE A'S HOLD
  // sample_a covers the whole of cycle 1, in which state A's codes are applied. hold_a is raised
  // only on the falling edge within it, so for the first half of cycle 1 every strobe is low, and
  // the detector's gain stages take their zero on state A after its codes have settled. A then sits
  // at the zero in every decision, and a state B that clips the detector still lands on its correct
  // side. hold_a falls with sample_a at the edge that ends cycle 1. Both inputs of the gate come
  // from flops whose edges never coincide, so hold_a does not glitch.
  logic sample_a_late;

  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n) sample_a_late <= 1'b0;
    else          sample_a_late <= sample_a;

  assign hold_a = sample_a && sample_a_late;

endmodule
