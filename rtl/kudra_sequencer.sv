// Start-up sequencer. From reset it walks the interpolators to the start
// codes, lets the bias settle until the data samplers' words toggle, asserts
// CAL and calibrates, releases CAL and waits for the coupling capacitors, then
// runs the loop until it locks and the PRBS checker has run error-free for
// sync_words words (or on lock alone with lock_without_prbs). Every state up to service has its own time-out; one that
// expires stops the sequence in FAULT with its state as the time-out code,
// until a restart. A loss of lock in service starts a fresh acquisition and
// counts one in lock_losses, which a restart or count_clear clears. Releasing
// forced codes in service counts as such a loss, because the far end may have
// slipped whole bits against the held clock.
module kudra_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        restart,
  input  logic        count_clear,
  input  logic        codes_forced,
  input  logic        codes_settled,
  input  logic [19:0] data_word,
  input  logic        calibration_done,
  input  logic        locked,
  input  logic        prbs_seeded,
  input  logic [4:0]  word_errors,
  input  logic [15:0] bias_settle,
  input  logic [15:0] cal_settle,
  input  logic [15:0] coupling_settle,
  input  logic [7:0]  sync_words,
  input  logic        lock_without_prbs,
  input  logic [15:0] limit_reset,
  input  logic [15:0] limit_bias,
  input  logic [15:0] limit_cal_settle,
  input  logic [15:0] limit_calibrate,
  input  logic [15:0] limit_coupling,
  input  logic [15:0] limit_acquire,
  input  logic [15:0] limit_lock,
  output logic [3:0]  state,
  output logic [3:0]  timeout_state,
  output logic [3:0]  lock_losses,
  output logic        cal,
  output logic        loop_load,
  output logic        calibration_start,
  output logic        lock_enable,
  output logic        prbs_reseed,
  output logic        prbs_clear,
  output logic        prbs_count
);

  localparam logic [3:0] IDLE       = 4'd0;
  localparam logic [3:0] RESET      = 4'd1;
  localparam logic [3:0] BIAS       = 4'd2;
  localparam logic [3:0] CAL_SETTLE = 4'd3;
  localparam logic [3:0] CALIBRATE  = 4'd4;
  localparam logic [3:0] COUPLING   = 4'd5;
  localparam logic [3:0] ACQUIRE    = 4'd6;
  localparam logic [3:0] LOCK       = 4'd7;
  localparam logic [3:0] SERVICE    = 4'd8;
  localparam logic [3:0] FAULT      = 4'd15;

  logic [15:0] cycles;
  logic [15:0] limit;
  logic        condition;
  logic [3:0]  next_state;
  logic        seen_one;
  logic        seen_zero;
  logic [7:0]  clean_words;
  logic        codes_were_forced;
  logic        codes_released;

  assign codes_released = codes_were_forced && !codes_forced;

  always_comb begin
    case (state)
      RESET:      limit = limit_reset;
      BIAS:       limit = limit_bias;
      CAL_SETTLE: limit = limit_cal_settle;
      CALIBRATE:  limit = limit_calibrate;
      COUPLING:   limit = limit_coupling;
      ACQUIRE:    limit = limit_acquire;
      LOCK:       limit = limit_lock;
      default:    limit = '1;
    endcase
  end

  // what each state waits for
  always_comb begin
    case (state)
      RESET:      condition = codes_settled;
      BIAS:       condition = cycles >= bias_settle && seen_one && seen_zero;
      CAL_SETTLE: condition = cycles >= cal_settle;
      CALIBRATE:  condition = calibration_done && cycles != '0;
      COUPLING:   condition = cycles >= coupling_settle;
      ACQUIRE:    condition = locked;
      // traffic other than PRBS7 can pass on lock alone
      LOCK:       condition = lock_without_prbs ||
                              (prbs_seeded && word_errors == '0 && clean_words == sync_words - 8'd1);
      default:    condition = 1'b0;
    endcase
  end

  always_comb begin
    next_state = state;
    if (restart)
      next_state = RESET;
    else if (!enable)
      next_state = IDLE;
    else if (state == IDLE)
      next_state = RESET;
    else if (state == SERVICE)
      next_state = locked && !codes_released ? SERVICE : ACQUIRE;
    else if (state == FAULT)
      next_state = state;
    else if (condition)
      next_state = state + 4'd1;
    else if (cycles >= limit)
      next_state = FAULT;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      timeout_state <= '0;
      lock_losses   <= '0;
      cycles        <= '0;
      seen_one      <= '0;
      seen_zero     <= '0;
      clean_words   <= '0;
      codes_were_forced <= 1'b0;
    end else begin
      state <= next_state;
      codes_were_forced <= codes_forced;
      if (next_state != state || restart)
        cycles <= '0;
      else if (cycles != '1)
        cycles <= cycles + 16'd1;

      if (next_state == FAULT && state != FAULT)
        timeout_state <= state;
      else if (next_state == RESET)
        timeout_state <= '0;

      // saturating
      if (restart || count_clear)
        lock_losses <= '0;
      else if (state == SERVICE && next_state == ACQUIRE && lock_losses != '1)
        lock_losses <= lock_losses + 4'd1;

      // Data activity once the bias has had its time. One sampler offset
      // beyond the trim's reach must not stop the sequence here, so any data
      // bit will do; calibration flags that sampler later.
      if (state != BIAS || cycles < bias_settle) begin
        seen_one  <= 1'b0;
        seen_zero <= 1'b0;
      end else begin
        seen_one  <= seen_one || data_word != '0;
        seen_zero <= seen_zero || data_word != '1;
      end

      // error-free words since the last seed
      if (state != LOCK || !prbs_seeded || word_errors != '0)
        clean_words <= '0;
      else
        clean_words <= clean_words + 8'd1;
    end
  end

  assign cal               = state == CAL_SETTLE || state == CALIBRATE;
  assign loop_load         = state < ACQUIRE || state == FAULT;
  assign calibration_start = state == CAL_SETTLE && next_state == CALIBRATE;
  // A release of forced codes finds the detector frozen with locked still
  // set, so it starts afresh for ACQUIRE.
  assign lock_enable       = (state == ACQUIRE || state == LOCK || state == SERVICE) &&
                             !(state == SERVICE && codes_released);
  assign prbs_reseed       = (state != LOCK && next_state == LOCK) ||
                             (state == LOCK && prbs_seeded && word_errors != '0);
  assign prbs_clear        = state != SERVICE && next_state == SERVICE;
  assign prbs_count        = state == SERVICE;

endmodule
