`timescale 1ns/1ps
// kudra_logic closed around a version-2 loop table: start-up, calibration,
// tracking, time-outs, PRBS checker, registers and the reset test
module tb_logic;
  import tb_kudra_pkg::*;

  localparam int CYCLES  = 127;
  localparam int LATENCY = 2;

  // register map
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
  localparam logic [7:0] LIMIT_BASE      = 8'h10;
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

  // eye scan status codes
  localparam int SCAN_BUSY         = 1;
  localparam int SCAN_POINT_READY  = 2;
  localparam int SCAN_DONE         = 3;
  localparam int SCAN_SEED_REFUSED = 4;
  localparam int SCAN_REFUSED      = 5;

  localparam int CALIBRATE = 4;
  localparam int COUPLING  = 5;
  localparam int ACQUIRE   = 6;
  localparam int LOCK      = 7;
  localparam int SERVICE   = 8;
  localparam int FAULT     = 15;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  task automatic finish();
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_logic failed");
    $finish;
  endtask

  task automatic give_up(input string why);
    failed++;
    $display("FAIL: %s", why);
    finish();
  endtask

  // Table, converted by tb/logic.tcl: sampler s at code c in cycle m is
  // prbs_value[(64 * s + c) * 127 + m], in 0.1 mV
  int  prbs_value [64 * 4 * CYCLES];
  int  alt_value [64 * 4];
  real lsb_mv [4];
  real offset_mv [4];
  real mismatch_mv [4];
  real cal_leak;
  real noise_mv;
  real trim_centre_ratio = 1.0;

  // Threshold shift of a signed trim. Below a centre ratio of 1 the step is
  // that share of the mean step at code 0 and grows towards the ends, with the
  // reach at code 63 unchanged.
  function automatic real trim_mv(int sampler, int trim);
    real magnitude;
    magnitude = trim < 0 ? -trim : trim;
    return lsb_mv[sampler] * trim * (trim_centre_ratio + (1.0 - trim_centre_ratio) * magnitude / 63.0);
  endfunction

  task automatic read_bench_table(input string path);
    int fd, count, value;
    fd = $fopen(path, "r");
    if (fd == 0) give_up($sformatf("cannot open converted table %s", path));
    for (int s = 0; s < 4; s++)
      if ($fscanf(fd, "%f %f", lsb_mv[s], offset_mv[s]) != 2) give_up("converted table: sampler figures");
    if ($fscanf(fd, "%f %f", cal_leak, noise_mv) != 2) give_up("converted table: leak and noise");
    for (int i = 0; i < 64 * 4 * CYCLES; i++) begin
      if ($fscanf(fd, "%d", value) != 1) give_up("converted table: prbs values");
      prbs_value[i] = value;
    end
    for (int i = 0; i < 64 * 4; i++) begin
      if ($fscanf(fd, "%d", value) != 1) give_up("converted table: 1010 values");
      alt_value[i] = value;
    end
    if ($fscanf(fd, "%d", value) == 1) give_up("converted table: values left over");
    $fclose(fd);
  endtask

  // DUT
  logic        clk200 = 1'b0;
  logic        rst_n;
  logic [9:0]  data_in = '0;
  logic [9:0]  edge_in = '0;
  logic        cal;
  logic [1:0]  pid_pol, pie_pol;
  logic [15:0] pid_wt, pie_wt;
  logic [6:0]  trim_d0, trim_e0, trim_d1, trim_e1;
  logic        clk_core;
  logic [7:0]  reg_address = '0;
  logic [31:0] reg_write_data = '0;
  logic        reg_write = 1'b0;
  logic        reg_read = 1'b0;
  logic [31:0] reg_read_data;
  logic        reg_error;

  always #2.5 clk200 = ~clk200;

  kudra_logic dut (
    .clk200, .rst_n, .data_in, .edge_in, .cal, .pid_pol, .pid_wt, .pie_pol, .pie_wt,
    .trim_d0, .trim_e0, .trim_d1, .trim_e1, .clk_core,
    .reg_address, .reg_write_data, .reg_write, .reg_read, .reg_read_data, .reg_error
  );

  tb_slew_monitor data_monitor (.clk(clk_core), .rst_n, .target(dut.cdr.data_target), .pol(pid_pol), .wt(pid_wt));
  tb_slew_monitor edge_monitor (.clk(clk_core), .rst_n, .target(dut.cdr.edge_target), .pol(pie_pol), .wt(pie_wt));

  function automatic int trim_value(logic [6:0] trim);
    return trim[6] ? -int'(trim[5:0]) : int'(trim[5:0]);
  endfunction

  // Behavioural AFE
  bit    afe_dead = 0;          // DATA and EDGE held at zero
  bit    cal_stuck = 0;         // CAL never reaches the front end
  bit    cal_alternating = 0;   // far end sends 1010 while CAL is asserted
  bit    service_alternating = 0;
  real   leak_scale = 1.0;
  real   drift_rate = 0.0;      // codes a 1 GHz cycle
  real   drift = 0.0;
  int    noise_seed = 1;
  int    flip_bits = 0;         // data bits still to invert, one a word
  bit    garble_after_calibration = 0; // one data bit of every ten inverted from ACQUIRE on
  int    bad_controls = 0;
  longint word = 0;
  int    data_phase = 0;
  int    last_data_code = 0;
  int    data_pipe [LATENCY];
  int    edge_pipe [LATENCY];
  int    trim_pipe [LATENCY][4];
  bit    cal_pipe [LATENCY];

  // The bench's front end and far end restart with rst_n. The reset-offset
  // case restarts them on the logic's own synchronised release instead, so
  // that every offset meets the same stream and the same noise.
  bit   afe_follows_logic = 0;
  logic afe_rst_n;

  assign afe_rst_n = afe_follows_logic ? dut.reset_n : rst_n;

  always @(negedge clk200 or negedge afe_rst_n) begin
    int     data_now, edge_now, edge_relative, code, next_code, sampler;
    longint whole, cycle, next_cycle;
    real    position, phase_in_cycle, fraction, low, high, value, threshold;
    bit     sample, cal_now, alternating;
    logic [9:0] data_bits, edge_bits;
    if (!afe_rst_n) begin
      word = 0;
      data_phase = 0;
      last_data_code = 0;
      for (int i = 0; i < LATENCY; i++) begin
        data_pipe[i] = 0;
        edge_pipe[i] = 16;
        cal_pipe[i]  = 0;
        for (int s = 0; s < 4; s++) trim_pipe[i][s] = 0;
      end
      data_in <= '0;
      edge_in <= '0;
    end else begin
      data_now = phase_code(pid_pol, pid_wt);
      edge_now = phase_code(pie_pol, pie_wt);
      if (data_now < 0 || edge_now < 0) begin
        bad_controls++;
        data_now = last_data_code;
        edge_now = (last_data_code + 16) % 64;
      end
      data_phase     = data_phase + wrap_signed(data_now, last_data_code);
      last_data_code = data_now;
      edge_relative  = (edge_now - data_now + 64) % 64;

      for (int i = LATENCY - 1; i > 0; i--) begin
        data_pipe[i] = data_pipe[i-1];
        edge_pipe[i] = edge_pipe[i-1];
        cal_pipe[i]  = cal_pipe[i-1];
        for (int s = 0; s < 4; s++) trim_pipe[i][s] = trim_pipe[i-1][s];
      end
      data_pipe[0] = data_phase;
      edge_pipe[0] = data_phase + edge_relative;
      cal_pipe[0]  = cal && !cal_stuck;
      trim_pipe[0][0] = trim_value(trim_d0);
      trim_pipe[0][1] = trim_value(trim_e0);
      trim_pipe[0][2] = trim_value(trim_d1);
      trim_pipe[0][3] = trim_value(trim_e1);
      cal_now     = cal_pipe[LATENCY-1];
      alternating = cal_now ? cal_alternating : service_alternating;

      // Samples of each 1 GHz cycle, interpolated between the two codes
      // around the position and wrapped into the next or previous cycle.
      for (int i = 0; i < 5; i++) begin
        drift = drift + drift_rate;
        for (int side = 0; side < 2; side++) begin
          position = (side == 0 ? data_pipe[LATENCY-1] : edge_pipe[LATENCY-1]) + drift;
          whole    = longint'($floor(position / 64.0));
          phase_in_cycle = position - 64.0 * whole;
          code     = int'($floor(phase_in_cycle));
          fraction = phase_in_cycle - code;
          if (code > 63) begin
            code = 63;
            fraction = 1.0;
          end
          next_code = code + 1;
          cycle     = (5 * word + i + whole) % CYCLES;
          if (cycle < 0) cycle += CYCLES;
          next_cycle = cycle;
          if (next_code == 64) begin
            next_code  = 0;
            next_cycle = (cycle + 1) % CYCLES;
          end
          for (int half = 0; half < 2; half++) begin
            sampler = 2 * half + side;
            if (alternating) begin
              low  = alt_value[64 * sampler + code];
              high = alt_value[64 * sampler + next_code];
            end else begin
              low  = prbs_value[(64 * sampler + code) * CYCLES + cycle];
              high = prbs_value[(64 * sampler + next_code) * CYCLES + next_cycle];
            end
            value = 0.1 * ((1.0 - fraction) * low + fraction * high);
            if (cal_now) value = value * cal_leak * leak_scale;
            threshold = offset_mv[sampler] + mismatch_mv[sampler] + trim_mv(sampler, trim_pipe[LATENCY-1][sampler]);
            sample = value + noise_mv * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 > threshold;
            if (side == 0) data_bits[2*i+half] = sample;
            else edge_bits[2*i+half] = sample;
          end
        end
      end
      if (garble_after_calibration && dut.state >= 4'd6)
        data_bits[3] = !data_bits[3];
      if (flip_bits > 0) begin
        data_bits[3] = !data_bits[3];
        flip_bits--;
      end
      if (afe_dead) begin
        data_bits = '0;
        edge_bits = '0;
      end
      data_in <= #0.3 data_bits;
      edge_in <= #0.3 edge_bits;
      word++;
    end
  end

  // Table value of a sampler at an unwrapped position in cycle m, in mV
  function automatic real table_value(int sampler, longint cycle, real position);
    longint whole, at, next_at;
    real    fraction, place;
    int     code, next_code;
    whole    = longint'($floor(position / 64.0));
    place    = position - 64.0 * whole;
    code     = int'($floor(place));
    fraction = place - code;
    if (code > 63) begin
      code = 63;
      fraction = 1.0;
    end
    next_code = code + 1;
    at = (cycle + whole) % CYCLES;
    if (at < 0) at += CYCLES;
    next_at = at;
    if (next_code == 64) begin
      next_code = 0;
      next_at = (at + 1) % CYCLES;
    end
    return 0.1 * ((1.0 - fraction) * prbs_value[(64 * sampler + code) * CYCLES + int'(at)] +
                  fraction * prbs_value[(64 * sampler + next_code) * CYCLES + int'(next_at)]);
  endfunction

  // Share of rising transitions whose edge sample reads late, with the edge
  // samplers at position edge_position and the data samplers edge_relative
  // codes earlier, at the trims in use
  function automatic real late_share(real edge_position, int edge_relative);
    real data_position, late, rising, first, second, edge_value;
    real threshold [4];
    int  trims [4];
    trims[0] = trim_value(trim_d0);
    trims[1] = trim_value(trim_e0);
    trims[2] = trim_value(trim_d1);
    trims[3] = trim_value(trim_e1);
    for (int s = 0; s < 4; s++)
      threshold[s] = offset_mv[s] + mismatch_mv[s] + trim_mv(s, trims[s]);
    data_position = edge_position - edge_relative;
    late = 0.0;
    rising = 0.0;
    for (int m = 0; m < CYCLES; m++) begin
      for (int half = 0; half < 2; half++) begin
        // D0 to D1 of cycle m across E0, or D1 of m to D0 of m+1 across E1
        first  = table_value(half == 0 ? 0 : 2, m, data_position) - threshold[half == 0 ? 0 : 2];
        second = half == 0 ? table_value(2, m, data_position) - threshold[2]
                           : table_value(0, m + 1, data_position) - threshold[0];
        if (first < 0.0 && second > 0.0) begin
          edge_value = table_value(half == 0 ? 1 : 3, m, edge_position) - threshold[half == 0 ? 1 : 3];
          rising += 1.0;
          if (noise_mv > 0.0) late += normal_cdf(edge_value / noise_mv);
          else if (edge_value > 0.0) late += 1.0;
        end
      end
    end
    return rising > 0.0 ? late / rising : 0.5;
  endfunction

  // Data position at which the edge votes balance, searched within two codes
  // of a guess, by sixteenths of a code
  function automatic real balanced_position(real guess, int edge_relative);
    real position, share, last_position, last_share;
    last_position = guess + edge_relative - 2.0;
    last_share = late_share(last_position, edge_relative);
    for (int step = 1; step <= 64; step++) begin
      position = guess + edge_relative - 2.0 + step / 16.0;
      share = late_share(position, edge_relative);
      if (last_share < 0.5 && share >= 0.5)
        return last_position + (position - last_position) * (0.5 - last_share) / (share - last_share) - edge_relative;
      last_position = position;
      last_share = share;
    end
    return guess;
  endfunction

  // Register bus
  bit last_error;

  task automatic reg_write_word(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk_core);
    reg_address    = address;
    reg_write_data = value;
    reg_write      = 1'b1;
    @(negedge clk_core);
    reg_write  = 1'b0;
    @(negedge clk_core);
    last_error = reg_error;
  endtask

  task automatic reg_read_word(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk_core);
    reg_address = address;
    reg_read    = 1'b1;
    @(negedge clk_core);
    reg_read   = 1'b0;
    @(negedge clk_core);
    value      = reg_read_data;
    last_error = reg_error;
  endtask

  // Reset test: every output known once reset has been applied
  function automatic int unknown_outputs();
    return $isunknown(cal) + $isunknown(pid_pol) + $isunknown(pid_wt) + $isunknown(pie_pol) +
           $isunknown(pie_wt) + $isunknown(trim_d0) + $isunknown(trim_e0) + $isunknown(trim_d1) +
           $isunknown(trim_e1) + $isunknown(clk_core) + $isunknown(reg_read_data) + $isunknown(reg_error);
  endfunction

  int unknown_count;

  task automatic apply_reset();
    rst_n = 1'b0;
    repeat (4) @(posedge clk200);
    #1 unknown_count = unknown_outputs();
    @(negedge clk200) rst_n = 1'b1;
    repeat (8) @(posedge clk200);
    #1 unknown_count += unknown_outputs();
    data_monitor.clear();
    edge_monitor.clear();
  endtask

  // Start-up helpers
  int edge_offset;
  int state_cycles;
  int calibrate_cycles = 0;

  always @(posedge clk_core)
    if (rst_n === 1'b1 && dut.state == 4'd4) calibrate_cycles++;

  task automatic configure_and_restart();
    logic [31:0] value;
    reg_read_word(LOOP, value);
    reg_write_word(LOOP, {value[31:14], 6'(edge_offset), value[7:0]});
    reg_write_word(CONTROL, 32'h0000_0003);
  endtask

  // waits for one of two states, at most the given core cycles
  task automatic wait_for_state(input int first, input int second, input int limit, output int reached);
    state_cycles = 0;
    reached = -1;
    while (state_cycles < limit) begin
      @(posedge clk_core);
      state_cycles++;
      if (dut.state == 4'(first) || dut.state == 4'(second)) begin
        reached = int'(dut.state);
        break;
      end
    end
  endtask

  // Window figures of the data code, in codes
  int          data_histogram [64];
  int          edge_histogram [64];
  int          data_mode, edge_mode;
  logic [5:0]  mode_code_data, mode_code_edge;
  logic [1:0]  mode_pid_pol, mode_pie_pol;
  logic [15:0] mode_pid_wt, mode_pie_wt;

  kudra_pi_decode data_decode (.code(mode_code_data), .pol(mode_pid_pol), .wt(mode_pid_wt));
  kudra_pi_decode edge_decode (.code(mode_code_edge), .pol(mode_pie_pol), .wt(mode_pie_wt));

  bit  collect = 0;
  int  collected;
  real position_sum, position_square_sum, position_min, position_max;
  real reference_position = 0.0;

  always @(posedge clk_core) begin
    real effective;
    if (collect) begin
      effective = data_phase + drift;
      if (collected == 0) begin
        position_min = effective;
        position_max = effective;
      end
      collected++;
      position_sum        += effective;
      position_square_sum += (effective - reference_position) * (effective - reference_position);
      if (effective < position_min) position_min = effective;
      if (effective > position_max) position_max = effective;
      data_histogram[dut.data_code]++;
      edge_histogram[dut.edge_code]++;
    end
  end

  task automatic collect_window(input int words);
    for (int c = 0; c < 64; c++) begin
      data_histogram[c] = 0;
      edge_histogram[c] = 0;
    end
    collected = 0;
    position_sum = 0.0;
    position_square_sum = 0.0;
    @(negedge clk_core) collect = 1;
    repeat (words) @(negedge clk_core);
    collect = 0;
    data_mode = 0;
    edge_mode = 0;
    for (int c = 1; c < 64; c++) begin
      if (data_histogram[c] > data_histogram[data_mode]) data_mode = c;
      if (edge_histogram[c] > edge_histogram[edge_mode]) edge_mode = c;
    end
    mode_code_data = 6'(data_mode);
    mode_code_edge = 6'(edge_mode);
    #1;
  endtask

  task automatic print_trims_and_residuals();
    int trims [4];
    string names [4];
    names = '{"d0", "e0", "d1", "e1"};
    trims[0] = trim_value(trim_d0);
    trims[1] = trim_value(trim_e0);
    trims[2] = trim_value(trim_d1);
    trims[3] = trim_value(trim_e1);
    for (int s = 0; s < 4; s++)
      $display("trim_%s = %0d", names[s], trims[s]);
    for (int s = 0; s < 4; s++)
      $display("residual_%s_mv = %.3f", names[s], offset_mv[s] + mismatch_mv[s] + trim_mv(s, trims[s]));
  endtask

  task automatic read_prbs(output longint bits, output longint errors);
    logic [31:0] low, high, count;
    reg_read_word(PRBS_WORDS_LOW, low);
    reg_read_word(PRBS_WORDS_HIGH, high);
    reg_read_word(PRBS_ERRORS, count);
    check(high[31:12] == '0, "the word count reads zeros above its 44 bits");
    bits = 20 * longint'({high[11:0], low});
    errors = count;
  endtask

  // Cases
  task automatic case_startup();
    int reached, prbs_words, track_words, settle_words, stop_state;
    real ppm;
    logic [31:0] status;
    longint bits, errors, bits_start, errors_start;
    int phase_start;
    real drift_start;

    if (!$value$plusargs("prbs_words=%d", prbs_words)) prbs_words = 2000;
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("track_words=%d", track_words)) track_words = 4000;
    if (!$value$plusargs("settle_words=%d", settle_words)) settle_words = 6000;
    if (!$value$plusargs("stop_state=%d", stop_state)) stop_state = SERVICE;

    configure_and_restart();
    wait_for_state(stop_state, FAULT, 200000, reached);
    reg_read_word(STATUS, status);
    $display("state = %0d", status[3:0]);
    $display("timeout_state = %0d", status[7:4]);
    $display("cal_flags = %b", status[19:16]);
    $display("startup_cycles = %0d", state_cycles);
    $display("calibrate_cycles = %0d", calibrate_cycles);
    check(reached == stop_state, $sformatf("start-up reaches state %0d (stopped in %0d, time-out code %0d)",
                                           stop_state, status[3:0], status[7:4]));
    check(status[7:4] == 0, "no time-out during start-up");
    check(bad_controls == 0, "interpolator controls are legal throughout");
    print_trims_and_residuals();
    if (reached != SERVICE) return;

    // PRBS check in service at the locked centre
    collect_window(prbs_words);
    read_prbs(bits, errors);
    reg_read_word(STATUS, status);
    $display("status_word = 0x%08h", status);
    $display("locked = %0d", status[9] && status[3:0] == SERVICE);
    $display("data_code = %0d", data_mode);
    $display("edge_code = %0d", edge_mode);
    $display("edge_offset = %0d", edge_offset);
    $display("pid_pol = %b", mode_pid_pol);
    $display("pid_wt = %b", mode_pid_wt);
    $display("pie_pol = %b", mode_pie_pol);
    $display("pie_wt = %b", mode_pie_wt);
    $display("prbs_bits = %0d", bits);
    $display("prbs_errors = %0d", errors);
    check(status[9] == 1'b1, "locked in service");
    check(bits >= 20 * prbs_words, "the checker counted the service window");
    check(data_monitor.violations == 0 && edge_monitor.violations == 0, "slew rules hold");
    check(wrap_signed(edge_mode, data_mode) == wrap_signed(edge_offset, 0),
          "edge code sits edge_offset above the data code");
    if (ppm == 0.0) return;

    // frequency offset: the data phase moves against the clocks
    // ideal phase: where the rising-edge votes of the table balance
    reference_position = balanced_position(position_sum / collected, (edge_offset % 64));
    $display("ideal_offset_codes = %.3f", position_sum / collected - reference_position);
    bits_start   = bits;
    errors_start = errors;
    phase_start  = data_phase;
    drift_start  = drift;
    drift_rate   = ppm * 1.0e-6 * 64.0;
    repeat (settle_words) @(posedge clk_core);
    collect_window(track_words);

    // the loop's code must have followed the whole drift, the other way
    $display("reference_position_codes = %.3f", reference_position);
    $display("drift_codes = %.1f", drift - drift_start);
    $display("code_travel_codes = %0d", data_phase - phase_start);
    check((data_phase - phase_start) + (drift - drift_start) < 4.0 &&
          (data_phase - phase_start) + (drift - drift_start) > -4.0,
          "the data code follows the drift within 4 codes");
    read_prbs(bits, errors);
    reg_read_word(STATUS, status);
    $display("tracking_ppm = %.1f", ppm);
    $display("locked = %0d", status[9] && status[3:0] == SERVICE);
    $display("prbs_errors = %0d", errors - errors_start);
    $display("prbs_bits = %0d", bits - bits_start);
    $display("dither_codes_pp = %.3f", position_max - position_min);
    $display("lag_codes = %.3f", position_sum / collected - reference_position);
    $display("phase_error_rms_codes = %.3f", $sqrt(position_square_sum / collected));
    $display("track_cycles = %0d", settle_words + track_words);
    check(status[9] == 1'b1 && status[3:0] == SERVICE, "still locked while tracking");
    check(errors == errors_start, "no PRBS error while tracking");
    check(data_monitor.violations == 0 && edge_monitor.violations == 0, "slew rules hold while tracking");
  endtask

  // one start-up state whose condition never comes
  task automatic case_timeout();
    int target, reached;
    logic [31:0] status, value;
    if (!$value$plusargs("timeout_state=%d", target)) give_up("no +timeout_state=N given");

    case (target)
      1: begin
        reg_write_word(FORCED_CODES, {18'd0, 6'd56, 2'd0, 6'd40});
        reg_write_word(CONTROL, 32'h0000_0007);
      end
      2: begin
        afe_dead = 1;
        reg_write_word(CONTROL, 32'h0000_0003);
      end
      3: begin
        reg_write_word(CAL_SETTLE, 32'd1500);
        reg_write_word(CONTROL, 32'h0000_0003);
      end
      4: reg_write_word(CONTROL, 32'h0000_0003);
      5: begin
        reg_write_word(COUPLING_SETTLE, 32'd1500);
        reg_write_word(CONTROL, 32'h0000_0003);
      end
      6: begin
        reg_write_word(LIMIT_BASE + 8'd6, 32'd5000);
        reg_write_word(CONTROL, 32'h0000_0003);
      end
      7: reg_write_word(CONTROL, 32'h0000_0003);
      default: give_up($sformatf("no time-out case for state %0d", target));
    endcase

    // conditions withdrawn on the way
    if (target == 4) begin
      wait_for_state(3, FAULT, 50000, reached);
      reg_write_word(FORCED_CODES, {18'd0, 6'd56, 2'd0, 6'd40});
      reg_write_word(CONTROL, 32'h0000_0005);
    end
    if (target == 6) begin
      wait_for_state(COUPLING, FAULT, 50000, reached);
      afe_dead = 1;
    end
    if (target == 7) begin
      wait_for_state(COUPLING, FAULT, 50000, reached);
      service_alternating = 1;
    end

    wait_for_state(FAULT, SERVICE, 100000, reached);
    reg_read_word(STATUS, status);
    $display("timeout_state_%0d_state = %0d", target, status[3:0]);
    $display("timeout_state_%0d_code = %0d", target, status[7:4]);
    $display("timeout_state_%0d_status_word = 0x%08h", target, status);
    check(status[3:0] == 4'(FAULT) && status[7:4] == 4'(target) && status[8],
          $sformatf("state %0d times out into FAULT with its code (state %0d, code %0d)",
                    target, status[3:0], status[7:4]));

    // the fault holds until a register write restarts the sequence
    repeat (200) @(posedge clk_core);
    check(dut.state == 4'(FAULT), "FAULT holds");
    afe_dead = 0;
    service_alternating = 0;
    reg_write_word(CONTROL, 32'h0000_0003);
    repeat (3) @(posedge clk_core);
    reg_read_word(STATUS, value);
    check(value[3:0] != 4'(FAULT) && value[7:4] == 4'd0,
          $sformatf("a restart leaves FAULT and clears the code (state %0d)", value[3:0]));
  endtask

  // PRBS checker: injected errors, a stuck stream, an all-zero seed, loopback, saturation
  logic [19:0] small_word = '0;
  logic        small_reseed = 1'b0;
  logic        small_seeded, small_refused;
  logic [4:0]  small_word_errors;
  logic [3:0]  small_words;
  logic [3:0]  small_errors;

  kudra_prbs_checker #(.WORDS_W(4), .ERROR_W(4)) small_checker (
    .clk(clk_core), .rst_n, .word(small_word), .reseed(small_reseed), .count_enable(1'b1),
    .clear(1'b0), .seeded(small_seeded), .seed_refused(small_refused), .word_errors(small_word_errors),
    .word_count(small_words), .error_count(small_errors)
  );

  task automatic case_prbs();
    int reached, stuck_words;
    longint bits, errors, bits_start, errors_start;
    logic [31:0] status;

    configure_and_restart();
    wait_for_state(SERVICE, FAULT, 200000, reached);
    check(reached == SERVICE, "start-up reaches service");
    if (reached != SERVICE) return;

    // error-free, then 37 single-bit errors in separate words
    repeat (500) @(posedge clk_core);
    read_prbs(bits_start, errors_start);
    check(errors_start == 0, "no errors before injection");
    flip_bits = 37;
    repeat (200) @(posedge clk_core);
    read_prbs(bits, errors);
    $display("prbs_injected = 37");
    $display("prbs_counted = %0d", errors - errors_start);
    check(errors - errors_start == 37, $sformatf("37 injected errors counted exactly (%0d)", errors - errors_start));

    // stuck-at-0 stream: the free-running reference sees about half the bits wrong
    stuck_words = 1000;
    read_prbs(bits_start, errors_start);
    afe_dead = 1;
    repeat (stuck_words) @(posedge clk_core);
    read_prbs(bits, errors);
    $display("prbs_stuck_error_ratio = %.3f", 1.0 * (errors - errors_start) / (bits - bits_start));
    check((errors - errors_start) > 0.45 * (bits - bits_start) && (errors - errors_start) < 0.55 * (bits - bits_start),
          "stuck-at-0 stream counts about half the bits as errors");
    reg_read_word(STATUS, status);
    check(status[11] == 1'b1, "the checker keeps its seed on a stuck stream");

    // a reseed on all-zero data is refused
    reg_write_word(CONTROL, 32'h0000_0041);
    repeat (50) @(posedge clk_core);
    reg_read_word(STATUS, status);
    $display("prbs_zero_seed_refused = %0d", status[12] && !status[11]);
    check(status[12] == 1'b1 && status[11] == 1'b0, "an all-zero seed is refused");
    read_prbs(bits, errors);
    check(bits == 0 && errors == 0, "nothing counted without a seed");

    // live data again: the next reseed takes
    afe_dead = 0;
    repeat (50) @(posedge clk_core);
    reg_read_word(STATUS, status);
    check(status[11] == 1'b1 && status[12] == 1'b0, "a non-zero seed is taken");

    // loopback with errors injected through the register
    reg_write_word(CONTROL, 32'h0000_0011);
    reg_write_word(CONTROL, 32'h0000_0051);
    repeat (20) @(posedge clk_core);
    read_prbs(bits_start, errors_start);
    for (int n = 0; n < 5; n++) begin
      reg_write_word(CONTROL, 32'h0000_0031);
      repeat (3) @(posedge clk_core);
    end
    repeat (20) @(posedge clk_core);
    read_prbs(bits, errors);
    $display("loopback_injected = 5");
    $display("loopback_counted = %0d", errors - errors_start);
    check(errors_start == 0 && errors - errors_start == 5, "loopback counts 5 register-injected errors exactly");

    // saturation on a narrow instance: 4-bit word and error counts
    @(negedge clk_core) begin small_word = 20'hfe000; small_reseed = 1'b0; end
    repeat (3) @(negedge clk_core) small_word = 20'h00000;
    repeat (30) @(negedge clk_core);
    $display("saturated_words = %0d", small_words);
    $display("saturated_errors = %0d", small_errors);
    check(small_seeded && small_words == 4'hf && small_errors == 4'hf, "word and error counts saturate");
  endtask

  task automatic check_word_pairs();
    logic [31:0] low, high, count;
    longint pair, start;
    int torn;
    // loopback with a clear, so the checker seeds on the generator
    reg_write_word(CONTROL, 32'h0000_0050);
    repeat (4) @(posedge clk_core);
    torn = 0;
    for (int k = 1; k <= 8; k++) begin
      @(negedge clk_core);
      start = 64'h1_0000_0000 - k;
      dut.prbs_checker.word_count = 44'(start);
      dut.prbs_checker.error_count = 32'(1000 + k);
      reg_read_word(PRBS_WORDS_LOW, low);
      reg_read_word(PRBS_WORDS_HIGH, high);
      reg_read_word(PRBS_ERRORS, count);
      pair = longint'({high[11:0], low});
      if (pair < start || pair > start + 8 || count != 32'(1000 + k)) begin
        torn++;
        $display("word_pair_miss %0d: %h %h errors %0d", k, high, low, count);
      end
    end
    $display("word_pair_torn_reads = %0d", torn);
    check(torn == 0, $sformatf("the word count and the error count read whole across the carry (%0d of 8 torn)", torn));
    reg_write_word(CONTROL, 32'h0000_0041);
  endtask

  task automatic case_registers();
    logic [31:0] value;
    bit error_seen;

    // reset values
    reg_read_word(LOOP, value);
    check(!last_error && value[3:0] == 5 && value[7:4] == 13 && value[13:8] == 16,
          $sformatf("loop register resets to gains 5 and 13 and edge offset 16 (%h)", value));
    reg_read_word(CAL_SETTLE, value);
    check(!last_error && value == 100, "CAL settling defaults to 1 us");
    reg_read_word(COUPLING_SETTLE, value);
    check(!last_error && value == 100, "coupling settling defaults to 1 us");

    // write and read back
    reg_write_word(LIMIT_BASE + 8'd5, 32'h000a_bcde);
    check(!last_error, "mapped write not flagged");
    reg_read_word(LIMIT_BASE + 8'd5, value);
    check(!last_error && value == 32'h0000_bcde, $sformatf("a limit keeps its 16 bits and reads zeros above (%h)", value));
    reg_write_word(BIAS_SETTLE, 32'hffff_ffff);
    reg_read_word(BIAS_SETTLE, value);
    check(!last_error && value == 32'h0000_0fff, $sformatf("a settle keeps its 12 bits and reads zeros above (%h)", value));
    reg_write_word(BIAS_SETTLE, 32'd1000);
    reg_write_word(FORCED_TRIMS, 32'hffff_ffff);
    reg_read_word(FORCED_TRIMS, value);
    check(!last_error && value == 32'h7f7f_7f7f, $sformatf("forced trims keep their 7-bit fields (%h)", value));
    reg_write_word(FORCED_TRIMS, 32'd0);

    // outside the map, both ways
    reg_read_word(8'h07, value);
    error_seen = last_error;
    $display("out_of_map_read_flagged = %0d", error_seen);
    check(error_seen, "read of unmapped address 0x07 flagged");
    reg_read_word(8'hff, value);
    check(last_error && value == 0, "read of unmapped address 0xff flagged and reads zero");
    reg_write_word(8'h30, 32'hffff_ffff);
    $display("out_of_map_write_flagged = %0d", last_error);
    check(last_error, "write to unmapped address 0x30 flagged");
    reg_write_word(STATUS, 32'hffff_ffff);
    check(last_error, "write to the read-only status flagged");
    reg_read_word(CODES, value);
    check(!last_error, "flag clears on the next mapped access");

    // Design review C7: lock windows above 2^9 words are refused whole
    reg_read_word(LOCK_CONFIG, value);
    check(!last_error && value == 32'h0000_1008, $sformatf("lock configuration resets to 0x1008 (%h)", value));
    reg_write_word(LOCK_CONFIG, 32'h0000_200f);
    error_seen = last_error;
    reg_write_word(LOCK_CONFIG, 32'h0000_200a);
    error_seen = error_seen && last_error;
    reg_read_word(LOCK_CONFIG, value);
    $display("lock_window_above_9_refused = %0d", error_seen && value == 32'h0000_1008);
    check(error_seen && value == 32'h0000_1008, $sformatf("windows of 2^15 and 2^10 words flagged and not taken (%h)", value));
    reg_write_word(LOCK_CONFIG, 32'h0000_2009);
    reg_read_word(LOCK_CONFIG, value);
    check(!last_error && value == 32'h0000_2009, $sformatf("a window of 2^9 words is taken (%h)", value));
    reg_write_word(LOCK_CONFIG, 32'h0000_1008);

    // Design review C5: the word count read across the carry of its low word,
    // counting in loopback, at every offset of the carry from the low read
    check_word_pairs();

    // eye scan registers: holes stay errors, results are read-only, a start outside service is refused
    reg_read_word(8'h45, value);
    check(last_error && value == 0, "read of the unmapped address 0x45 between the scan registers flagged");
    reg_write_word(SCAN_ERRORS, 32'h1);
    check(last_error, "write to the read-only scan error count flagged");
    reg_read_word(SCAN_HOLD, value);
    check(!last_error && value[11:0] == 12'd128 && value[23:16] == 8'd2,
          $sformatf("scan hold resets to 128 words, two intervals (%h)", value));
    reg_read_word(SCAN_PHASE, value);
    check(!last_error && value == 32'h00210130,
          $sformatf("scan phase grid resets to -16 by 1 over 33 points, both eye edges inside (%h)", value));
    reg_write_word(SCAN_CONTROL, 32'd1);
    check(!last_error, "scan start accepted by the bus");
    reg_read_word(SCAN_CONTROL, value);
    check(value == 0, "scan control pulses read back as zero");
    reg_read_word(SCAN_STATUS, value);
    $display("scan_refused_outside_service = %0d", value[3:0] == 4'(SCAN_REFUSED));
    check(value[3:0] == 4'(SCAN_REFUSED), $sformatf("a scan started outside service is refused (status %0d)", value[3:0]));
    check(dut.cdr.data_target == dut.data_code || dut.state < 4'd6, "a refused scan leaves the data code alone");
  endtask

  // Eye scan: the loop's own position, with its fraction, against the data,
  // on every held word, and its largest move within one held interval
  bit  centre_watch = 0;
  bit  was_held = 0;
  int  held_words = 0;
  real hold_start_centre, centre_move_max, centre_from_lock_max, lock_centre;

  function automatic real loop_centre();
    int offset;
    offset = wrap_signed(phase_code(pid_pol, pid_wt), int'(dut.data_code));
    return data_phase - offset + dut.cdr.loop_filter.phase[15:0] / 65536.0 + drift;
  endfunction

  always @(posedge clk_core) begin
    real centre;
    if (centre_watch && dut.eye_scan.hold_votes) begin
      centre = loop_centre();
      if (!was_held) hold_start_centre = centre;
      held_words++;
      if (centre - hold_start_centre > centre_move_max) centre_move_max = centre - hold_start_centre;
      if (hold_start_centre - centre > centre_move_max) centre_move_max = hold_start_centre - centre;
      if (centre - lock_centre > centre_from_lock_max) centre_from_lock_max = centre - lock_centre;
      if (lock_centre - centre > centre_from_lock_max) centre_from_lock_max = lock_centre - centre;
    end
    was_held = centre_watch && dut.eye_scan.hold_votes;
  end

  real centre_sum;
  int  centre_count;

  task automatic measure_lock_centre(input int words);
    centre_sum = 0.0;
    centre_count = 0;
    repeat (words) begin
      @(posedge clk_core);
      centre_sum += loop_centre();
      centre_count++;
    end
    lock_centre = centre_sum / centre_count;
  endtask

  // One scan through the registers. Every point is printed as
  // "scan_point NAME PHASE THRESHOLD ERRORS UNREACHED CODE"; returns the final status.
  task automatic run_scan(input string name, input int phase_start, input int phase_step, input int phase_count,
                          input int threshold_start, input int threshold_step, input int threshold_count,
                          input int hold, input int intervals, input int relock, output int final_status);
    logic [31:0] status, point, offsets, errors;
    int polls, points;
    reg_write_word(SCAN_PHASE, {9'd0, 7'(phase_count), 4'd0, 4'(phase_step), 2'd0, 6'(phase_start)});
    reg_write_word(SCAN_THRESHOLD, {9'd0, 7'(threshold_count), 4'd0, 4'(threshold_step), 8'(threshold_start)});
    reg_write_word(SCAN_HOLD, {8'd0, 8'(intervals), 4'd0, 12'(hold)});
    reg_write_word(SCAN_RELOCK, {20'd0, 12'(relock)});
    reg_write_word(SCAN_CONTROL, 32'd1);
    points = 0;
    forever begin
      polls = 0;
      do begin
        reg_read_word(SCAN_STATUS, status);
        polls++;
      end while (status[3:0] == 4'(SCAN_BUSY) && polls < 200000);
      if (status[3:0] != 4'(SCAN_POINT_READY)) break;
      reg_read_word(SCAN_POINT, point);
      reg_read_word(SCAN_OFFSETS, offsets);
      reg_read_word(SCAN_ERRORS, errors);
      $display("scan_point %s %0d %0d %0d %0d %0d", name, $signed(offsets[15:0]), $signed(offsets[31:16]),
               errors, status[4], point[21:16]);
      check(point[6:0] == 7'(points % phase_count) && point[14:8] == 7'(points / phase_count),
            $sformatf("scan %s point %0d reports its indices (%h)", name, points, point));
      points++;
      reg_write_word(SCAN_CONTROL, 32'd2);
    end
    final_status = status[3:0];
    $display("scan_bits_per_point = %0d", 20 * hold * intervals);
    $display("scan_%s_status = %0d", name, final_status);
    $display("scan_%s_points = %0d", name, points);
    $display("scan_%s_any_unreached = %0d", name, status[5]);
  endtask

  // Start-up, then the scans given as +scan_NAME=PS,PSTEP,PCOUNT,TS,TSTEP,TCOUNT,
  // then the link back in service
  task automatic case_scan();
    int reached, settle_words, hold, intervals, relock, final_status, service_words;
    int grid [6];
    real ppm;
    string names [3], text;
    longint bits_before, errors_before, bits, errors;
    logic [31:0] status;

    names = '{"a", "b", "c"};
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("settle_words=%d", settle_words)) settle_words = 6000;
    if (!$value$plusargs("hold_words=%d", hold)) hold = 256;
    if (!$value$plusargs("intervals=%d", intervals)) intervals = 1;
    if (!$value$plusargs("relock_words=%d", relock)) relock = 64;
    if (!$value$plusargs("service_words=%d", service_words)) service_words = 1000;

    configure_and_restart();
    wait_for_state(SERVICE, FAULT, 200000, reached);
    check(reached == SERVICE, "start-up reaches service before the scan");
    print_trims_and_residuals();
    if (reached != SERVICE) return;
    if (ppm != 0.0) begin
      drift_rate = ppm * 1.0e-6 * 64.0;
      repeat (settle_words) @(posedge clk_core);
    end
    measure_lock_centre(1000);
    read_prbs(bits_before, errors_before);
    $display("scan_prbs_errors_before = %0d", errors_before);
    check(errors_before == 0, "no PRBS error in service before the scan");

    centre_watch = 1;
    centre_move_max = 0.0;
    centre_from_lock_max = 0.0;
    held_words = 0;
    // The stuck words ahead of the start count as link errors, so the
    // service check below counts from the recovery.
    if ($test$plusargs("seed_zero")) begin
      afe_dead = 1;
      run_scan("zero", 0, 1, 1, 0, 1, 1, hold, intervals, relock, final_status);
      check(final_status == SCAN_SEED_REFUSED, "a scan on an all-zero stream stops with the seed refused");
      afe_dead = 0;
      repeat (100) @(posedge clk_core);
      reg_read_word(STATUS, status);
      check(status[11] == 1'b1, "the checker takes a seed again on live data");
      read_prbs(bits_before, errors_before);
      $display("scan_zero_prbs_errors_after = %0d", errors_before);
    end
    foreach (names[n]) begin
      if (!$value$plusargs({"scan_", names[n], "=%s"}, text)) continue;
      if ($sscanf(text, "%d,%d,%d,%d,%d,%d", grid[0], grid[1], grid[2], grid[3], grid[4], grid[5]) != 6)
        give_up($sformatf("scan_%s needs six numbers, got %s", names[n], text));
      run_scan(names[n], grid[0], grid[1], grid[2], grid[3], grid[4], grid[5], hold, intervals, relock, final_status);
      check(final_status == SCAN_DONE, $sformatf("scan %s runs to its end (status %0d)", names[n], final_status));
    end
    centre_watch = 0;
    $display("scan_held_words = %0d", held_words);
    $display("scan_centre_move_codes = %.3f", centre_move_max);
    $display("scan_centre_from_lock_codes = %.3f", centre_from_lock_max);

    // back in service: the same seed, no new error
    repeat (service_words) @(posedge clk_core);
    read_prbs(bits, errors);
    reg_read_word(STATUS, status);
    $display("scan_service_bits = %0d", bits - bits_before);
    $display("scan_service_errors = %0d", errors - errors_before);
    $display("scan_service_locked = %0d", status[9] && status[3:0] == SERVICE);
    check(status[3:0] == SERVICE && status[9], "in service and locked after the scan");
    check(errors == errors_before && bits - bits_before >= 20 * service_words,
          $sformatf("no PRBS error after the scan (%0d errors in %0d bits)", errors - errors_before, bits - bits_before));
    check(data_monitor.violations == 0 && edge_monitor.violations == 0, "slew rules hold through the scan");
    check(bad_controls == 0, "interpolator controls are legal through the scan");
  endtask

  // Service cases: scan, forced codes, loss of lock and reset offsets

  localparam int SCAN_STOPPED = 6;
  localparam int STEP_COUNT   = 4;
  localparam int STEP_READY   = 7;

  function automatic int code_distance(logic [5:0] first, logic [5:0] second);
    int difference;
    difference = wrap_signed(int'(first), int'(second));
    return difference < 0 ? -difference : difference;
  endfunction

  // PRBS counting in service while a scan offset is still out or the data
  // interpolator is more than two codes from the loop's own code, votes held
  // with the scan idle, and the farthest the data interpolator went
  bit watch_service = 0;
  int counted_away = 0;
  int held_idle = 0;
  int scan_seen_active = 0;
  int phase_offset_at_32 = 0;
  int interpolator_reach = 0;

  always @(negedge clk_core) begin
    if (watch_service && rst_n === 1'b1) begin
      if (dut.prbs_count && !dut.scan_active && !dut.prbs_loopback &&
          (dut.scan_phase_offset != 6'd0 || dut.scan_threshold_offset != 8'sd0 ||
           (!dut.force_codes && code_distance(dut.pid_code, dut.data_code) > 2)))
        counted_away++;
      if (dut.scan_hold && !dut.scan_active) held_idle++;
      if (dut.scan_active) scan_seen_active++;
      if (dut.scan_phase_offset == 6'b100000) phase_offset_at_32++;
      if (!dut.force_codes && code_distance(dut.pid_code, dut.data_code) > interpolator_reach)
        interpolator_reach = code_distance(dut.pid_code, dut.data_code);
    end
  end

  // every point as it is reported: phase offset, errors, unreached
  int reported_phase [$];
  int reported_errors [$];
  int reported_unreached [$];
  bit last_point_ready = 0;

  always @(negedge clk_core) begin
    if (rst_n === 1'b1 && dut.scan_status == 4'(SCAN_POINT_READY) && !last_point_ready) begin
      reported_phase.push_back($signed(dut.scan_point_phase));
      reported_errors.push_back(int'(dut.scan_point_errors));
      reported_unreached.push_back(int'(dut.scan_point_unreached));
    end
    last_point_ready = rst_n === 1'b1 && dut.scan_status == 4'(SCAN_POINT_READY);
  end

  task automatic write_scan_settings(input int phase_start, input int phase_step, input int phase_count,
                                     input int threshold_start, input int threshold_step,
                                     input int threshold_count, input int hold, input int intervals,
                                     input int relock);
    reg_write_word(SCAN_PHASE, {9'd0, 7'(phase_count), 4'd0, 4'(phase_step), 2'd0, 6'(phase_start)});
    reg_write_word(SCAN_THRESHOLD, {9'd0, 7'(threshold_count), 4'd0, 4'(threshold_step), 8'(threshold_start)});
    reg_write_word(SCAN_HOLD, {8'd0, 8'(intervals), 4'd0, 12'(hold)});
    reg_write_word(SCAN_RELOCK, {20'd0, 12'(relock)});
  endtask

  // polls SCAN_STATUS until it leaves busy
  task automatic wait_scan_status(output logic [31:0] status);
    int polls;
    polls = 0;
    do begin
      reg_read_word(SCAN_STATUS, status);
      polls++;
    end while (status[3:0] == 4'(SCAN_BUSY) && polls < 20000);
  endtask

  task automatic wait_scan_idle(input int limit, output int cycles);
    cycles = 0;
    while (dut.scan_active && cycles < limit) begin
      @(negedge clk_core);
      cycles++;
    end
  endtask

  task automatic wait_scan_step(input int step, input int limit);
    int cycles;
    cycles = 0;
    while (int'(dut.eye_scan.step) != step && cycles < limit) begin
      @(negedge clk_core);
      cycles++;
    end
    check(cycles < limit, $sformatf("the scan reaches step %0d within %0d cycles", step, limit));
  endtask

  // next and stop written gap core cycles apart, in one write for a gap of 0
  task automatic next_then_stop(input int gap);
    @(negedge clk_core);
    reg_address    = SCAN_CONTROL;
    reg_write_data = gap == 0 ? 32'd6 : 32'd2;
    reg_write      = 1'b1;
    for (int c = 1; c <= gap; c++) begin
      @(negedge clk_core);
      reg_write      = c == gap;
      reg_write_data = 32'd4;
    end
    @(negedge clk_core);
    reg_write = 1'b0;
  endtask

  // the scan idle, its offsets home, the interpolator on the loop's code, the lane locked in service
  function automatic bit scan_released();
    return !dut.scan_active && !dut.scan_hold && dut.scan_phase_offset == 6'd0 &&
           dut.scan_threshold_offset == 8'sd0 && code_distance(dut.pid_code, dut.data_code) <= 2 &&
           dut.locked && dut.state == 4'(SERVICE);
  endfunction

  task automatic reach_service(output bit ok);
    int reached;
    configure_and_restart();
    wait_for_state(SERVICE, FAULT, 200000, reached);
    ok = reached == SERVICE;
    check(ok, "start-up reaches service");
    if (ok) repeat (500) @(posedge clk_core);
  endtask

  task automatic check_service_after(input string what, input longint errors_before, input int words);
    longint bits, errors;
    logic [31:0] status;
    repeat (words) @(posedge clk_core);
    read_prbs(bits, errors);
    reg_read_word(STATUS, status);
    $display("%s_service_errors = %0d", what, errors - errors_before);
    $display("%s_counted_away = %0d", what, counted_away);
    $display("%s_held_idle = %0d", what, held_idle);
    check(status[3:0] == 4'(SERVICE) && status[9], $sformatf("%s: locked in service at the end (STATUS %h)", what, status));
    check(errors == errors_before, $sformatf("%s: no PRBS error counted (%0d)", what, errors - errors_before));
    check(counted_away == 0, $sformatf("%s: no word counted with an offset out (%0d cycles)", what, counted_away));
    check(held_idle == 0, $sformatf("%s: votes never held with the scan idle (%0d cycles)", what, held_idle));
    check(data_monitor.violations == 0 && edge_monitor.violations == 0, $sformatf("%s: slew rules hold", what));
    check(bad_controls == 0, $sformatf("%s: interpolator controls stay legal", what));
  endtask

  // Design review T5. Expected: wherever the stop falls, from the cycle of
  // the next that starts the point to past the point's report, the scan ends
  // with status 6 within 300 cycles, with the votes released, both offsets at
  // zero, the data interpolator on the loop's code, the lane locked in
  // service, and no PRBS error counted.
  task automatic case_scan_stop();
    int point_cycles, stops, misses, worst, cycles;
    bit ok;
    logic [31:0] status;
    longint bits_before, errors_before;

    reach_service(ok);
    if (!ok) return;
    read_prbs(bits_before, errors_before);
    watch_service = 1;
    write_scan_settings(6, 2, 2, -6, 1, 1, 16, 1, 16);

    // length of the second point, from the cycle that takes next to its report
    reg_write_word(SCAN_CONTROL, 32'd1);
    wait_scan_status(status);
    check(status[3:0] == 4'(SCAN_POINT_READY), $sformatf("first point reported (status %0d)", status[3:0]));
    @(negedge clk_core);
    reg_address    = SCAN_CONTROL;
    reg_write_data = 32'd2;
    reg_write      = 1'b1;
    @(negedge clk_core);
    reg_write = 1'b0;
    point_cycles = 0;
    while (!dut.scan_next && point_cycles < 10) begin
      @(negedge clk_core);
      point_cycles++;
    end
    check(point_cycles < 10, "the next pulse reaches the scan");
    point_cycles = 0;
    do begin
      @(negedge clk_core);
      point_cycles++;
    end while (int'(dut.eye_scan.step) != STEP_READY && point_cycles < 2000);
    reg_write_word(SCAN_CONTROL, 32'd2);
    wait_scan_status(status);
    check(status[3:0] == 4'(SCAN_DONE), $sformatf("the unstopped scan ends (status %0d)", status[3:0]));

    stops = 0;
    misses = 0;
    worst = 0;
    for (int gap = 0; gap <= point_cycles + 2; gap++) begin
      reg_write_word(SCAN_CONTROL, 32'd1);
      wait_scan_status(status);
      if (status[3:0] != 4'(SCAN_POINT_READY)) begin
        misses++;
        $display("scan_stop_miss gap %0d: first point not reported (status %0d)", gap, status[3:0]);
        continue;
      end
      next_then_stop(gap);
      wait_scan_idle(300, cycles);
      reg_read_word(SCAN_STATUS, status);
      stops++;
      if (cycles > worst) worst = cycles;
      if (status[3:0] != 4'(SCAN_STOPPED) || !scan_released()) begin
        misses++;
        $display("scan_stop_miss gap %0d: status %0d hold %0d phase offset %0d trim offset %0d data code %0d interpolator %0d",
                 gap, status[3:0], dut.scan_hold, dut.scan_phase_offset, dut.scan_threshold_offset,
                 dut.data_code, dut.pid_code);
      end
    end
    $display("scan_stop_point_cycles = %0d", point_cycles);
    $display("scan_stop_stops = %0d", stops);
    $display("scan_stop_misses = %0d", misses);
    $display("scan_stop_worst_cycles = %0d", worst);
    check(stops == point_cycles + 3 && misses == 0,
          $sformatf("a stop at every cycle of the point releases the loop (%0d of %0d missed)", misses, point_cycles + 3));
    check_service_after("scan_stop", errors_before, 500);
  endtask

  // largest step of the loop code from one word to the next
  bit         watch_steps = 0;
  int         code_step_max = 0;
  logic [5:0] last_loop_code;

  always @(negedge clk_core) begin
    if (watch_steps) begin
      if (code_distance(dut.data_code, last_loop_code) > code_step_max)
        code_step_max = code_distance(dut.data_code, last_loop_code);
      last_loop_code = dut.data_code;
    end
  end

  // Design review C1. Expected: while forced 4 codes above the lock for
  // hold_words words, the loop's data code is the forced code, the frequency
  // register keeps its value, no PRBS word is counted and the lane stays
  // locked in service. The release counts as one loss of lock: the sequencer
  // returns to ACQUIRE at once and the lane comes back to service with a clean
  // PRBS check. The loop code starts from the forced code and moves at most one
  // code a word, and with the far end on frequency it settles within one code
  // of its old lock.
  task automatic case_force_release();
    bit ok;
    int reached, lock_code, forced, follow_misses, frequency_moves, first_free_code, hold_words;
    real mean_offset;
    logic signed [18:0] frequency;
    logic [43:0] words_forced;
    logic [31:0] status;
    longint bits, errors;

    if (!$value$plusargs("hold_words=%d", hold_words)) hold_words = 1000;
    reach_service(ok);
    if (!ok) return;
    watch_service = 1;
    mean_offset = 0.0;
    @(negedge clk_core);
    lock_code = dut.data_code;
    forced = (lock_code + 4) % 64;
    reg_write_word(FORCED_CODES, {18'd0, 6'(forced + edge_offset), 2'd0, 6'(forced)});
    reg_write_word(CONTROL, 32'h0000_0005);
    repeat (40) @(negedge clk_core);
    frequency = dut.freq;
    words_forced = dut.prbs_words;
    follow_misses = 0;
    frequency_moves = 0;
    repeat (hold_words) begin
      @(negedge clk_core);
      if (dut.data_code != 6'(forced)) follow_misses++;
      if (dut.freq != frequency) frequency_moves++;
    end
    reg_read_word(STATUS, status);
    $display("force_follow_misses = %0d", follow_misses);
    $display("force_frequency_moves = %0d", frequency_moves);
    $display("force_words_counted_forced = %0d", dut.prbs_words - words_forced);
    check(follow_misses == 0, $sformatf("the loop sits on the forced code (%0d cycles off)", follow_misses));
    check(frequency_moves == 0, "the frequency register keeps its value while forced");
    check(dut.prbs_words == words_forced, "no PRBS word counted while the codes are forced");
    check(code_distance(dut.pid_code, 6'(forced)) == 0, "the data interpolator is on the forced code");
    check(status[3:0] == 4'(SERVICE) && status[9], $sformatf("locked in service while forced (STATUS %h)", status));

    // release, and the first loop code that the votes give
    last_loop_code = dut.data_code;
    watch_steps = 1;
    reg_write_word(CONTROL, 32'h0000_0001);
    first_free_code = dut.data_code;
    wait_for_state(ACQUIRE, FAULT, 8, reached);
    $display("force_release_to_acquire = %0d", reached == ACQUIRE);
    check(reached == ACQUIRE, $sformatf("the release returns the sequencer to ACQUIRE (state %0d)", dut.state));
    wait_for_state(SERVICE, FAULT, 60000, reached);
    $display("force_release_reacquire_cycles = %0d", state_cycles);
    check(reached == SERVICE, "back in service after the release");
    if (reached != SERVICE) return;
    repeat (1000) @(negedge clk_core);
    repeat (500) begin
      @(negedge clk_core);
      mean_offset += wrap_signed(int'(dut.data_code), lock_code) / 500.0;
    end
    watch_steps = 0;
    reg_read_word(STATUS, status);
    read_prbs(bits, errors);
    $display("force_release_first_code_offset = %0d", wrap_signed(first_free_code, forced));
    $display("force_largest_code_step = %0d", code_step_max);
    $display("force_release_mean_offset_codes = %.3f", mean_offset);
    $display("force_lock_losses = %0d", status[23:20]);
    $display("force_release_service_bits = %0d", bits);
    $display("force_release_service_errors = %0d", errors);
    check(code_distance(6'(first_free_code), 6'(forced)) <= 1, "the loop takes over from the forced code");
    check(code_step_max <= 1, $sformatf("the loop code never moves more than one code a word (%0d)", code_step_max));
    if (drift_rate == 0.0)
      check(mean_offset < 1.0 && mean_offset > -1.0,
            $sformatf("the loop returns to within one code of its lock (%.3f)", mean_offset));
    check(status[23:20] == 4'd1, $sformatf("the release counts one loss of lock (%0d)", status[23:20]));
    check(errors == 0 && bits >= 20 * 1500, $sformatf("the PRBS check is clean since service was entered again (%0d errors)", errors));
    check_service_after("force", errors, 300);
  endtask

  // Design review C4. Expected: forced trims written part of the way through
  // CALIBRATE (D0 at -63, the others at 0) restart the sweep and hold it at
  // its first trim while set, so CALIBRATE neither ends nor takes a trim. Once
  // cleared, the sweep runs again and gives the trims and flags of a clean
  // calibration, within one code.
  task automatic case_force_trims();
    int reached, first_trims [4], held_misses, held_cycles, worst_step;
    logic [3:0] first_flags;
    logic [31:0] status;

    configure_and_restart();
    wait_for_state(SERVICE, FAULT, 200000, reached);
    check(reached == SERVICE, "the first start-up reaches service");
    if (reached != SERVICE) return;
    first_trims[0] = trim_value(trim_d0);
    first_trims[1] = trim_value(trim_e0);
    first_trims[2] = trim_value(trim_d1);
    first_trims[3] = trim_value(trim_e1);
    first_flags = dut.cal_flags;

    // restart, and force the trims near sweep trim +10
    reg_write_word(LIMIT_BASE + 8'd4, 32'd30000);
    reg_write_word(CONTROL, 32'h0000_0003);
    wait_for_state(CALIBRATE, FAULT, 20000, reached);
    check(reached == CALIBRATE, "the restart reaches CALIBRATE");
    if (reached != CALIBRATE) return;
    repeat (5300) @(posedge clk_core);
    $display("force_trims_sweep_trim_at_write = %0d", $signed(dut.calibration.trim));
    reg_write_word(FORCED_TRIMS, 32'h0000_007f);
    reg_write_word(CONTROL, 32'h0000_0009);
    repeat (2) @(posedge clk_core);
    held_misses = 0;
    held_cycles = 0;
    repeat (4500) begin
      @(posedge clk_core);
      held_cycles++;
      if (dut.state != 4'(CALIBRATE) || dut.calibrated || $signed(dut.calibration.trim) != -63) held_misses++;
    end
    $display("force_trims_held_misses = %0d", held_misses);
    check(held_misses == 0,
          $sformatf("the sweep stays at its first trim and CALIBRATE goes on while forced (%0d of %0d cycles not)",
                    held_misses, held_cycles));

    reg_write_word(CONTROL, 32'h0000_0001);
    wait_for_state(SERVICE, FAULT, 200000, reached);
    check(reached == SERVICE, "the start-up reaches service after the release");
    if (reached != SERVICE) return;
    worst_step = 0;
    if (trim_value(trim_d0) - first_trims[0] > worst_step) worst_step = trim_value(trim_d0) - first_trims[0];
    if (first_trims[0] - trim_value(trim_d0) > worst_step) worst_step = first_trims[0] - trim_value(trim_d0);
    if (trim_value(trim_e0) - first_trims[1] > worst_step) worst_step = trim_value(trim_e0) - first_trims[1];
    if (first_trims[1] - trim_value(trim_e0) > worst_step) worst_step = first_trims[1] - trim_value(trim_e0);
    if (trim_value(trim_d1) - first_trims[2] > worst_step) worst_step = trim_value(trim_d1) - first_trims[2];
    if (first_trims[2] - trim_value(trim_d1) > worst_step) worst_step = first_trims[2] - trim_value(trim_d1);
    if (trim_value(trim_e1) - first_trims[3] > worst_step) worst_step = trim_value(trim_e1) - first_trims[3];
    if (first_trims[3] - trim_value(trim_e1) > worst_step) worst_step = first_trims[3] - trim_value(trim_e1);
    reg_read_word(STATUS, status);
    print_trims_and_residuals();
    $display("force_trims_largest_trim_change = %0d", worst_step);
    check(worst_step <= 1, $sformatf("the trims match a clean calibration within one code (%0d)", worst_step));
    check(dut.cal_flags == first_flags, $sformatf("the flags match a clean calibration (%b, %b)", dut.cal_flags, first_flags));
    check(status[10], "STATUS reads calibrated");
  endtask

  // Design review C9. Expected: FREQUENCY read as a signed word settles
  // within 181 units of the far end's offset, 8389 units for 200 ppm, with
  // bits 31:17 copies of bit 16. The bench's far end at +far_ppm reads
  // negative.
  task automatic case_frequency_sign();
    bit ok, extended;
    logic [31:0] value;
    real mean, expected;
    int worst;

    expected = -drift_rate * 10.0 * 65536.0;
    $display("frequency_expected_units = %.1f", expected);
    reach_service(ok);
    if (!ok) return;
    repeat (2000) @(posedge clk_core);
    mean = 0.0;
    worst = 0;
    extended = 1;
    for (int r = 0; r < 32; r++) begin
      reg_read_word(FREQUENCY, value);
      if (value[31:17] != {15{value[16]}}) extended = 0;
      mean += $signed(value) / 32.0;
      if ($signed(value) - expected > worst) worst = int'($signed(value) - expected);
      if (expected - $signed(value) > worst) worst = int'(expected - $signed(value));
      repeat (61) @(posedge clk_core);
    end
    $display("frequency_mean_units = %.1f", mean);
    $display("frequency_worst_units = %0d", worst);
    $display("frequency_sign_extended = %0d", extended);
    check(extended, "FREQUENCY reads sign-extended above bit 16");
    check(mean > expected - 181.0 && mean < expected + 181.0,
          $sformatf("FREQUENCY read as a signed word is within 181 of %.1f on average (%.1f)", expected, mean));
  endtask

  // Design review C8. Expected: with one data bit in every ten inverted from
  // ACQUIRE on, so the checker never sees a clean word, LOCK times out into FAULT with code 7
  // at the default setting, and with LOCK_CONFIG bit 16 set the lane passes
  // LOCK on lock alone and stays locked in SERVICE.
  task automatic case_lock_without_prbs();
    int reached;
    logic [31:0] value, status;

    garble_after_calibration = 1;
    configure_and_restart();
    wait_for_state(SERVICE, FAULT, 200000, reached);
    reg_read_word(STATUS, status);
    $display("without_prbs_default_status_word = 0x%08h", status);
    check(reached == FAULT && status[7:4] == 4'(LOCK),
          $sformatf("at the default setting LOCK times out into FAULT (%h)", status));

    reg_read_word(LOCK_CONFIG, value);
    reg_write_word(LOCK_CONFIG, value | 32'h0001_0000);
    reg_read_word(LOCK_CONFIG, value);
    check(!last_error && value == 32'h0001_1008, $sformatf("LOCK_CONFIG takes bit 16 (%h)", value));
    reg_write_word(CONTROL, 32'h0000_0003);
    repeat (4) @(posedge clk_core);
    wait_for_state(SERVICE, FAULT, 200000, reached);
    reg_read_word(STATUS, status);
    check(reached == SERVICE, $sformatf("with bit 16 set the lane reaches service (%h)", status));
    if (reached != SERVICE) return;
    repeat (2000) @(posedge clk_core);
    reg_read_word(STATUS, status);
    $display("without_prbs_status_word = 0x%08h", status);
    check(status[3:0] == 4'(SERVICE) && status[9] && status[23:20] == 4'd0,
          $sformatf("locked in service with no loss (%h)", status));
    garble_after_calibration = 0;
  endtask

  // Design review C7. Expected: with a lock window of 2^9 words, the largest
  // the register takes, the start-up at +200 ppm reaches service and stays
  // locked.
  task automatic case_window_largest();
    bit ok;
    logic [31:0] value, status;

    reg_read_word(LOCK_CONFIG, value);
    reg_write_word(LOCK_CONFIG, {value[31:4], 4'd9});
    check(!last_error, "a lock window of 2^9 words is accepted");
    reach_service(ok);
    if (!ok) return;
    repeat (3000) @(posedge clk_core);
    reg_read_word(STATUS, status);
    $display("window_largest_status_word = 0x%08h", status);
    check(status[3:0] == 4'(SERVICE) && status[9] && status[23:20] == 4'd0,
          $sformatf("still locked in service with no loss (%h)", status));
  endtask

  // far end removed until ACQUIRE, and for dead_words more
  task automatic lose_lock(input string what, input int dead_words, output bit ok);
    int reached, lost_cycles, back_cycles;
    afe_dead = 1;
    wait_for_state(ACQUIRE, FAULT, 2000, reached);
    lost_cycles = state_cycles;
    repeat (dead_words) @(posedge clk_core);
    afe_dead = 0;
    wait_for_state(SERVICE, FAULT, 60000, reached);
    back_cycles = state_cycles;
    $display("%s_loss_cycles = %0d", what, lost_cycles);
    $display("%s_reacquire_cycles = %0d", what, back_cycles);
    ok = reached == SERVICE;
    check(lost_cycles < 2000, $sformatf("%s: lock lost and ACQUIRE entered within 2000 words", what));
    check(ok, $sformatf("%s: back in service after the far end returns", what));
  endtask

  // Expected: with the far end removed in service, lock falls within two lock
  // windows and the sequencer returns to ACQUIRE. Once it is back the lane
  // reacquires without a time-out, STATUS counts one loss, and the PRBS check
  // in service is clean. A PRBS clear clears the count. With the far end
  // kept away, ACQUIRE's own time-out (set to 2000 cycles) ends in FAULT with
  // code 6 and the count of two losses, and a restart clears the count.
  task automatic case_lock_loss();
    bit ok;
    int reached;
    logic [31:0] status;
    longint bits, errors;

    reach_service(ok);
    if (!ok) return;
    reg_read_word(STATUS, status);
    check(status[23:20] == 4'd0, "no loss of lock counted after start-up");

    lose_lock("lock_loss", 1000, ok);
    if (!ok) return;
    reg_read_word(STATUS, status);
    $display("lock_loss_status_word = 0x%08h", status);
    check(status[3:0] == 4'(SERVICE) && status[9] && status[7:4] == 4'd0 && status[23:20] == 4'd1,
          $sformatf("STATUS reads service, locked, no time-out and one loss of lock (%h)", status));
    repeat (1000) @(posedge clk_core);
    read_prbs(bits, errors);
    $display("lock_loss_service_bits = %0d", bits);
    $display("lock_loss_service_errors = %0d", errors);
    check(errors == 0 && bits >= 20 * 1000, "the PRBS check is clean after the reacquisition");

    reg_write_word(CONTROL, 32'h0000_0041);
    reg_read_word(STATUS, status);
    check(status[23:20] == 4'd0, $sformatf("a PRBS clear clears the count (%h)", status));

    lose_lock("lock_loss_again", 500, ok);
    if (!ok) return;
    reg_read_word(STATUS, status);
    check(status[23:20] == 4'd1, $sformatf("the second loss is counted from zero (%h)", status));

    reg_write_word(LIMIT_BASE + 8'd6, 32'd2000);
    afe_dead = 1;
    wait_for_state(FAULT, FAULT, 5000, reached);
    reg_read_word(STATUS, status);
    $display("lock_loss_timeout_status_word = 0x%08h", status);
    check(status[3:0] == 4'(FAULT) && status[7:4] == 4'(ACQUIRE) && status[8] && status[23:20] == 4'd2,
          $sformatf("with the far end kept away ACQUIRE times out, two losses counted (%h)", status));
    afe_dead = 0;
    reg_write_word(CONTROL, 32'h0000_0003);
    reg_read_word(STATUS, status);
    check(status[23:20] == 4'd0, $sformatf("a restart clears the count (%h)", status));
    check(data_monitor.violations == 0 && edge_monitor.violations == 0, "slew rules hold");
    check(bad_controls == 0, "interpolator controls stay legal");
  endtask

  // Design review E4. Expected: with the far end removed during the first
  // point's count, every point reported counts errors, the scan ends with
  // status 6 before the end of its grid once lock falls, its offsets come
  // home before any PRBS counting, and once the far end is back the lane
  // reacquires with one loss of lock in STATUS and a clean PRBS check.
  task automatic case_scan_far_end();
    bit ok;
    int final_status, reached;
    logic [31:0] status;
    longint bits, errors;

    reach_service(ok);
    if (!ok) return;
    watch_service = 1;
    fork
      run_scan("far_end", 0, 0, 16, 0, 0, 1, 64, 1, 64, final_status);
      begin
        wait_scan_step(STEP_COUNT, 5000);
        repeat (10) @(posedge clk_core);
        afe_dead = 1;
        repeat (3000) @(posedge clk_core);
        afe_dead = 0;
      end
    join
    $display("far_end_points = %0d", reported_errors.size());
    check(final_status == SCAN_STOPPED, $sformatf("the scan ends stopped (status %0d)", final_status));
    check(reported_errors.size() >= 1 && reported_errors.size() < 16, "the scan ends before its last point");
    foreach (reported_errors[n])
      check(reported_errors[n] > 0, $sformatf("point %0d with the far end removed counts errors (%0d)", n, reported_errors[n]));
    check(counted_away == 0, $sformatf("no word counted with an offset out (%0d cycles)", counted_away));
    check(held_idle == 0, $sformatf("votes never held with the scan idle (%0d cycles)", held_idle));

    wait_for_state(SERVICE, FAULT, 60000, reached);
    check(reached == SERVICE, "back in service after the far end returns");
    repeat (1000) @(posedge clk_core);
    read_prbs(bits, errors);
    reg_read_word(STATUS, status);
    $display("far_end_status_word = 0x%08h", status);
    $display("far_end_service_errors = %0d", errors);
    check(status[3:0] == 4'(SERVICE) && status[9] && status[23:20] == 4'd1,
          $sformatf("locked in service with one loss of lock (%h)", status));
    check(errors == 0 && bits >= 20 * 1000, "the PRBS check is clean after the reacquisition");
    check(data_monitor.violations == 0 && edge_monitor.violations == 0, "slew rules hold");
    check(bad_controls == 0, "interpolator controls stay legal");
  endtask

  // Design review E5. Expected: forced trims, forced codes, a PRBS clear or
  // the loopback written during a point's count each end the scan with status
  // 6 once its offsets are home, with no word counted before that. Scan
  // settings and settling words written during a count take effect without
  // an overrun: the count stops within four words of a shorter hold, and the
  // scan ends with status 3 on the new grid. The lane stays locked in service
  // with no PRBS error throughout (the PRBS clear and the loopback restart
  // the count).
  // a scan brought to the count of its first point
  task automatic enter_point();
    reg_write_word(SCAN_CONTROL, 32'd1);
    wait_scan_step(STEP_COUNT, 5000);
    repeat (8) @(negedge clk_core);
  endtask

  task automatic expect_scan_stopped(input string name, input string what);
    int cycles;
    logic [31:0] status;
    wait_scan_idle(500, cycles);
    reg_read_word(SCAN_STATUS, status);
    $display("write_%s_return_cycles = %0d", name, cycles);
    check(status[3:0] == 4'(SCAN_STOPPED), $sformatf("%s during a point ends the scan (status %0d)", what, status[3:0]));
  endtask

  task automatic case_scan_writes();
    bit ok;
    int cycles, count_left, points;
    logic [31:0] status, trims, control;
    longint bits, errors, bits_before, errors_before;

    reach_service(ok);
    if (!ok) return;
    read_prbs(bits_before, errors_before);
    watch_service = 1;
    reg_read_word(TRIMS, trims);

    // forced trims at the calibrated trims, then forced codes at the loop's codes
    write_scan_settings(4, 0, 4, -8, 0, 1, 64, 1, 32);
    enter_point();
    reg_write_word(FORCED_TRIMS, trims);
    reg_write_word(CONTROL, 32'h0000_0009);
    expect_scan_stopped("force_trims", "forced trims");
    check(scan_released(), "forced trims: votes released, offsets home, locked in service");
    reg_write_word(CONTROL, 32'h0000_0001);
    repeat (300) @(posedge clk_core);

    enter_point();
    reg_write_word(FORCED_CODES, {18'd0, dut.edge_code, 2'd0, dut.data_code});
    reg_write_word(CONTROL, 32'h0000_0005);
    expect_scan_stopped("force_codes", "forced codes");
    check(!dut.scan_hold && dut.scan_phase_offset == 6'd0 && dut.scan_threshold_offset == 8'sd0,
          "forced codes: votes released and offsets home");

    // the release reacquires (design review, row C1)
    reg_write_word(CONTROL, 32'h0000_0001);
    wait_for_state(ACQUIRE, FAULT, 8, cycles);
    wait_for_state(SERVICE, FAULT, 60000, cycles);
    check(cycles == SERVICE, "back in service after the forced codes are released");
    repeat (300) @(posedge clk_core);

    // scan settings and settling words rewritten during a count
    reg_write_word(SCAN_CONTROL, 32'd1);
    wait_scan_step(STEP_COUNT, 5000);
    cycles = 0;
    while (dut.eye_scan.words < 12'd24 && cycles < 100) begin
      @(negedge clk_core);
      cycles++;
    end
    reg_write_word(SCAN_PHASE, {9'd0, 7'd2, 4'd0, 4'd8, 2'd0, 6'd4});
    reg_write_word(SCAN_THRESHOLD, {9'd0, 7'd1, 4'd0, 4'd0, 8'd8});
    reg_write_word(SCAN_RELOCK, 32'd8);
    reg_read_word(CAL_CONFIG, control);
    reg_write_word(CAL_CONFIG, {control[31:16], 4'd1, control[11:0]});
    reg_write_word(SCAN_HOLD, {8'd0, 8'd1, 4'd0, 12'd8});
    count_left = 0;
    while (int'(dut.eye_scan.step) == STEP_COUNT && count_left < 5000) begin
      @(negedge clk_core);
      count_left++;
    end
    $display("write_settings_count_overrun_words = %0d", count_left);
    check(count_left <= 4, $sformatf("a shorter hold ends the count at once (%0d more words)", count_left));
    points = 0;
    forever begin
      wait_scan_status(status);
      if (status[3:0] != 4'(SCAN_POINT_READY)) break;
      points++;
      reg_write_word(SCAN_CONTROL, 32'd2);
    end
    $display("write_settings_points = %0d", points);
    $display("write_settings_status = %0d", status[3:0]);
    check(status[3:0] == 4'(SCAN_DONE) && points == 2,
          $sformatf("the scan ends on the new grid (status %0d, %0d points)", status[3:0], points));
    check(scan_released(), "settings: votes released, offsets home, locked in service");
    reg_write_word(CAL_CONFIG, control);
    repeat (300) @(posedge clk_core);
    read_prbs(bits, errors);
    $display("write_force_settings_service_errors = %0d", errors - errors_before);
    check(errors == errors_before, $sformatf("no PRBS error through forced trims, forced codes and settings (%0d)",
                                             errors - errors_before));

    // PRBS clear, then the loopback, each followed by a clear from the line
    write_scan_settings(4, 0, 4, -8, 0, 1, 64, 1, 32);
    enter_point();
    reg_write_word(CONTROL, 32'h0000_0041);
    expect_scan_stopped("prbs_clear", "a PRBS clear");
    check(scan_released(), "PRBS clear: votes released, offsets home, locked in service");
    repeat (300) @(posedge clk_core);
    read_prbs(bits, errors);
    check(errors == 0 && bits > 0, $sformatf("counting from the clear, no error (%0d in %0d bits)", errors, bits));

    enter_point();
    reg_write_word(CONTROL, 32'h0000_0011);
    expect_scan_stopped("loopback", "the loopback");
    check(scan_released(), "loopback: votes released, offsets home, locked in service");
    reg_write_word(CONTROL, 32'h0000_0001);
    reg_write_word(CONTROL, 32'h0000_0041);
    read_prbs(bits_before, errors_before);
    check_service_after("scan_writes", errors_before, 500);
  endtask

  // Design review E6. Expected: a start with 0 held words, 0 intervals, 0
  // phase points or 0 threshold points reads status 5 and never leaves idle,
  // and the next valid scan runs to status 3, with no PRBS error.
  task automatic case_scan_empty();
    bit ok;
    int settings [4][4];
    logic [31:0] status;
    longint bits_before, errors_before;

    reach_service(ok);
    if (!ok) return;
    read_prbs(bits_before, errors_before);
    watch_service = 1;
    // phase points, threshold points, held words, intervals
    settings = '{'{1, 1, 0, 2}, '{1, 1, 128, 0}, '{0, 1, 128, 2}, '{1, 0, 128, 2}};
    foreach (settings[n]) begin
      write_scan_settings(0, 1, settings[n][0], 0, 1, settings[n][1], settings[n][2], settings[n][3], 16);
      reg_write_word(SCAN_CONTROL, 32'd1);
      reg_read_word(SCAN_STATUS, status);
      $display("scan_empty_%0d_status = %0d", n, status[3:0]);
      check(status[3:0] == 4'(SCAN_REFUSED),
            $sformatf("a scan of %0d phases, %0d thresholds, %0d words, %0d intervals is refused (status %0d)",
                      settings[n][0], settings[n][1], settings[n][2], settings[n][3], status[3:0]));
    end
    check(scan_seen_active == 0, $sformatf("no refused scan left idle (%0d cycles active)", scan_seen_active));
    write_scan_settings(0, 1, 1, 0, 1, 1, 16, 1, 16);
    reg_write_word(SCAN_CONTROL, 32'd1);
    wait_scan_status(status);
    check(status[3:0] == 4'(SCAN_POINT_READY), "a valid scan after the refusals runs");
    reg_write_word(SCAN_CONTROL, 32'd2);
    wait_scan_status(status);
    check(status[3:0] == 4'(SCAN_DONE), $sformatf("and ends (status %0d)", status[3:0]));
    check_service_after("scan_empty", errors_before, 300);
  endtask

  // Design review E7. Expected: a grid of +30, +31, -32 (the 6-bit phase
  // wraps) and -31 codes reports the -32 point unreached with no error count
  // and never applies it, so the data interpolator stays within 31 codes of
  // the loop's code. The other three points sample the neighbouring bits and
  // count at least 40 % errors. The scan ends with status 3 and the
  // some-unreached bit, and the lane goes back to service with no word slip
  // (no PRBS error).
  task automatic case_scan_half_period();
    bit ok;
    int final_status;
    logic [31:0] status;
    longint bits_before, errors_before;

    reach_service(ok);
    if (!ok) return;
    read_prbs(bits_before, errors_before);
    watch_service = 1;
    interpolator_reach = 0;
    run_scan("half_period", 30, 1, 4, 0, 1, 1, 64, 1, 32, final_status);
    reg_read_word(SCAN_STATUS, status);
    $display("half_period_points = %0d", reported_phase.size());
    $display("half_period_offset_at_32_cycles = %0d", phase_offset_at_32);
    $display("half_period_interpolator_reach_codes = %0d", interpolator_reach);
    check(final_status == SCAN_DONE && status[5], $sformatf("the scan ends with a point unreached (status %h)", status));
    check(reported_phase.size() == 4, $sformatf("four points reported (%0d)", reported_phase.size()));
    foreach (reported_phase[n]) begin
      $display("half_period_point_%0d = %0d %0d %0d", n, reported_phase[n], reported_errors[n], reported_unreached[n]);
      if (reported_phase[n] == -32)
        check(reported_unreached[n] == 1 && reported_errors[n] == 0, "the point at -32 codes is unreached, no count");
      else
        check(reported_unreached[n] == 0 && reported_errors[n] >= 0.4 * 64 * 20,
              $sformatf("the point at %0d codes counts the neighbouring bits (%0d errors)", reported_phase[n], reported_errors[n]));
    end
    check(phase_offset_at_32 == 0, "a phase offset of 32 codes is never applied");
    check(interpolator_reach <= 31, $sformatf("the data interpolator stays within 31 codes of the loop (%0d)", interpolator_reach));
    check_service_after("half_period", errors_before, 500);
  endtask

  // signature of the control outputs, and unknown outputs at every CLK200 edge
  bit             sign_on = 0;
  longint unsigned signature;
  int             unknown_edges = 0;
  bit             watch_unknown = 0;

  always @(posedge clk_core) begin
    if (sign_on) begin
      signature = signature * 64'd1000003 + {cal, pid_pol, pid_wt, pie_pol, pie_wt, dut.state};
      signature = signature * 64'd1000003 + {trim_d0, trim_e0, trim_d1, trim_e1};
    end
  end

  always @(posedge clk200 or negedge clk200) begin
    if (watch_unknown && unknown_outputs() != 0) unknown_edges++;
  end

  // Design review E8. Expected: with rst_n asserted in mid-run and released
  // at offsets spread over a CLK200 period (on and next to both edges), no
  // output is unknown at any CLK200 edge, and each start-up is the same
  // cycle for cycle: the same cycles to service, trims, codes and a
  // signature of every control output in every core cycle.
  task automatic case_reset_offsets();
    real offsets [8];
    int  seed, reached, first_cycles, same;
    int  result [6], first_result [6];
    longint unsigned first_signature;
    bit  match;

    offsets = '{0.0, 0.001, 1.25, 2.499, 2.5, 2.501, 3.75, 4.999};
    seed = noise_seed;
    afe_follows_logic = 1;
    same = 0;
    foreach (offsets[n]) begin
      @(posedge clk200);
      #1.3 rst_n = 1'b0;
      watch_unknown = 1;
      repeat (4) @(posedge clk200);
      noise_seed = seed;
      bad_controls = 0;
      data_monitor.clear();
      edge_monitor.clear();
      signature = 0;
      #(offsets[n]);
      rst_n = 1'b1;
      sign_on = 1;
      wait_for_state(SERVICE, FAULT, 20000, reached);
      sign_on = 0;
      // trims, then the loop's codes
      result[0] = trim_value(trim_d0);
      result[1] = trim_value(trim_e0);
      result[2] = trim_value(trim_d1);
      result[3] = trim_value(trim_e1);
      result[4] = int'(dut.data_code);
      result[5] = int'(dut.edge_code);
      $display("reset_offset_%0d = %.3f ns %0d cycles, trims %0d %0d %0d %0d, codes %0d %0d, signature %h",
               n, offsets[n], state_cycles, result[0], result[1], result[2], result[3], result[4], result[5], signature);
      check(reached == SERVICE, $sformatf("start-up from a release at %.3f ns reaches service", offsets[n]));
      match = state_cycles == first_cycles && signature == first_signature;
      for (int i = 0; i < 6; i++) begin
        if (n == 0) first_result[i] = result[i];
        match = match && result[i] == first_result[i];
      end
      if (n == 0) begin
        first_cycles    = state_cycles;
        first_signature = signature;
      end else if (match)
        same++;
      else
        check(0, $sformatf("the start-up from a release at %.3f ns differs from the first", offsets[n]));
    end
    watch_unknown = 0;
    $display("reset_offsets = %0d", $size(offsets));
    $display("reset_offsets_same = %0d", same + 1);
    $display("reset_unknown_edges = %0d", unknown_edges);
    $display("reset_startup_cycles = %0d", first_cycles);
    check(unknown_edges == 0, $sformatf("no output unknown at any CLK200 edge (%0d edges)", unknown_edges));
    check(data_monitor.violations == 0 && edge_monitor.violations == 0, "slew rules hold");
    check(bad_controls == 0, "interpolator controls stay legal");
  endtask

  // Start-up trace for the training plot: the controls every four core
  // cycles, and each calibration count as the sweep takes it
  bit trace = 0;
  int trace_cycle = 0;

  always @(posedge clk_core) begin
    if (trace && rst_n === 1'b1) begin
      trace_cycle++;
      if (dut.calibration.step == 3'd4)
        $display("trace_count %0t 0 %0d %0d %0d %0d %0d", $time,
                 $signed(dut.calibration.trim), dut.calibration.ones[0], dut.calibration.ones[1],
                 dut.calibration.ones[2], dut.calibration.ones[3]);
      if (trace_cycle % 4 == 0)
        $display("trace_state %0t %0d %0d %0d %0d %0d %0d %0d", $time, dut.state,
                 phase_code(pid_pol, pid_wt), phase_code(pie_pol, pie_wt),
                 trim_value(trim_d0), trim_value(trim_e0), trim_value(trim_d1), trim_value(trim_e1));
    end
  end

  string bench_path, case_name;
  real   mismatch_value;
  real   far_ppm;

  initial begin
    rst_n = 1'bx;
    if (!$value$plusargs("case=%s", case_name)) give_up("no +case=NAME given");
    if (!$value$plusargs("edge_offset=%d", edge_offset)) edge_offset = 16;
    if (!$value$plusargs("seed=%d", noise_seed)) noise_seed = 1;
    if (!$value$plusargs("leak_scale=%f", leak_scale)) leak_scale = 1.0;
    // far end off frequency from the start, through calibration
    if ($value$plusargs("far_ppm=%f", far_ppm)) drift_rate = far_ppm * 1.0e-6 * 64.0;
    if (!$value$plusargs("trim_centre_ratio=%f", trim_centre_ratio)) trim_centre_ratio = 1.0;
    for (int s = 0; s < 4; s++) mismatch_mv[s] = 0.0;
    if ($value$plusargs("mismatch_d0=%f", mismatch_value)) mismatch_mv[0] = mismatch_value;
    if ($value$plusargs("mismatch_e0=%f", mismatch_value)) mismatch_mv[1] = mismatch_value;
    if ($value$plusargs("mismatch_d1=%f", mismatch_value)) mismatch_mv[2] = mismatch_value;
    if ($value$plusargs("mismatch_e1=%f", mismatch_value)) mismatch_mv[3] = mismatch_value;
    cal_stuck       = $test$plusargs("cal_stuck");
    trace           = $test$plusargs("trace");
    cal_alternating = $test$plusargs("cal_alternating");
    if (edge_offset < 0 || edge_offset > 63) give_up("edge offset must be 0..63");
    if ($value$plusargs("bench=%s", bench_path)) read_bench_table(bench_path);
    else if (case_name != "registers") give_up("no +bench=PATH given");

    // trim steps of a mismatch sample in place of the table's
    if ($value$plusargs("lsb_d0=%f", mismatch_value)) lsb_mv[0] = mismatch_value;
    if ($value$plusargs("lsb_e0=%f", mismatch_value)) lsb_mv[1] = mismatch_value;
    if ($value$plusargs("lsb_d1=%f", mismatch_value)) lsb_mv[2] = mismatch_value;
    if ($value$plusargs("lsb_e1=%f", mismatch_value)) lsb_mv[3] = mismatch_value;

    #1 apply_reset();
    $display("unknown_outputs = %0d", unknown_count);
    check(unknown_count == 0, "kudra_logic outputs are known after reset");

    if (case_name == "startup") case_startup();
    else if (case_name == "timeout") case_timeout();
    else if (case_name == "prbs") case_prbs();
    else if (case_name == "registers") case_registers();
    else if (case_name == "scan") case_scan();
    else if (case_name == "scan_stop") case_scan_stop();
    else if (case_name == "force_release") case_force_release();
    else if (case_name == "force_trims") case_force_trims();
    else if (case_name == "frequency_sign") case_frequency_sign();
    else if (case_name == "window_largest") case_window_largest();
    else if (case_name == "lock_without_prbs") case_lock_without_prbs();
    else if (case_name == "lock_loss") case_lock_loss();
    else if (case_name == "scan_far_end") case_scan_far_end();
    else if (case_name == "scan_writes") case_scan_writes();
    else if (case_name == "scan_empty") case_scan_empty();
    else if (case_name == "scan_half_period") case_scan_half_period();
    else if (case_name == "reset_offsets") case_reset_offsets();
    else give_up($sformatf("unknown case %s", case_name));
    finish();
  end

endmodule
