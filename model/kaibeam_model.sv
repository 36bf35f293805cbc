// Real-number model of the chain at 2.45 GHz, from the VM codes and trims to the comparator output.
`timescale 1ns / 1ps

module kaibeam_model (
  input  logic       i_sign,
  input  logic [4:0] i_code,
  input  logic       q_sign,
  input  logic [4:0] q_code,
  input  logic [4:0] gain_trim,
  input  logic [2:0] skew_trim,
  input  logic       hold_a,
  input  logic       hold_b,
  input  logic       cmp_swap,
  input  logic       cmp_clk,
  input  logic       cal_busy,     // the parameters hold at maximum gain, which cal_busy forces
  output logic       cmp_out
);

  // PARAMETERS
  real tone;
  real vga_re, vga_im;
  real load_re, load_im;       // gain change a unit of i_code + q_code above 31, on both paths
  real hybrid_i_re[0:7], hybrid_i_im[0:7];
  real hybrid_q_re[0:7], hybrid_q_im[0:7];
  real cell_i_re[0:63], cell_i_im[0:63];   // index sign * 32 + code
  real cell_q_re[0:63], cell_q_im[0:63];
  real trim_re[0:31], trim_im[0:31];
  real detector_gain;
  real detector_offset;        // the zero level, which state A holds
  real range_low, range_high;  // held B less the zero level stays inside these
  real comparator_offset;      // order 1
  real comparator_offset_order2;
  real detector_noise;         // rms on each held sample, drawn afresh for every hold
  real comparator_noise;       // rms drawn once a decision, common to both orders
  integer noise_seed;
  integer tone_decisions;      // the tone is lost after this many decisions, 0 for never

  // The detector follows the codes this late, as its filter does, so a hold that falls on the
  // edge that changes the state still takes the old state.
  localparam real DETECTOR_DELAY_NS = 1.0;

  integer load_count = 0;
  integer noise_state;
  integer decisions_done;
  real    comparator_draw;
  real    zero_vdet;

  // PRESENT VALUES
  real gain_re, gain_im;       // G for the present codes
  real vdet;
  real vhold_a, vhold_b;

  // PARAMETER FILE
  function automatic string strip_comment(input string line);
    strip_comment = line;
    for (int index = 0; index < line.len(); index++)
      if (line[index] == 8'h23) begin
        if (index == 0) strip_comment = "";
        else            strip_comment = line.substr(0, index - 1);
        break;
      end
  endfunction

  function automatic bit finite(input real value);
    finite = (value == value) && (value < 1.0e30) && (value > -1.0e30);
  endfunction

  task automatic load_params(input string file);
    integer fd;
    integer number;
    integer count;
    integer index;
    integer sign;
    string  line;
    string  item;
    string  extra;
    real    re, im;
    integer whole;
    bit     tone_seen, vga_seen, gain_seen, offset_seen, comparator_seen;
    bit     detector_noise_seen, comparator_noise_seen, seed_seen, decisions_seen;
    bit     range_seen, order2_seen, load_seen;
    bit     hybrid_i_seen[0:7], hybrid_q_seen[0:7];
    bit     cell_i_seen[0:63], cell_q_seen[0:63];
    bit     trim_seen[0:31];

    tone_seen = 0; vga_seen = 0; gain_seen = 0; offset_seen = 0; comparator_seen = 0;
    detector_noise_seen = 0; comparator_noise_seen = 0; seed_seen = 0; decisions_seen = 0;
    detector_noise = 0.0; comparator_noise = 0.0; noise_seed = 1; tone_decisions = 0;
    range_seen = 0; order2_seen = 0; load_seen = 0;
    load_re = 0.0; load_im = 0.0;
    range_low = -1.0e30; range_high = 1.0e30;
    for (int k = 0; k < 8; k++) begin hybrid_i_seen[k] = 0; hybrid_q_seen[k] = 0; end
    for (int k = 0; k < 64; k++) begin cell_i_seen[k] = 0; cell_q_seen[k] = 0; end
    for (int k = 0; k < 32; k++) trim_seen[k] = 0;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "kaibeam_model: cannot open %s", file);
    number = 0;

    while ($fgets(line, fd) > 0) begin
      number++;
      line = strip_comment(line);
      item = "";
      if ($sscanf(line, "%s", item) < 1) continue;

      if (item == "tone" || item == "detector_gain" || item == "detector_offset" || item == "comparator_offset") begin
        count = $sscanf(line, "%s %f %s", item, re, extra);
        if (count != 2 || !finite(re)) $fatal(1, "kaibeam_model: %s:%0d: garbled %s line", file, number, item);
        if ((item == "tone" && tone_seen) || (item == "detector_gain" && gain_seen)
            || (item == "detector_offset" && offset_seen) || (item == "comparator_offset" && comparator_seen))
          $fatal(1, "kaibeam_model: %s:%0d: %s given twice", file, number, item);
        if (item == "tone")                 begin tone = re;              tone_seen = 1;       end
        else if (item == "detector_gain")   begin detector_gain = re;     gain_seen = 1;       end
        else if (item == "detector_offset") begin detector_offset = re;   offset_seen = 1;     end
        else                                begin comparator_offset = re; comparator_seen = 1; end
      end else if (item == "load_slope") begin
        count = $sscanf(line, "%s %f %f %s", item, re, im, extra);
        if (count != 3 || !finite(re) || !finite(im)) $fatal(1, "kaibeam_model: %s:%0d: garbled load_slope line", file, number);
        if (load_seen) $fatal(1, "kaibeam_model: %s:%0d: load_slope given twice", file, number);
        load_re = re; load_im = im; load_seen = 1;
      end else if (item == "comparator_offset_order2") begin
        count = $sscanf(line, "%s %f %s", item, re, extra);
        if (count != 2 || !finite(re)) $fatal(1, "kaibeam_model: %s:%0d: garbled %s line", file, number, item);
        if (order2_seen) $fatal(1, "kaibeam_model: %s:%0d: %s given twice", file, number, item);
        comparator_offset_order2 = re; order2_seen = 1;
      end else if (item == "detector_range") begin
        count = $sscanf(line, "%s %f %f %s", item, re, im, extra);
        if (count != 3 || !finite(re) || !finite(im) || re >= 0.0 || im <= 0.0)
          $fatal(1, "kaibeam_model: %s:%0d: garbled detector_range line", file, number);
        if (range_seen) $fatal(1, "kaibeam_model: %s:%0d: detector_range given twice", file, number);
        range_low = re; range_high = im; range_seen = 1;
      end else if (item == "detector_noise" || item == "comparator_noise") begin
        count = $sscanf(line, "%s %f %s", item, re, extra);
        if (count != 2 || !finite(re) || re < 0.0) $fatal(1, "kaibeam_model: %s:%0d: garbled %s line", file, number, item);
        if ((item == "detector_noise" && detector_noise_seen) || (item == "comparator_noise" && comparator_noise_seen))
          $fatal(1, "kaibeam_model: %s:%0d: %s given twice", file, number, item);
        if (item == "detector_noise") begin detector_noise = re;   detector_noise_seen = 1;   end
        else                          begin comparator_noise = re; comparator_noise_seen = 1; end
      end else if (item == "noise_seed" || item == "tone_decisions") begin
        count = $sscanf(line, "%s %d %s", item, whole, extra);
        if (count != 2 || whole < 0) $fatal(1, "kaibeam_model: %s:%0d: garbled %s line", file, number, item);
        if ((item == "noise_seed" && seed_seen) || (item == "tone_decisions" && decisions_seen))
          $fatal(1, "kaibeam_model: %s:%0d: %s given twice", file, number, item);
        if (item == "noise_seed") begin noise_seed = whole;     seed_seen = 1;      end
        else                      begin tone_decisions = whole; decisions_seen = 1; end
      end else if (item == "vga") begin
        count = $sscanf(line, "%s %f %f %s", item, re, im, extra);
        if (count != 3 || !finite(re) || !finite(im)) $fatal(1, "kaibeam_model: %s:%0d: garbled vga line", file, number);
        if (vga_seen) $fatal(1, "kaibeam_model: %s:%0d: vga given twice", file, number);
        vga_re = re; vga_im = im; vga_seen = 1;
      end else if (item == "hybrid_i" || item == "hybrid_q" || item == "trim") begin
        count = $sscanf(line, "%s %d %f %f %s", item, index, re, im, extra);
        if (count != 4 || !finite(re) || !finite(im)) $fatal(1, "kaibeam_model: %s:%0d: garbled %s line", file, number, item);
        if (item == "trim") begin
          if (index < 0 || index > 31) $fatal(1, "kaibeam_model: %s:%0d: trim code %0d out of 0..31", file, number, index);
          if (trim_seen[index]) $fatal(1, "kaibeam_model: %s:%0d: trim %0d given twice", file, number, index);
          trim_re[index] = re; trim_im[index] = im; trim_seen[index] = 1;
        end else begin
          if (index < 0 || index > 7) $fatal(1, "kaibeam_model: %s:%0d: skew code %0d out of 0..7", file, number, index);
          if (item == "hybrid_i") begin
            if (hybrid_i_seen[index]) $fatal(1, "kaibeam_model: %s:%0d: hybrid_i %0d given twice", file, number, index);
            hybrid_i_re[index] = re; hybrid_i_im[index] = im; hybrid_i_seen[index] = 1;
          end else begin
            if (hybrid_q_seen[index]) $fatal(1, "kaibeam_model: %s:%0d: hybrid_q %0d given twice", file, number, index);
            hybrid_q_re[index] = re; hybrid_q_im[index] = im; hybrid_q_seen[index] = 1;
          end
        end
      end else if (item == "cell_i" || item == "cell_q") begin
        count = $sscanf(line, "%s %d %d %f %f %s", item, sign, index, re, im, extra);
        if (count != 5 || !finite(re) || !finite(im)) $fatal(1, "kaibeam_model: %s:%0d: garbled %s line", file, number, item);
        if (sign < 0 || sign > 1 || index < 0 || index > 31)
          $fatal(1, "kaibeam_model: %s:%0d: %s sign %0d code %0d out of range", file, number, item, sign, index);
        if (item == "cell_i") begin
          if (cell_i_seen[sign * 32 + index]) $fatal(1, "kaibeam_model: %s:%0d: cell_i %0d %0d given twice", file, number, sign, index);
          cell_i_re[sign * 32 + index] = re; cell_i_im[sign * 32 + index] = im; cell_i_seen[sign * 32 + index] = 1;
        end else begin
          if (cell_q_seen[sign * 32 + index]) $fatal(1, "kaibeam_model: %s:%0d: cell_q %0d %0d given twice", file, number, sign, index);
          cell_q_re[sign * 32 + index] = re; cell_q_im[sign * 32 + index] = im; cell_q_seen[sign * 32 + index] = 1;
        end
      end else
        $fatal(1, "kaibeam_model: %s:%0d: unknown item '%s'", file, number, item);
    end
    $fclose(fd);

    // every item present
    if (!tone_seen)       $fatal(1, "kaibeam_model: %s: no tone", file);
    if (!vga_seen)        $fatal(1, "kaibeam_model: %s: no vga", file);
    if (!gain_seen)       $fatal(1, "kaibeam_model: %s: no detector_gain", file);
    if (!offset_seen)     $fatal(1, "kaibeam_model: %s: no detector_offset", file);
    if (!comparator_seen) $fatal(1, "kaibeam_model: %s: no comparator_offset", file);
    for (int k = 0; k < 8; k++) begin
      if (!hybrid_i_seen[k]) $fatal(1, "kaibeam_model: %s: no hybrid_i %0d", file, k);
      if (!hybrid_q_seen[k]) $fatal(1, "kaibeam_model: %s: no hybrid_q %0d", file, k);
    end
    for (int k = 0; k < 64; k++) begin
      if (!cell_i_seen[k]) $fatal(1, "kaibeam_model: %s: no cell_i %0d %0d", file, k / 32, k % 32);
      if (!cell_q_seen[k]) $fatal(1, "kaibeam_model: %s: no cell_q %0d %0d", file, k / 32, k % 32);
    end
    for (int k = 0; k < 32; k++)
      if (!trim_seen[k]) $fatal(1, "kaibeam_model: %s: no trim %0d", file, k);

    // optional items: one offset for both orders, no range, and a load that the codes do not move
    if (!order2_seen) comparator_offset_order2 = comparator_offset;

    noise_state = noise_seed;
    decisions_done = 0;
    comparator_draw = 0.0;
    zero_vdet = detector_offset;
    load_count++;
  endtask

  initial begin
    string file;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "kaibeam_model: no +params=FILE");
    load_params(file);
  end

  // CHAIN GAIN
  // G = vga * load * (trim[gain_trim] * cell_i[i_sign][i_code] * hybrid_i[skew_trim] + cell_q[q_sign][q_code] * hybrid_q[skew_trim])
  // load = 1 + load_slope * (i_code + q_code - 31)
  task automatic chain_gain(input logic i_sign_in, input logic [4:0] i_code_in, input logic q_sign_in,
                            input logic [4:0] q_code_in, input logic [4:0] gain_in, input logic [2:0] skew_in,
                            output real re, output real im);
    integer i_index, q_index, units;
    real    cell_re, cell_im, i_re, i_im, q_re, q_im, sum_re, sum_im, loaded_re, loaded_im, scale_re, scale_im;

    i_index = i_sign_in * 32 + i_code_in;
    q_index = q_sign_in * 32 + q_code_in;

    cell_re = trim_re[gain_in] * cell_i_re[i_index] - trim_im[gain_in] * cell_i_im[i_index];
    cell_im = trim_re[gain_in] * cell_i_im[i_index] + trim_im[gain_in] * cell_i_re[i_index];
    i_re    = cell_re * hybrid_i_re[skew_in] - cell_im * hybrid_i_im[skew_in];
    i_im    = cell_re * hybrid_i_im[skew_in] + cell_im * hybrid_i_re[skew_in];

    q_re    = cell_q_re[q_index] * hybrid_q_re[skew_in] - cell_q_im[q_index] * hybrid_q_im[skew_in];
    q_im    = cell_q_re[q_index] * hybrid_q_im[skew_in] + cell_q_im[q_index] * hybrid_q_re[skew_in];

    sum_re  = i_re + q_re;
    sum_im  = i_im + q_im;
    units     = int'(i_code_in) + int'(q_code_in) - 31;
    scale_re  = 1.0 + load_re * units;
    scale_im  = load_im * units;
    loaded_re = scale_re * sum_re - scale_im * sum_im;
    loaded_im = scale_re * sum_im + scale_im * sum_re;
    re      = vga_re * loaded_re - vga_im * loaded_im;
    im      = vga_re * loaded_im + vga_im * loaded_re;
  endtask

  // DETECTOR
  // vdet = detector_offset + detector_gain * |tone * G|^2
  function automatic real detector(input real re, input real im);
    detector = detector_offset + detector_gain * tone * tone * (re * re + im * im);
  endfunction

  // Held B as the zero level plus its change from the zero, inside the detector's range.
  function automatic real limited(input real change);
    if (change < range_low)       limited = detector_offset + range_low;
    else if (change > range_high) limited = detector_offset + range_high;
    else                          limited = detector_offset + change;
  endfunction

  // COMPARATOR
  // d = plus - minus + offset > 0, with each order's own offset
  function automatic logic compare(input real plus, input real minus);
    compare = plus - minus + comparator_offset > 0.0;
  endfunction

  function automatic logic compare_order2(input real plus, input real minus);
    compare_order2 = plus - minus + comparator_offset_order2 > 0.0;
  endfunction

  // PRESENT CODES
  always @(i_sign, i_code, q_sign, q_code, gain_trim, skew_trim, load_count) begin
    if ((^{i_sign, i_code, q_sign, q_code, gain_trim, skew_trim}) === 1'bx || load_count == 0) begin
      gain_re = 0.0;
      gain_im = 0.0;
    end else
      chain_gain(i_sign, i_code, q_sign, q_code, gain_trim, skew_trim, gain_re, gain_im);
    vdet <= #(DETECTOR_DELAY_NS) detector(gain_re, gain_im);
  end

  // NOISE
  // Box-Muller on the $random sequence of the seed, so a case draws the same noise on every run.
  task automatic gaussian(input real rms, output real value);
    real first, second;
    first  = ($random(noise_state) + 2147483648.5) / 4294967296.0;
    second = ($random(noise_state) + 2147483648.5) / 4294967296.0;
    value  = rms * $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endtask

  // HOLD CAPACITORS
  // Without the tone the detector rests at its offset. It takes its zero on state A, so A holds the
  // zero level and B its change since then.
  function automatic real present_vdet();
    if (tone_decisions > 0 && decisions_done >= tone_decisions) present_vdet = detector(0.0, 0.0);
    else                                                        present_vdet = vdet;
  endfunction

  task automatic add_noise(inout real value);
    real noise;
    if (detector_noise > 0.0) begin
      gaussian(detector_noise, noise);
      value = value + noise;
    end
  endtask

  // Only a fall from 1 samples, so the fall out of X at reset draws no noise.
  logic hold_a_last = 1'b0;
  logic hold_b_last = 1'b0;

  always @(hold_a) begin
    if (hold_a_last === 1'b1 && hold_a === 1'b0) begin
      zero_vdet = present_vdet();
      vhold_a = detector_offset;
      add_noise(vhold_a);
    end
    hold_a_last = hold_a;
  end

  always @(hold_b) begin
    if (hold_b_last === 1'b1 && hold_b === 1'b0) begin
      vhold_b = limited(present_vdet() - zero_vdet);
      add_noise(vhold_b);
    end
    hold_b_last = hold_b;
  end

  // DECISION
  // Order 1 compares A against B, order 2 (cmp_swap high) B against A. The result is lost when
  // cmp_clk falls, which the model shows as X. The comparator's noise is drawn at order 1 and kept
  // for order 2, as a noise slow against a decision would be.
  initial cmp_out = 1'bx;

  always @(posedge cmp_clk) begin
    if (!cmp_swap && comparator_noise > 0.0) gaussian(comparator_noise, comparator_draw);
    cmp_out = cmp_swap ? compare_order2(vhold_b + comparator_draw, vhold_a) : compare(vhold_a + comparator_draw, vhold_b);
    if (cmp_swap) decisions_done++;
  end

  always @(negedge cmp_clk) cmp_out = 1'bx;

endmodule
