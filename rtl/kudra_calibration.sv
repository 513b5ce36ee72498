// Offset calibration of the four samplers while CAL holds the CTLE gates together.
// The trims sweep together from -63 to +63, and at every trim the ones of each
// sampler are counted over one whole turn of the interpolators, which turn one
// code a cycle and change direction at each trim, so a periodic leak of the far
// end averages out at any frequency offset. The half-way code is the area under
// the count curve, and a sampler whose count does not fall from over 90 % to
// under 10 % within window codes, away from the ends of the range, is flagged
// and keeps a zero trim.
module kudra_calibration (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        hold,
  input  logic [19:0] data_word,
  input  logic [19:0] edge_word,
  input  logic [6:0]  window,
  input  logic [3:0]  settle,
  output logic        done,
  output logic        rotate,
  output logic        downward,
  output logic [6:0]  trim_d0,
  output logic [6:0]  trim_e0,
  output logic [6:0]  trim_d1,
  output logic [6:0]  trim_e1,
  output logic [3:0]  flags
);

  typedef enum logic [2:0] {IDLE, PLACE, SETTLE, COUNT, RESULT, DIVIDE} step_t;

  localparam logic signed [6:0] TRIM_LOW  = -7'sd63;
  localparam logic signed [6:0] TRIM_HIGH = 7'sd63;

  // A turn is 64 codes plus one cycle at each of the four polarity flips,
  // which the slew limiter takes in cycles of their own.
  localparam logic [6:0]  TURN_WORDS   = 7'd68;
  localparam logic [9:0]  TURN_SAMPLES = 10'd680;
  localparam logic [9:0]  LOW_LIMIT    = 10'd68;
  localparam logic [9:0]  HIGH_LIMIT   = 10'd612;

  step_t              step;
  logic signed [6:0]  trim;
  logic [3:0]         wait_count;
  logic [6:0]         word_count;
  logic [3:0]         sampler_bits [4];
  logic [9:0]         ones [4];
  logic [16:0]        area [4];
  logic signed [6:0]  last_high [4];
  logic signed [6:0]  first_low [4];
  logic [3:0]         seen_high;
  logic [3:0]         seen_low;
  logic signed [6:0]  result [4];
  logic [1:0]         divided;
  logic [2:0]         quotient_bit;
  logic [5:0]         quotient;
  logic [16:0]        divisor;
  logic               quotient_one;
  logic [6:0]         half_way;
  logic               finished;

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

  // pass verdict of one sampler at the end of the sweep
  function automatic logic sweep_failed(input logic high, input logic low,
                                        input logic signed [6:0] high_code,
                                        input logic signed [6:0] low_code,
                                        input logic [6:0] limit);
    logic signed [7:0] span;
    span = 8'(low_code) - 8'(high_code);
    return !high || !low || span <= 0 || span > $signed({1'b0, limit}) ||
           high_code == TRIM_LOW || low_code == TRIM_HIGH;
  endfunction

  function automatic logic [6:0] sign_magnitude(input logic signed [6:0] value);
    return value < 0 ? {1'b1, 6'(-value)} : {1'b0, 6'(value)};
  endfunction

  // Shared divider: floor(area / TURN_SAMPLES), one quotient bit a cycle from
  // bit 6 down, worked on area[0] in place. The areas and results shift down
  // after each sampler, so no sampler is ever selected by index.
  assign divisor      = 17'(TURN_SAMPLES) << quotient_bit;
  assign quotient_one = area[0] >= divisor;
  assign half_way     = {quotient, quotient_one};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step         <= IDLE;
      trim         <= '0;
      downward     <= 1'b0;
      wait_count   <= '0;
      word_count   <= '0;
      seen_high    <= '0;
      seen_low     <= '0;
      flags        <= '0;
      divided      <= '0;
      quotient_bit <= '0;
      quotient     <= '0;
      finished     <= 1'b0;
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

        // the rotation reaches the words
        PLACE: begin
          if (wait_count == settle) begin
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
          for (int s = 0; s < 4; s++) ones[s] <= ones[s] + 10'(sampler_bits[s]);
          if (word_count == TURN_WORDS - 7'd1)
            step <= RESULT;
          else
            word_count <= word_count + 7'd1;
        end

        // one trim code done
        RESULT: begin
          for (int s = 0; s < 4; s++) begin
            area[s] <= area[s] + 17'(ones[s]);
            if (ones[s] > HIGH_LIMIT) begin
              seen_high[s] <= 1'b1;
              last_high[s] <= trim;
            end
            if (ones[s] < LOW_LIMIT && !seen_low[s]) begin
              seen_low[s]  <= 1'b1;
              first_low[s] <= trim;
            end
          end
          if (trim != TRIM_HIGH) begin
            trim     <= trim + 7'sd1;
            downward <= !downward;
            step     <= SETTLE;
          end else begin
            divided      <= '0;
            quotient_bit <= 3'd6;
            quotient     <= '0;
            step         <= DIVIDE;
          end
        end

        DIVIDE: begin
          if (quotient_one)
            area[0] <= area[0] - divisor;
          if (quotient_bit != 3'd0) begin
            quotient     <= half_way[5:0];
            quotient_bit <= quotient_bit - 3'd1;
          end else begin
            // next sampler; a quotient of 127 is one past the range
            for (int s = 0; s < 3; s++) begin
              area[s]   <= area[s+1];
              result[s] <= result[s+1];
            end
            result[3]    <= half_way == 7'd127 ? TRIM_HIGH : $signed(half_way - 7'd63);
            quotient     <= '0;
            quotient_bit <= 3'd6;
            divided      <= divided + 2'd1;
            if (divided == 2'd3) begin
              for (int s = 0; s < 4; s++)
                flags[s] <= sweep_failed(seen_high[s], seen_low[s], last_high[s], first_low[s], window);
              finished <= 1'b1;
              step     <= IDLE;
            end
          end
        end

        default: step <= IDLE;
      endcase

      if (abort && step != IDLE && !start)
        step <= IDLE;

      // A new sweep. Forced codes stop the turning and forced trims replace
      // the swept ones, so either holds the sweep at its first trim and no
      // trim is taken from it. Done stays asserted from the end of the last
      // sweep.
      if (start || (hold && step != IDLE && !abort)) begin
        step       <= PLACE;
        trim       <= TRIM_LOW;
        downward   <= 1'b0;
        wait_count <= '0;
        seen_high  <= '0;
        seen_low   <= '0;
        flags      <= '0;
        finished   <= 1'b0;
        for (int s = 0; s < 4; s++) begin
          area[s]   <= '0;
          result[s] <= '0;
        end
      end
    end
  end

  assign done   = finished;
  assign rotate = step != IDLE;

  // sweep trims while busy, results after, zero when flagged
  function automatic logic [6:0] trim_out(input logic sweeping, input logic flagged,
                                          input logic signed [6:0] sweep,
                                          input logic signed [6:0] found);
    return sign_magnitude(sweeping ? sweep : (flagged ? 7'sd0 : found));
  endfunction

  assign trim_d0 = trim_out(rotate, flags[0], trim, result[0]);
  assign trim_e0 = trim_out(rotate, flags[1], trim, result[1]);
  assign trim_d1 = trim_out(rotate, flags[2], trim, result[2]);
  assign trim_e1 = trim_out(rotate, flags[3], trim, result[3]);

endmodule
