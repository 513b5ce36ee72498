// Offset calibration of the four samplers while CAL holds the CTLE gates together.
// All four trims sweep together from -63 to +63, and at every trim the ones
// of each sampler are counted over 2^dwell_log2 words. The sweep runs twice,
// at the start code and 32 codes later (second_code asserted), so that a
// constant leak of the far end's data flips sign between the two. The half-way
// code of each sweep is the area under its count curve, and the trim is the
// mean of the two. A sampler whose count does not fall from over 90 % to under
// 10 % within window codes, with both points inside the range, is flagged and
// keeps a zero trim.
module kudra_calibration (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [19:0] data_word,
  input  logic [19:0] edge_word,
  input  logic        codes_settled,
  input  logic [6:0]  window,
  input  logic [2:0]  dwell_log2,
  input  logic [3:0]  settle,
  output logic        done,
  output logic        second_code,
  output logic [6:0]  trim_d0,
  output logic [6:0]  trim_e0,
  output logic [6:0]  trim_d1,
  output logic [6:0]  trim_e1,
  output logic [3:0]  flags
);

  typedef enum logic [2:0] {IDLE, PLACE, SETTLE, COUNT, RESULT, FINISHED} step_t;

  localparam logic signed [7:0] TRIM_LOW  = -8'sd63;
  localparam logic signed [7:0] TRIM_HIGH = 8'sd63;

  step_t              step;
  logic               busy;
  logic signed [7:0]  trim;
  logic [3:0]         wait_count;
  logic [7:0]         word_count;
  logic [3:0]         sampler_bits [4];
  logic [10:0]        ones [4];
  logic [18:0]        area [4];
  logic signed [7:0]  last_high [4];
  logic signed [7:0]  first_low [4];
  logic [3:0]         seen_high;
  logic [3:0]         seen_low;
  logic [3:0]         failed;
  logic signed [7:0]  result [4];
  logic [10:0]        low_limit;
  logic [10:0]        high_limit;
  logic [7:0]         dwell_words;

  // 10 % and 90 % of 10 * 2^dwell_log2 samples
  assign dwell_words = 8'd1 << dwell_log2;
  assign low_limit   = 11'(dwell_words);
  assign high_limit  = 11'(dwell_words) * 11'd9;

  // ones of each sampler in this word: even bits are half 0
  always_comb begin
    for (int s = 0; s < 4; s++) sampler_bits[s] = '0;
    for (int i = 0; i < 10; i++) begin
      sampler_bits[0] = sampler_bits[0] + 4'(data_word[2*i]);
      sampler_bits[1] = sampler_bits[1] + 4'(edge_word[2*i]);
      sampler_bits[2] = sampler_bits[2] + 4'(data_word[2*i+1]);
      sampler_bits[3] = sampler_bits[3] + 4'(edge_word[2*i+1]);
    end
  end

  // pass verdict of one sampler at the end of a sweep
  function automatic logic sweep_failed(input logic high, input logic low,
                                        input logic signed [7:0] high_code,
                                        input logic signed [7:0] low_code,
                                        input logic [6:0] limit);
    logic signed [8:0] span;
    span = 9'(low_code) - 9'(high_code);
    return !high || !low || span <= 0 || span > $signed({2'b00, limit}) ||
           high_code == TRIM_LOW || low_code == TRIM_HIGH;
  endfunction

  // Mean of both half-way codes, rounded: floor(area / (20 * 2^dwell_log2)) - 63.
  // The scaled area is at most 635, where x * 205 >> 10 equals x / 5 exactly,
  // so no divider is built.
  function automatic logic signed [7:0] mean_code(input logic [18:0] total, input logic [2:0] shift);
    logic [9:0]  scaled;
    logic [7:0]  quotient;
    scaled   = 10'((total >> shift) >> 2);
    quotient = 8'((18'(scaled) * 18'd205) >> 10);
    return quotient > 8'd126 ? TRIM_HIGH : $signed(quotient) - 8'sd63;
  endfunction

  function automatic logic [6:0] sign_magnitude(input logic signed [7:0] value);
    return value < 0 ? {1'b1, 6'(-value)} : {1'b0, 6'(value)};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      trim        <= '0;
      wait_count  <= '0;
      word_count  <= '0;
      second_code <= 1'b0;
      seen_high   <= '0;
      seen_low    <= '0;
      failed      <= '0;
      flags       <= '0;
      for (int s = 0; s < 4; s++) begin
        ones[s]      <= '0;
        area[s]      <= '0;
        last_high[s] <= '0;
        first_low[s] <= '0;
        result[s]    <= '0;
      end
    end else begin
      case (step)
        IDLE: ;

        // codes move through the slew limiters, then the words catch up
        PLACE: begin
          if (!codes_settled)
            wait_count <= '0;
          else if (wait_count == settle) begin
            wait_count <= '0;
            step       <= SETTLE;
          end else
            wait_count <= wait_count + 4'd1;
        end

        SETTLE: begin
          if (wait_count == settle) begin
            wait_count <= '0;
            word_count <= '0;
            for (int s = 0; s < 4; s++) ones[s] <= '0;
            step <= COUNT;
          end else
            wait_count <= wait_count + 4'd1;
        end

        COUNT: begin
          for (int s = 0; s < 4; s++) ones[s] <= ones[s] + 11'(sampler_bits[s]);
          if (word_count == dwell_words - 8'd1)
            step <= RESULT;
          else
            word_count <= word_count + 8'd1;
        end

        // one trim code done
        RESULT: begin
          for (int s = 0; s < 4; s++) begin
            area[s] <= area[s] + 19'(ones[s]);
            if (ones[s] > high_limit) begin
              seen_high[s] <= 1'b1;
              last_high[s] <= trim;
            end
            if (ones[s] < low_limit && !seen_low[s]) begin
              seen_low[s]  <= 1'b1;
              first_low[s] <= trim;
            end
          end
          if (trim != TRIM_HIGH) begin
            trim <= trim + 8'sd1;
            step <= SETTLE;
          end else begin
            // the last code's own points are judged with the next state's values
            step <= FINISHED;
          end
        end

        FINISHED: begin
          for (int s = 0; s < 4; s++)
            if (sweep_failed(seen_high[s], seen_low[s], last_high[s], first_low[s], window))
              failed[s] <= 1'b1;
          seen_high <= '0;
          seen_low  <= '0;
          trim      <= TRIM_LOW;
          if (!second_code) begin
            second_code <= 1'b1;
            step        <= PLACE;
          end else begin
            for (int s = 0; s < 4; s++) begin
              flags[s]  <= failed[s] || sweep_failed(seen_high[s], seen_low[s], last_high[s], first_low[s], window);
              result[s] <= mean_code(area[s], dwell_log2);
            end
            second_code <= 1'b0;
            step        <= IDLE;
          end
        end

        default: step <= IDLE;
      endcase

      if (abort && step != IDLE && !start) begin
        step        <= IDLE;
        second_code <= 1'b0;
      end

      if (start) begin
        step        <= PLACE;
        trim        <= TRIM_LOW;
        wait_count  <= '0;
        second_code <= 1'b0;
        seen_high   <= '0;
        seen_low    <= '0;
        failed      <= '0;
        flags       <= '0;
        for (int s = 0; s < 4; s++) begin
          area[s]   <= '0;
          result[s] <= '0;
        end
      end
    end
  end

  assign busy = step != IDLE;

  // done stays asserted from the end of the second sweep until the next start
  logic finished;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      finished <= 1'b0;
    else if (start || (abort && step != IDLE))
      finished <= 1'b0;
    else if (step == FINISHED && second_code)
      finished <= 1'b1;
  end
  assign done = finished;

  // sweep trims while busy, results after, zero when flagged
  function automatic logic [6:0] trim_out(input logic sweeping, input logic flagged,
                                          input logic signed [7:0] sweep,
                                          input logic signed [7:0] found);
    return sign_magnitude(sweeping ? sweep : (flagged ? 8'sd0 : found));
  endfunction

  assign trim_d0 = trim_out(busy, flags[0], trim, result[0]);
  assign trim_e0 = trim_out(busy, flags[1], trim, result[1]);
  assign trim_d1 = trim_out(busy, flags[2], trim, result[2]);
  assign trim_e1 = trim_out(busy, flags[3], trim, result[3]);

endmodule
