// Out-of-service eye scan. It walks a grid of data phase offsets and data
// sampler threshold offsets, row by row, and counts PRBS errors at each point
// with the checker seeded at the locked centre. While a point is counted the
// loop's votes are held and only its frequency register moves the phase; after
// each point both offsets return to zero and the votes run again for
// relock_words before the point is reported. The scan then waits for next.
module kudra_eye_scan (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              next,
  input  logic              stop,
  input  logic              in_service,
  input  logic              interrupt,

  // grid
  input  logic signed [5:0] phase_start,
  input  logic [3:0]        phase_step,
  input  logic [6:0]        phase_count,
  input  logic signed [7:0] threshold_start,
  input  logic [3:0]        threshold_step,
  input  logic [6:0]        threshold_count,
  input  logic [11:0]       hold_words,
  input  logic [7:0]        intervals,
  input  logic [11:0]       relock_words,
  input  logic [3:0]        settle_words,

  // link
  input  logic [6:0]        base_trim_d0,
  input  logic [6:0]        base_trim_d1,
  input  logic              data_on_target,
  input  logic [5:0]        loop_code,
  input  logic              seeded,
  input  logic [4:0]        word_errors,
  output logic              active,
  output logic              hold_votes,
  output logic              reseed,
  output logic [5:0]        phase_offset,
  output logic signed [7:0] threshold_offset,

  // results
  output logic [3:0]        status,
  output logic              point_unreached,
  output logic              any_unreached,
  output logic [6:0]        phase_index,
  output logic [6:0]        threshold_index,
  output logic signed [5:0] point_phase,
  output logic signed [11:0] point_threshold,
  output logic [5:0]        point_code,
  // 255 intervals of 4095 words reach 20,884,500 errors
  output logic [24:0]       point_errors
);

  localparam logic [3:0] IDLE          = 4'd0;
  localparam logic [3:0] BUSY          = 4'd1;
  localparam logic [3:0] POINT_READY   = 4'd2;
  localparam logic [3:0] DONE          = 4'd3;
  localparam logic [3:0] SEED_REFUSED  = 4'd4;
  localparam logic [3:0] REFUSED       = 4'd5;
  localparam logic [3:0] STOPPED       = 4'd6;

  // A seed is retried on every word; this many all-zero words refuse it.
  localparam logic [4:0] SEED_WORDS = 5'd16;

  typedef enum logic [2:0] {WAIT, SEED, MOVE, SETTLE, COUNT, RETURN, RELOCK, READY} step_t;

  step_t              step;
  logic [11:0]        words;
  logic [7:0]         interval;
  logic               stopping;
  logic signed [7:0]  threshold_target;
  logic signed [8:0]  reach_d0;
  logic signed [8:0]  reach_d1;
  logic               reachable;
  logic               offsets_home;
  logic               offsets_placed;

  function automatic logic signed [8:0] signed_trim(input logic [6:0] trim);
    return trim[6] ? -9'(trim[5:0]) : 9'(trim[5:0]);
  endfunction

  // Every trim the point needs must lie within -63..63, or the point is
  // reported unreached and never counted.
  assign reach_d0  = signed_trim(base_trim_d0) + $signed(point_threshold[8:0]);
  assign reach_d1  = signed_trim(base_trim_d1) + $signed(point_threshold[8:0]);
  // A phase offset of half the period is a tie for the slew limiter, which
  // could take it out one way and back the other and slip the word by 2 UI.
  assign reachable = point_phase != -6'sd32 &&
                     point_threshold >= -12'sd126 && point_threshold <= 12'sd126 &&
                     reach_d0 >= -9'sd63 && reach_d0 <= 9'sd63 &&
                     reach_d1 >= -9'sd63 && reach_d1 <= 9'sd63;

  assign threshold_target = reachable && (step == MOVE || step == SETTLE || step == COUNT) ?
                            8'(point_threshold) : 8'sd0;
  assign offsets_home     = threshold_offset == 8'sd0 && phase_offset == 6'd0 && data_on_target;
  assign offsets_placed   = threshold_offset == threshold_target && data_on_target;

  // threshold offset, one trim code a cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      threshold_offset <= '0;
    else if (threshold_offset < threshold_target)
      threshold_offset <= threshold_offset + 8'sd1;
    else if (threshold_offset > threshold_target)
      threshold_offset <= threshold_offset - 8'sd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step            <= WAIT;
      status          <= IDLE;
      words           <= '0;
      interval        <= '0;
      stopping        <= 1'b0;
      hold_votes      <= 1'b0;
      reseed          <= 1'b0;
      phase_offset    <= '0;
      point_unreached <= 1'b0;
      any_unreached   <= 1'b0;
      phase_index     <= '0;
      threshold_index <= '0;
      point_phase     <= '0;
      point_threshold <= '0;
      point_errors    <= '0;
      point_code      <= '0;
    end else begin
      reseed <= 1'b0;

      case (step)
        WAIT: begin
          if (start) begin
            any_unreached   <= 1'b0;
            point_unreached <= 1'b0;
            phase_index     <= '0;
            threshold_index <= '0;
            point_phase     <= phase_start;
            point_threshold <= 12'(threshold_start);
            point_errors    <= '0;
            stopping        <= 1'b0;
            if (!in_service || interrupt || phase_count == '0 || threshold_count == '0 ||
                hold_words == '0 || intervals == '0)
              status <= REFUSED;
            else begin
              status <= BUSY;
              reseed <= 1'b1;
              words  <= '0;
              step   <= SEED;
            end
          end
        end

        // checker seeded at the locked centre, the loop still voting
        SEED: begin
          words <= words + 12'd1;
          if (seeded && words != '0) begin
            interval <= '0;
            step     <= MOVE;
          end else if (words == 12'(SEED_WORDS)) begin
            status <= SEED_REFUSED;
            step   <= WAIT;
          end
        end

        MOVE: begin
          point_errors    <= interval == '0 ? '0 : point_errors;
          point_unreached <= !reachable;
          if (!reachable) begin
            any_unreached <= 1'b1;
            status        <= POINT_READY;
            step          <= READY;
          end else begin
            hold_votes   <= 1'b1;
            phase_offset <= point_phase;
            words        <= '0;
            if (offsets_placed && phase_offset == point_phase)
              step <= SETTLE;
          end
        end

        // words sampled before the offsets arrived are still in flight
        SETTLE: begin
          words <= words + 12'd1;
          if (!offsets_placed)
            words <= '0;
          else if (words == 12'(settle_words)) begin
            words      <= '0;
            point_code <= loop_code;
            step       <= COUNT;
          end
        end

        COUNT: begin
          if (seeded && point_errors <= 25'h1ff_ffff - 25'(word_errors))
            point_errors <= point_errors + 25'(word_errors);
          else if (seeded)
            point_errors <= 25'h1ff_ffff;
          words <= words + 12'd1;
          if (words == hold_words - 12'd1) begin
            words        <= '0;
            phase_offset <= '0;
            step         <= RETURN;
          end
        end

        RETURN: begin
          words <= words + 12'd1;
          if (!offsets_home)
            words <= '0;
          else if (words == 12'(settle_words)) begin
            words      <= '0;
            hold_votes <= 1'b0;
            step       <= RELOCK;
          end
        end

        RELOCK: begin
          words <= words + 12'd1;
          if (words >= relock_words) begin
            words    <= '0;
            interval <= interval + 8'd1;
            if (stopping) begin
              status <= STOPPED;
              step   <= WAIT;
            end else if (interval + 8'd1 < intervals)
              step <= MOVE;
            else begin
              status <= POINT_READY;
              step   <= READY;
            end
          end
        end

        // link in service until the point has been read
        READY: begin
          if (next) begin
            interval <= '0;
            status   <= BUSY;
            step     <= MOVE;
            if (phase_index + 7'd1 < phase_count) begin
              phase_index <= phase_index + 7'd1;
              point_phase <= point_phase + 6'($signed({1'b0, phase_step}));
            end else if (threshold_index + 7'd1 < threshold_count) begin
              phase_index     <= '0;
              point_phase     <= phase_start;
              threshold_index <= threshold_index + 7'd1;
              point_threshold <= point_threshold + 12'($signed({1'b0, threshold_step}));
            end else begin
              status <= DONE;
              step   <= WAIT;
            end
          end
        end

        default: step <= WAIT;
      endcase

      // A stop while offsets are applied waits for them to come home and the
      // loop to relock; otherwise it ends the scan at once.
      if (stop && step != WAIT) begin
        if (step == SEED || step == READY || (step == MOVE && !hold_votes)) begin
          status <= STOPPED;
          step   <= WAIT;
        end else begin
          stopping <= 1'b1;
          if (step == MOVE || step == SETTLE || step == COUNT) begin
            words        <= '0;
            phase_offset <= '0;
            step         <= RETURN;
          end
        end
      end

      // the link left service or lost lock, or a write took the checker or
      // the codes and trims from under the scan
      if ((!in_service || interrupt) && step != WAIT) begin
        hold_votes   <= 1'b0;
        phase_offset <= '0;
        status       <= STOPPED;
        step         <= WAIT;
      end
    end
  end

  assign active = step != WAIT;

endmodule
