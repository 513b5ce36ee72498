// Register file on the core clock. A read returns its data two cycles after the
// strobe. Reading or writing an address outside the map, writing a read-only
// register, or writing a lock window above 2^9 words raises error for that one
// cycle and changes nothing. A read of PRBS_WORDS_LOW takes a copy of the
// word count's high bits and of the error count, which PRBS_WORDS_HIGH and
// PRBS_ERRORS then return, so the three reads never tear.
module kudra_registers (
  input  logic        clk,
  input  logic        rst_n,

  // bus
  input  logic [7:0]  address,
  input  logic [31:0] write_data,
  input  logic        write,
  input  logic        read,
  output logic [31:0] read_data,
  output logic        error,

  // control
  output logic        enable,
  output logic        restart,
  output logic        force_codes,
  output logic        force_trims,
  output logic        prbs_loopback,
  output logic        inject_error,
  output logic        prbs_clear,
  output logic [3:0]  kp_shift,
  output logic [3:0]  ki_shift,
  output logic [5:0]  edge_offset,
  output logic [5:0]  start_code,
  output logic [5:0]  forced_data_code,
  output logic [5:0]  forced_edge_code,
  output logic [27:0] forced_trims,
  output logic [6:0]  cal_window,
  output logic [3:0]  cal_settle_words,
  output logic [3:0]  lock_window_log2,
  output logic [7:0]  sync_words,
  output logic        lock_without_prbs,
  output logic [11:0] bias_settle,
  output logic [11:0] cal_settle,
  output logic [11:0] coupling_settle,
  output logic [15:0] limit_reset,
  output logic [15:0] limit_bias,
  output logic [15:0] limit_cal_settle,
  output logic [15:0] limit_calibrate,
  output logic [15:0] limit_coupling,
  output logic [15:0] limit_acquire,
  output logic [15:0] limit_lock,
  output logic        scan_start,
  output logic        scan_next,
  output logic        scan_stop,
  output logic [5:0]  scan_phase_start,
  output logic [3:0]  scan_phase_step,
  output logic [6:0]  scan_phase_count,
  output logic [7:0]  scan_threshold_start,
  output logic [3:0]  scan_threshold_step,
  output logic [6:0]  scan_threshold_count,
  output logic [11:0] scan_hold_words,
  output logic [7:0]  scan_intervals,
  output logic [11:0] scan_relock_words,

  // status
  input  logic [3:0]  state,
  input  logic [3:0]  timeout_state,
  input  logic [3:0]  lock_losses,
  input  logic        locked,
  input  logic        calibrated,
  input  logic        prbs_seeded,
  input  logic        seed_refused,
  input  logic [3:0]  cal_flags,
  input  logic [5:0]  data_code,
  input  logic [5:0]  edge_code,
  input  logic [5:0]  pid_code,
  input  logic [5:0]  pie_code,
  input  logic [27:0] trims,
  input  logic signed [18:0] freq,
  input  logic [31:0] prbs_errors,
  input  logic [43:0] prbs_words,
  input  logic [3:0]  scan_status,
  input  logic        scan_point_unreached,
  input  logic        scan_any_unreached,
  input  logic [6:0]  scan_phase_index,
  input  logic [6:0]  scan_threshold_index,
  input  logic [5:0]  scan_point_phase,
  input  logic [11:0] scan_point_threshold,
  input  logic [24:0] scan_point_errors,
  input  logic [5:0]  scan_point_code
);

  // The bus is taken into a register before it is decoded, so the decode and
  // the read multiplexer have a whole core period whatever the host's delay.
  logic [7:0]  bus_address;
  // bit 31 belongs to no field
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] bus_write_data;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        bus_write;
  logic        bus_read;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bus_address    <= '0;
      bus_write_data <= '0;
      bus_write      <= 1'b0;
      bus_read       <= 1'b0;
    end else begin
      bus_address    <= address;
      bus_write_data <= write_data;
      bus_write      <= write;
      bus_read       <= read;
    end
  end

  // map
  localparam logic [7:0] CONTROL         = 8'h00;
  localparam logic [7:0] STATUS          = 8'h01;
  localparam logic [7:0] LOOP            = 8'h02;
  localparam logic [7:0] FORCED_CODES    = 8'h03;
  localparam logic [7:0] FORCED_TRIMS    = 8'h04;
  localparam logic [7:0] CAL_CONFIG      = 8'h05;
  localparam logic [7:0] LOCK_CONFIG     = 8'h06;
  localparam logic [7:0] BIAS_SETTLE     = 8'h08;
  localparam logic [7:0] CAL_SETTLE      = 8'h09;
  localparam logic [7:0] COUPLING_SETTLE = 8'h0a;
  localparam logic [7:0] LIMIT_RESET     = 8'h11;
  localparam logic [7:0] LIMIT_BIAS      = 8'h12;
  localparam logic [7:0] LIMIT_CAL       = 8'h13;
  localparam logic [7:0] LIMIT_CALIBRATE = 8'h14;
  localparam logic [7:0] LIMIT_COUPLING  = 8'h15;
  localparam logic [7:0] LIMIT_ACQUIRE   = 8'h16;
  localparam logic [7:0] LIMIT_LOCK      = 8'h17;
  localparam logic [7:0] CODES           = 8'h20;
  localparam logic [7:0] TRIMS           = 8'h21;
  localparam logic [7:0] FREQUENCY       = 8'h22;
  localparam logic [7:0] PRBS_ERRORS     = 8'h23;
  localparam logic [7:0] PRBS_WORDS_LOW  = 8'h24;
  localparam logic [7:0] PRBS_WORDS_HIGH = 8'h25;
  localparam logic [7:0] SCAN_CONTROL    = 8'h40;
  localparam logic [7:0] SCAN_PHASE      = 8'h41;
  localparam logic [7:0] SCAN_THRESHOLD  = 8'h42;
  localparam logic [7:0] SCAN_HOLD       = 8'h43;
  localparam logic [7:0] SCAN_RELOCK     = 8'h44;
  localparam logic [7:0] SCAN_STATUS     = 8'h48;
  localparam logic [7:0] SCAN_POINT      = 8'h49;
  localparam logic [7:0] SCAN_ERRORS     = 8'h4a;
  localparam logic [7:0] SCAN_OFFSETS    = 8'h4b;

  // Each field keeps only its own bits, and the bits above read as zero.
  logic [6:0]  control;
  logic [2:0]  scan_control;
  logic [3:0][6:0] forced_trim;
  logic [11:0] settles [3];
  logic [15:0] limits [7];

  logic [11:0] words_high_copy;
  logic [31:0] errors_copy;

  logic [31:0] value;
  logic        mapped;
  logic        writable;

  always_comb begin
    value    = '0;
    mapped   = 1'b1;
    writable = 1'b1;
    case (bus_address)
      CONTROL:         value = {25'd0, control};
      STATUS:          begin
                         value = {8'd0, lock_losses, cal_flags, 3'd0, seed_refused, prbs_seeded, calibrated,
                                  locked, timeout_state != 4'd0, timeout_state, state};
                         writable = 1'b0;
                       end
      LOOP:            value = {10'd0, start_code, 2'd0, edge_offset, ki_shift, kp_shift};
      FORCED_CODES:    value = {18'd0, forced_edge_code, 2'd0, forced_data_code};
      FORCED_TRIMS:    value = {1'b0, forced_trim[3], 1'b0, forced_trim[2], 1'b0, forced_trim[1], 1'b0, forced_trim[0]};
      CAL_CONFIG:      value = {16'd0, cal_settle_words, 5'd0, cal_window};
      // Two windows must fit in ACQUIRE's largest time-out, and above 2^9
      // words a one-UI slip no longer unbalances a window.
      LOCK_CONFIG:     begin
                         value = {15'd0, lock_without_prbs, sync_words, 4'd0, lock_window_log2};
                         writable = bus_write_data[3:0] <= 4'd9;
                       end
      BIAS_SETTLE:     value = {20'd0, settles[0]};
      CAL_SETTLE:      value = {20'd0, settles[1]};
      COUPLING_SETTLE: value = {20'd0, settles[2]};
      LIMIT_RESET:     value = {16'd0, limits[0]};
      LIMIT_BIAS:      value = {16'd0, limits[1]};
      LIMIT_CAL:       value = {16'd0, limits[2]};
      LIMIT_CALIBRATE: value = {16'd0, limits[3]};
      LIMIT_COUPLING:  value = {16'd0, limits[4]};
      LIMIT_ACQUIRE:   value = {16'd0, limits[5]};
      LIMIT_LOCK:      value = {16'd0, limits[6]};
      CODES:           begin
                         value = {2'd0, pie_code, 2'd0, pid_code, 2'd0, edge_code, 2'd0, data_code};
                         writable = 1'b0;
                       end
      TRIMS:           begin
                         value = {1'b0, trims[27:21], 1'b0, trims[20:14], 1'b0, trims[13:7], 1'b0, trims[6:0]};
                         writable = 1'b0;
                       end
      FREQUENCY:       begin value = 32'(freq); writable = 1'b0; end
      PRBS_ERRORS:     begin value = errors_copy; writable = 1'b0; end
      PRBS_WORDS_LOW:  begin value = prbs_words[31:0]; writable = 1'b0; end
      PRBS_WORDS_HIGH: begin value = {20'd0, words_high_copy}; writable = 1'b0; end
      SCAN_CONTROL:    value = '0;
      SCAN_PHASE:      value = {9'd0, scan_phase_count, 4'd0, scan_phase_step, 2'd0, scan_phase_start};
      SCAN_THRESHOLD:  value = {9'd0, scan_threshold_count, 4'd0, scan_threshold_step, scan_threshold_start};
      SCAN_HOLD:       value = {8'd0, scan_intervals, 4'd0, scan_hold_words};
      SCAN_RELOCK:     value = {20'd0, scan_relock_words};
      SCAN_STATUS:     begin
                         value = {26'd0, scan_any_unreached, scan_point_unreached, scan_status};
                         writable = 1'b0;
                       end
      SCAN_POINT:      begin
                         value = {10'd0, scan_point_code, 1'b0, scan_threshold_index, 1'b0, scan_phase_index};
                         writable = 1'b0;
                       end
      SCAN_ERRORS:     begin value = {7'd0, scan_point_errors}; writable = 1'b0; end
      // point offsets, each sign-extended to 16 bits
      SCAN_OFFSETS:    begin
                         value = {{4{scan_point_threshold[11]}}, scan_point_threshold,
                                  {10{scan_point_phase[5]}}, scan_point_phase};
                         writable = 1'b0;
                       end
      default:         begin mapped = 1'b0; writable = 1'b0; end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control              <= 7'h01;
      kp_shift             <= 4'd5;
      ki_shift             <= 4'd13;
      edge_offset          <= 6'd16;
      start_code           <= 6'd0;
      forced_data_code     <= 6'd0;
      forced_edge_code     <= 6'd16;
      forced_trim          <= '0;
      cal_window           <= 7'd12;
      cal_settle_words     <= 4'd4;
      lock_window_log2     <= 4'd8;
      sync_words           <= 8'd16;
      lock_without_prbs    <= 1'b0;
      settles[0]           <= 12'd1000;
      settles[1]           <= 12'd100;
      settles[2]           <= 12'd100;
      limits[0]            <= 16'd1000;
      limits[1]            <= 16'd5000;
      limits[2]            <= 16'd1000;
      limits[3]            <= 16'd20000;
      limits[4]            <= 16'd1000;
      limits[5]            <= 16'd50000;
      limits[6]            <= 16'd5000;
      scan_control         <= '0;
      scan_phase_start     <= 6'h30;
      scan_phase_step      <= 4'd1;
      scan_phase_count     <= 7'd33;
      scan_threshold_start <= 8'hc0;
      scan_threshold_step  <= 4'd8;
      scan_threshold_count <= 7'd17;
      // The frequency register stays within 181 units (2^-16 code a word) of
      // the true offset at +-200 ppm, so 128 held words move the phase by at
      // most 128 * 181 / 65536 = 0.35 code. Two intervals keep 5120 bits a point.
      scan_hold_words      <= 12'd128;
      scan_intervals       <= 8'd2;
      scan_relock_words    <= 12'd64;
      read_data            <= '0;
      error                <= 1'b0;
      words_high_copy      <= '0;
      errors_copy          <= '0;
    end else begin
      // pulses last one cycle
      control[1] <= 1'b0;
      control[5] <= 1'b0;
      control[6] <= 1'b0;
      scan_control <= '0;

      error <= (bus_read || bus_write) && (!mapped || (bus_write && !writable));
      if (bus_read)
        read_data <= mapped ? value : '0;

      if (bus_read && bus_address == PRBS_WORDS_LOW) begin
        words_high_copy <= prbs_words[43:32];
        errors_copy     <= prbs_errors;
      end

      if (bus_write && writable) begin
        case (bus_address)
          CONTROL:         control <= bus_write_data[6:0];
          LOOP:            begin
                             kp_shift    <= bus_write_data[3:0];
                             ki_shift    <= bus_write_data[7:4];
                             edge_offset <= bus_write_data[13:8];
                             start_code  <= bus_write_data[21:16];
                           end
          FORCED_CODES:    begin
                             forced_data_code <= bus_write_data[5:0];
                             forced_edge_code <= bus_write_data[13:8];
                           end
          FORCED_TRIMS:    begin
                             forced_trim[0] <= bus_write_data[6:0];
                             forced_trim[1] <= bus_write_data[14:8];
                             forced_trim[2] <= bus_write_data[22:16];
                             forced_trim[3] <= bus_write_data[30:24];
                           end
          CAL_CONFIG:      begin
                             cal_window       <= bus_write_data[6:0];
                             cal_settle_words <= bus_write_data[15:12];
                           end
          LOCK_CONFIG:     begin
                             lock_window_log2 <= bus_write_data[3:0];
                             sync_words       <= bus_write_data[15:8];
                             lock_without_prbs <= bus_write_data[16];
                           end
          BIAS_SETTLE:     settles[0] <= bus_write_data[11:0];
          CAL_SETTLE:      settles[1] <= bus_write_data[11:0];
          COUPLING_SETTLE: settles[2] <= bus_write_data[11:0];
          LIMIT_RESET:     limits[0]  <= bus_write_data[15:0];
          LIMIT_BIAS:      limits[1]  <= bus_write_data[15:0];
          LIMIT_CAL:       limits[2]  <= bus_write_data[15:0];
          LIMIT_CALIBRATE: limits[3]  <= bus_write_data[15:0];
          LIMIT_COUPLING:  limits[4]  <= bus_write_data[15:0];
          LIMIT_ACQUIRE:   limits[5]  <= bus_write_data[15:0];
          LIMIT_LOCK:      limits[6]  <= bus_write_data[15:0];
          SCAN_CONTROL:    scan_control <= bus_write_data[2:0];
          SCAN_PHASE:      begin
                             scan_phase_start <= bus_write_data[5:0];
                             scan_phase_step  <= bus_write_data[11:8];
                             scan_phase_count <= bus_write_data[22:16];
                           end
          SCAN_THRESHOLD:  begin
                             scan_threshold_start <= bus_write_data[7:0];
                             scan_threshold_step  <= bus_write_data[11:8];
                             scan_threshold_count <= bus_write_data[22:16];
                           end
          SCAN_HOLD:       begin
                             scan_hold_words <= bus_write_data[11:0];
                             scan_intervals  <= bus_write_data[23:16];
                           end
          SCAN_RELOCK:     scan_relock_words <= bus_write_data[11:0];
          default: ;
        endcase
      end
    end
  end

  assign enable           = control[0];
  assign restart          = control[1];
  assign force_codes      = control[2];
  assign force_trims      = control[3];
  assign prbs_loopback    = control[4];
  assign inject_error     = control[5];
  assign prbs_clear       = control[6];
  assign forced_trims     = forced_trim;
  assign bias_settle      = settles[0];
  assign cal_settle       = settles[1];
  assign coupling_settle  = settles[2];
  assign limit_reset      = limits[0];
  assign limit_bias       = limits[1];
  assign limit_cal_settle = limits[2];
  assign limit_calibrate  = limits[3];
  assign limit_coupling   = limits[4];
  assign limit_acquire    = limits[5];
  assign limit_lock       = limits[6];
  assign scan_start       = scan_control[0];
  assign scan_next        = scan_control[1];
  assign scan_stop        = scan_control[2];

endmodule
