`timescale 1ns/1ps
// Falling-edge jitter, phase detector, loop filter and slew limiter checks

// Behavioural AFE: half-rate samplers at the phases set by POL and WT, with
// a fixed pipeline latency, giving 10-bit words near the falling clk200 edge
module tb_afe #(
  parameter int LATENCY = 2
) (
  input  logic        clk200,
  input  logic        rst_n,
  input  logic        collect,
  input  logic        enable,
  input  logic [1:0]  pid_pol,
  input  logic [15:0] pid_wt,
  input  logic [1:0]  pie_pol,
  input  logic [15:0] pie_wt,
  output logic [9:0]  data_out,
  output logic [9:0]  edge_out
);
  import tb_kudra_pkg::*;

  int  word;
  int  last_data_code;
  int  data_phase;
  int  data_pipe [LATENCY];
  int  edge_pipe [LATENCY];
  int  bad_controls;

  // window statistics, in codes
  int  count;
  real error_sum, error_square_sum, error_min, error_max, phase_sum;
  int  last_far_word;

  always @(negedge clk200 or negedge rst_n) begin
    int  data_code, edge_code, edge_phase, cycle;
    real data_time, edge_time, error;
    logic [9:0] data_bits, edge_bits;

    if (!rst_n || !enable) begin
      word           = 0;
      last_data_code = 0;
      data_phase     = 0;
      for (int i = 0; i < LATENCY; i++) begin
        data_pipe[i] = 0;
        edge_pipe[i] = 16;
      end
      data_out <= '0;
      edge_out <= '0;
    end else begin
      data_code = phase_code(pid_pol, pid_wt);
      edge_code = phase_code(pie_pol, pie_wt);
      if (data_code < 0 || edge_code < 0) begin
        bad_controls++;
        data_code = last_data_code;
        edge_code = last_data_code + 16;
      end

      // unwrapped phases, the edge one taken relative to the data one
      data_phase     = data_phase + wrap_signed(data_code, last_data_code);
      last_data_code = data_code;
      edge_phase     = data_phase + wrap_signed(edge_code, data_code);

      for (int i = LATENCY - 1; i > 0; i--) begin
        data_pipe[i] = data_pipe[i-1];
        edge_pipe[i] = edge_pipe[i-1];
      end
      data_pipe[0] = data_phase;
      edge_pipe[0] = edge_phase;

      for (int i = 0; i < 5; i++) begin
        cycle = 5 * word + i;
        data_time = tb_jitter.TIME_BASE + 2.0 * cycle + tb_jitter.t0_ui + data_pipe[LATENCY-1] / 32.0;
        edge_time = tb_jitter.TIME_BASE + 2.0 * cycle + tb_jitter.t0_ui + edge_pipe[LATENCY-1] / 32.0;
        data_bits[2*i]   = tb_jitter.level_at(data_time);
        data_bits[2*i+1] = tb_jitter.level_at(data_time + 1.0);
        edge_bits[2*i]   = tb_jitter.level_at(edge_time);
        edge_bits[2*i+1] = tb_jitter.level_at(edge_time + 1.0);
      end
      data_out <= #0.3 data_bits;
      edge_out <= #0.3 edge_bits;

      // edge sampling phase against the transmitter's bit grid
      edge_time = tb_jitter.TIME_BASE + 10.0 * word + tb_jitter.t0_ui + edge_pipe[LATENCY-1] / 32.0;
      error = edge_time / tb_jitter.ui_tx;
      error = 32.0 * (error - $floor(error + 0.5));
      if (error > 3.0 || error < -3.0) last_far_word = word;
      if (collect) begin
        if (count == 0) begin
          error_min = error;
          error_max = error;
        end
        count++;
        error_sum        += error;
        error_square_sum += error * error;
        phase_sum        += data_pipe[LATENCY-1];
        if (error < error_min) error_min = error;
        if (error > error_max) error_max = error;
      end
      word++;
    end
  end

  task automatic clear_statistics();
    count            = 0;
    error_sum        = 0.0;
    error_square_sum = 0.0;
    error_min        = 0.0;
    error_max        = 0.0;
    phase_sum        = 0.0;
    last_far_word    = 0;
    bad_controls     = 0;
  endtask

endmodule


// Reference detector for comparison only: votes on falling transitions too
module tb_bbpd_both_edges (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [19:0] data_word,
  input  logic [19:0] edge_word,
  output logic [4:0]  early_count,
  output logic [4:0]  late_count
);
  logic last_data, last_edge;

  always @(posedge clk or negedge rst_n) begin
    logic [20:0] data_span;
    logic [19:0] edge_span;
    int early, late;
    if (!rst_n) begin
      last_data   <= 1'b0;
      last_edge   <= 1'b0;
      early_count <= '0;
      late_count  <= '0;
    end else begin
      data_span = {data_word, last_data};
      edge_span = {edge_word[18:0], last_edge};
      early = 0;
      late  = 0;
      for (int j = 0; j < 20; j++) begin
        if (data_span[j] != data_span[j+1]) begin
          if (edge_span[j] == data_span[j+1]) late++;
          else early++;
        end
      end
      // at most 20 transitions a word, but the counts are 5 bits wide
      early_count <= 5'(early > 31 ? 31 : early);
      late_count  <= 5'(late > 31 ? 31 : late);
      last_data   <= data_word[19];
      last_edge   <= edge_word[19];
    end
  end

endmodule


module tb_jitter;
  import tb_kudra_pkg::*;

  localparam real TIME_BASE    = 1000.0;
  localparam int  JITTER_SIZE  = 65536;
  localparam int  KP_SHIFT     = 5;
  localparam int  KI_SHIFT     = 13;
  localparam int  FRAC         = 16;

  int passed = 0;
  int failed = 0;

  // stream of the running case, times in receiver UI
  real ui_tx = 1.0;
  real t0_ui = 0.0;
  logic [126:0] pattern;
  real random_jitter [JITTER_SIZE];
  real falling_delay [JITTER_SIZE];

  // Resets start unknown, so asserting them makes a falling edge.
  logic clk200 = 1'b0;
  logic rst_n;
  logic collect = 1'b0;
  logic reference_enable = 1'b1;

  always #2.5 clk200 = ~clk200;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  function automatic bit bit_sent(longint n);
    return pattern[int'(n % 127)];
  endfunction

  // crossing into bit n; only falling crossings carry the extra delay
  function automatic real crossing(longint n);
    real t;
    int slot;
    slot = int'(n % JITTER_SIZE);
    t = n * ui_tx + random_jitter[slot];
    if (bit_sent(n - 1) && !bit_sent(n)) t += falling_delay[slot];
    return t;
  endfunction

  function automatic bit level_at(real t);
    longint n;
    n = longint'($floor(t / ui_tx));
    if (t >= crossing(n + 1)) return bit_sent(n + 1);
    if (t >= crossing(n)) return bit_sent(n);
    return bit_sent(n - 1);
  endfunction

  // Lock offset of a detector voting on both edges, in codes: the phase where
  // rising and falling crossing distributions together put half their mass
  // before it. Rising crossings carry only the Gaussian jitter.
  function automatic real both_edge_lock(real sigma, real fall_low, real fall_high);
    real low, high, middle, total;
    low  = -0.5;
    high = 0.5;
    for (int iteration = 0; iteration < 60; iteration++) begin
      middle = 0.5 * (low + high);
      total = normal_cdf(middle / sigma);
      for (int k = 0; k < 200; k++)
        total += normal_cdf((middle - (fall_low + (fall_high - fall_low) * (k + 0.5) / 200.0)) / sigma) / 200.0;
      if (total > 1.0) high = middle;
      else low = middle;
    end
    return 32.0 * 0.5 * (low + high);
  endfunction

  // Product loop and reference loop
  logic [9:0]  product_data, product_edge, reference_data, reference_edge;
  logic        product_clk, reference_clk;
  logic [1:0]  product_pid_pol, product_pie_pol, reference_pid_pol, reference_pie_pol;
  logic [15:0] product_pid_wt, product_pie_wt, reference_pid_wt, reference_pie_wt;
  logic [5:0]  product_data_code, product_edge_code, product_pid_code, product_pie_code;
  logic [5:0]  reference_data_code, reference_edge_code, reference_pid_code, reference_pie_code;
  logic [31:0] product_early, product_late;

  logic [19:0] product_data_word, product_edge_word;
  logic [4:0]  product_early_count, product_late_count;
  logic signed [FRAC+2:0] product_freq;
  logic        product_settled;

  kudra_cdr_path #(.FRAC(FRAC)) product (
    .clk200, .rst_n, .data_in(product_data), .edge_in(product_edge),
    .kp_shift(4'(KP_SHIFT)), .ki_shift(4'(KI_SHIFT)), .edge_offset(6'd16),
    .load(1'b0), .load_code(6'd0), .force_codes(1'b0), .forced_data_code(6'd0), .forced_edge_code(6'd0),
    .hold_votes(1'b0), .phase_offset(6'd0),
    .clk_core(product_clk), .data_word(product_data_word), .edge_word(product_edge_word),
    .early_count(product_early_count), .late_count(product_late_count),
    .pid_pol(product_pid_pol), .pid_wt(product_pid_wt),
    .pie_pol(product_pie_pol), .pie_wt(product_pie_wt),
    .data_code(product_data_code), .edge_code(product_edge_code),
    .pid_code(product_pid_code), .pie_code(product_pie_code),
    .freq(product_freq), .settled(product_settled)
  );

  // vote totals since reset
  always @(posedge product_clk or negedge rst_n) begin
    if (!rst_n) begin
      product_early <= '0;
      product_late  <= '0;
    end else begin
      product_early <= product_early + 32'(product_early_count);
      product_late  <= product_late + 32'(product_late_count);
    end
  end

  tb_afe product_afe (
    .clk200, .rst_n, .collect, .enable(1'b1),
    .pid_pol(product_pid_pol), .pid_wt(product_pid_wt),
    .pie_pol(product_pie_pol), .pie_wt(product_pie_wt),
    .data_out(product_data), .edge_out(product_edge)
  );

  logic [19:0] reference_data_word, reference_edge_word;
  logic [4:0]  reference_early_count, reference_late_count;

  kudra_gearbox reference_gearbox (
    .clk200, .rst_n, .data_in(reference_data), .edge_in(reference_edge),
    .clk_core(reference_clk), .data_word(reference_data_word), .edge_word(reference_edge_word)
  );

  tb_bbpd_both_edges reference_detector (
    .clk(reference_clk), .rst_n, .data_word(reference_data_word), .edge_word(reference_edge_word),
    .early_count(reference_early_count), .late_count(reference_late_count)
  );

  logic signed [FRAC+2:0] reference_freq;

  kudra_cdr #(.FRAC(FRAC)) reference_filter (
    .clk(reference_clk), .rst_n, .early_count(reference_early_count),
    .late_count(reference_late_count), .kp_shift(4'(KP_SHIFT)), .ki_shift(4'(KI_SHIFT)),
    .edge_offset(6'd16), .load(1'b0), .load_code(6'd0), .hold_votes(1'b0), .follow(1'b0), .follow_code(6'd0),
    .data_code(reference_data_code), .edge_code(reference_edge_code), .freq(reference_freq)
  );

  kudra_pi_slew #(.RESET_CODE(6'd0)) reference_data_slew (
    .clk(reference_clk), .rst_n, .target(reference_data_code),
    .code(reference_pid_code), .pol(reference_pid_pol), .wt(reference_pid_wt)
  );

  kudra_pi_slew #(.RESET_CODE(6'd16)) reference_edge_slew (
    .clk(reference_clk), .rst_n, .target(reference_edge_code),
    .code(reference_pie_code), .pol(reference_pie_pol), .wt(reference_pie_wt)
  );

  tb_afe reference_afe (
    .clk200, .rst_n, .collect, .enable(reference_enable),
    .pid_pol(reference_pid_pol), .pid_wt(reference_pid_wt),
    .pie_pol(reference_pie_pol), .pie_wt(reference_pie_wt),
    .data_out(reference_data), .edge_out(reference_edge)
  );

  tb_slew_monitor product_data_monitor (
    .clk(product_clk), .rst_n, .target(product_data_code), .pol(product_pid_pol), .wt(product_pid_wt)
  );
  tb_slew_monitor product_edge_monitor (
    .clk(product_clk), .rst_n, .target(product_edge_code), .pol(product_pie_pol), .wt(product_pie_wt)
  );

  // Unit benches: decoder, gearbox, detector, loop filter, slew limiter
  logic        unit_clk = 1'b0;
  logic        unit_rst_n;
  logic [5:0]  decode_code;
  logic [1:0]  decode_pol;
  logic [15:0] decode_wt;
  logic [9:0]  gear_data_in, gear_edge_in;
  logic        gear_core;
  logic [19:0] gear_data_word, gear_edge_word;
  logic [19:0] pd_data, pd_edge;
  logic [4:0]  pd_early, pd_late;
  logic [4:0]  filter_early, filter_late;
  logic [5:0]  filter_data_code, filter_edge_code;
  logic [5:0]  slew_target = 6'd0;
  logic [5:0]  slew_code;
  logic [1:0]  slew_pol;
  logic [15:0] slew_wt;

  always #5 unit_clk = ~unit_clk;

  kudra_pi_decode unit_decode (.code(decode_code), .pol(decode_pol), .wt(decode_wt));

  kudra_gearbox unit_gearbox (
    .clk200, .rst_n(unit_rst_n), .data_in(gear_data_in), .edge_in(gear_edge_in),
    .clk_core(gear_core), .data_word(gear_data_word), .edge_word(gear_edge_word)
  );

  kudra_bbpd unit_detector (
    .clk(unit_clk), .rst_n(unit_rst_n), .data_word(pd_data), .edge_word(pd_edge),
    .early_count(pd_early), .late_count(pd_late)
  );

  logic signed [FRAC+2:0] filter_freq;

  kudra_cdr #(.FRAC(FRAC)) unit_filter (
    .clk(unit_clk), .rst_n(unit_rst_n), .early_count(filter_early), .late_count(filter_late),
    .kp_shift(4'(KP_SHIFT)), .ki_shift(4'(KI_SHIFT)), .edge_offset(6'd16), .load(1'b0), .load_code(6'd0), .hold_votes(1'b0),
    .follow(1'b0), .follow_code(6'd0), .data_code(filter_data_code), .edge_code(filter_edge_code), .freq(filter_freq)
  );

  kudra_pi_slew #(.RESET_CODE(6'd0)) unit_slew (
    .clk(unit_clk), .rst_n(unit_rst_n), .target(slew_target),
    .code(slew_code), .pol(slew_pol), .wt(slew_wt)
  );

  tb_slew_monitor unit_monitor (
    .clk(unit_clk), .rst_n(unit_rst_n), .target(slew_target), .pol(slew_pol), .wt(slew_wt)
  );

  task automatic test_decode();
    logic [1:0]  pol;
    logic [15:0] wt;
    int bad;
    bad = 0;
    for (int c = 0; c < 64; c++) begin
      decode_code = 6'(c);
      #1;
      spec_decode(c, pol, wt);
      if (decode_pol !== pol || decode_wt !== wt || phase_code(decode_pol, decode_wt) != c) begin
        bad++;
        $display("decode: code %0d gives pol=%b wt=%b", c, decode_pol, decode_wt);
      end
    end
    check(bad == 0, "decoder matches the quadrant table for all 64 codes");

    // spot values typed from the table
    decode_code = 6'd5;  #1; check(decode_pol == 2'b00 && decode_wt == 16'h001f, "decode code 5");
    decode_code = 6'd20; #1; check(decode_pol == 2'b01 && decode_wt == 16'h0fff, "decode code 20");
    decode_code = 6'd35; #1; check(decode_pol == 2'b11 && decode_wt == 16'h0007, "decode code 35");
    decode_code = 6'd63; #1; check(decode_pol == 2'b10 && decode_wt == 16'h0001, "decode code 63");
  endtask

  task automatic test_gearbox();
    unit_rst_n = 1'b0;
    gear_data_in = '0;
    gear_edge_in = '0;
    repeat (2) @(posedge clk200);
    @(negedge clk200) unit_rst_n = 1'b1;

    // words change near the falling clk200 edge, the earlier one is taken
    // on the clk200 edge where the core clock rises
    @(negedge gear_core);
    @(negedge clk200) begin gear_data_in = 10'h2a5; gear_edge_in = 10'h0f0; end
    @(negedge clk200) begin gear_data_in = 10'h133; gear_edge_in = 10'h3c1; end
    @(negedge clk200) begin gear_data_in = 10'h000; gear_edge_in = 10'h000; end
    @(posedge gear_core);
    #1;
    check(gear_data_word == {10'h133, 10'h2a5} && gear_edge_word == {10'h3c1, 10'h0f0},
          $sformatf("gearbox puts the earlier word in bits 9:0 (got %h %h)", gear_data_word, gear_edge_word));
  endtask

  task automatic pd_word(input logic [19:0] data, input logic [19:0] edges);
    @(negedge unit_clk) begin pd_data = data; pd_edge = edges; end
    @(posedge unit_clk);
    #1;
  endtask

  // bench's own count, used on random words
  task automatic count_rising(input logic [20:0] data_span, input logic [19:0] edge_span,
                              output int early, output int late);
    early = 0;
    late  = 0;
    for (int j = 0; j < 20; j++)
      if (data_span[j] == 1'b0 && data_span[j+1] == 1'b1) begin
        if (edge_span[j]) late++;
        else early++;
      end
  endtask

  task automatic test_detector();
    logic [19:0] data, edges, last_word_data, last_word_edges;
    int early, late, bad;

    unit_rst_n = 1'b0;
    pd_data = '0;
    pd_edge = '0;
    @(negedge unit_clk) unit_rst_n = 1'b1;

    // Word A: rising pairs at k = 0, 4, 6, 13, 15 and 18, of which 4 are late.
    // The falling pairs carry edge values that would read the other way.
    data  = 20'b1001_0100_0111_1010_0110;
    edges = 20'b0000_1010_0000_0000_0101;
    edges[0] = 1; edges[4] = 0; edges[6] = 1; edges[13] = 1; edges[15] = 1; edges[18] = 0;
    pd_word(data, edges);
    check(pd_early == 2 && pd_late == 4, $sformatf("word A gives 2 early 4 late (got %0d %0d)", pd_early, pd_late));

    // Word B: the same data with the rising edges read the other way, and the
    // last bits of word A (data 1) give no vote across the boundary
    edges[0] = 0; edges[4] = 1; edges[6] = 0; edges[13] = 0; edges[15] = 0; edges[18] = 1;
    pd_word(data, edges);
    check(pd_early == 4 && pd_late == 2, $sformatf("word B gives 4 early 2 late (got %0d %0d)", pd_early, pd_late));

    // Word C ends in data 0 with a late edge, word D starts with 1: one vote
    // across the boundary, in word D
    pd_word(20'h00000, 20'h80000);
    check(pd_early == 0 && pd_late == 0, "an all-zero word does not vote");
    pd_word(20'h00001, 20'h00000);
    check(pd_early == 0 && pd_late == 1, $sformatf("vote across the word boundary is late (got %0d %0d)", pd_early, pd_late));
    pd_word(20'h00000, 20'h00000);
    pd_word(20'h00001, 20'h00000);
    check(pd_early == 1 && pd_late == 0, $sformatf("vote across the word boundary is early (got %0d %0d)", pd_early, pd_late));

    // Falling transitions only: 1 then 0 everywhere
    pd_word(20'h55555, 20'hfffff);
    pd_word(20'haaaaa, 20'h00000);
    check(pd_early == 10 && pd_late == 0, $sformatf("alternating word votes on its 10 rising pairs (got %0d %0d)", pd_early, pd_late));

    // random words against the bench count
    bad = 0;
    last_word_data  = pd_data;
    last_word_edges = pd_edge;
    for (int n = 0; n < 300; n++) begin
      data  = 20'($urandom);
      edges = 20'($urandom);
      pd_word(data, edges);
      count_rising({data, last_word_data[19]}, {edges[18:0], last_word_edges[19]}, early, late);
      if (pd_early != early || pd_late != late) bad++;
      last_word_data  = data;
      last_word_edges = edges;
    end
    check(bad == 0, $sformatf("detector agrees with the bench count on 300 random words (%0d differ)", bad));
  endtask

  // The loop filter against an exact model of the accumulator in real numbers
  task automatic test_filter(input int early, input int late, input int words);
    real phase, frequency, vote;
    int expected;
    unit_rst_n = 1'b0;
    filter_early = 5'(early);
    filter_late  = 5'(late);
    @(negedge unit_clk) unit_rst_n = 1'b1;
    phase = 0.0;
    frequency = 0.0;
    vote = early - late;
    repeat (words) begin
      @(posedge unit_clk);
      phase     = phase + vote / (2.0 ** KP_SHIFT) + frequency;
      frequency = frequency + vote / (2.0 ** KI_SHIFT);
    end
    #1;
    expected = int'($floor(phase)) % 64;
    if (expected < 0) expected += 64;
    check(filter_data_code == 6'(expected) && filter_edge_code == 6'(expected + 16),
          $sformatf("loop filter with %0d early %0d late for %0d words: code %0d, expected %0d",
                    early, late, words, filter_data_code, expected));
  endtask

  // Walks the limiter from its code to a target and counts the cycles
  task automatic slew_to(input int target, output int cycles);
    int distance, expected, code, step;
    code = slew_code;
    distance = wrap_signed(target, code);
    if (distance == -32) distance = 32;

    // one cycle a step plus one for each quadrant crossing
    expected = 0;
    step = distance > 0 ? 1 : -1;
    for (int n = 0; n < (distance > 0 ? distance : -distance); n++) begin
      int next;
      next = (code + step + 64) % 64;
      expected += (next / 16 != code / 16) ? 2 : 1;
      code = next;
    end

    @(negedge unit_clk) slew_target = 6'(target);
    cycles = 0;
    for (int n = 0; n < 80; n++) begin
      logic [1:0]  pol;
      logic [15:0] wt;
      spec_decode(target, pol, wt);
      if (slew_pol == pol && slew_wt == wt) break;
      @(posedge unit_clk);
      #1;
      cycles++;
    end
    check(cycles == expected && slew_code == 6'(target),
          $sformatf("slew to %0d takes %0d cycles, expected %0d", target, cycles, expected));
  endtask

  task automatic test_slew();
    int cycles;
    unit_rst_n = 1'b0;
    slew_target = 6'd0;
    unit_monitor.clear();
    @(negedge unit_clk) unit_rst_n = 1'b1;
    repeat (2) @(posedge unit_clk);

    slew_to(20, cycles);   // up through 15 -> 16
    slew_to(60, cycles);   // down through 16 -> 15 and 0 -> 63
    slew_to(10, cycles);   // up through 63 -> 0
    slew_to(45, cycles);   // down through 0 -> 63 and 48 -> 47
    slew_to(30, cycles);   // down through 32 -> 31
    slew_to(33, cycles);   // up through 31 -> 32
    slew_to(1, cycles);    // a tie of 32 goes up: 47 -> 48, 63 -> 0
    slew_to(50, cycles);   // down: 0 -> 63
    slew_to(47, cycles);   // down through 48 -> 47
    slew_to(49, cycles);   // up through 47 -> 48
    slew_to(16, cycles);   // up through 63 -> 0, 15 -> 16
    slew_to(15, cycles);   // one code down across a quadrant

    // flips away from zero weight would have been caught by the monitor
    repeat (2) @(posedge unit_clk);
    $display("slew_steps = %0d", unit_monitor.steps);
    $display("slew_flips = %0d", unit_monitor.flips);
    $display("slew_crossings = %0d", unit_monitor.crossings);
    $display("slew_wraps = %0d", unit_monitor.wraps);
    check(unit_monitor.violations == 0, $sformatf("slew rules hold in the sequence (%0d violations)", unit_monitor.violations));
    check(unit_monitor.crossings >= 12 && unit_monitor.wraps >= 4,
          "sequence crosses quadrants and wraps in both directions");
    check(unit_monitor.flips == unit_monitor.crossings, "every quadrant crossing flips exactly one polarity");
  endtask

  // One run of both loops on a stream
  real lock_offset [2];
  real lock_code [2];
  real dither_peak [2];
  real dither_rms [2];
  int  lock_words [2];
  int  window_early, window_late;

  task automatic run_case(input string name, input real ppm, input real t0, input real sigma,
                          input real fall_low, input real fall_high, input int words,
                          input int window, input int seed);
    int  seed_rj, seed_fall;
    real mean, rms, span_low, span_high;
    int  early_start, late_start;

    ui_tx = 1.0 / (1.0 + ppm * 1.0e-6);
    t0_ui = t0;
    seed_rj = seed;
    seed_fall = seed + 7919;
    for (int n = 0; n < JITTER_SIZE; n++) begin
      real value;
      value = sigma * $dist_normal(seed_rj, 0, 100000) / 100000.0;
      if (value > 4.0 * sigma) value = 4.0 * sigma;
      if (value < -4.0 * sigma) value = -4.0 * sigma;
      random_jitter[n] = value;
      falling_delay[n] = fall_low + (fall_high - fall_low) * $dist_uniform(seed_fall, 0, 1000000) / 1.0e6;
    end

    collect = 1'b0;
    rst_n = 1'b0;
    product_afe.clear_statistics();
    reference_afe.clear_statistics();
    product_data_monitor.clear();
    product_edge_monitor.clear();
    repeat (4) @(posedge clk200);
    @(negedge clk200) rst_n = 1'b1;

    repeat (2 * (words - window)) @(posedge clk200);
    early_start = product_early;
    late_start  = product_late;
    collect = 1'b1;
    repeat (2 * window) @(posedge clk200);
    collect = 1'b0;
    window_early = product_early - early_start;
    window_late  = product_late - late_start;

    for (int loop = 0; loop < (reference_enable ? 2 : 1); loop++) begin
      int count;
      real sum, square_sum, phase_sum, low, high;
      if (loop == 0) begin
        count = product_afe.count; sum = product_afe.error_sum; square_sum = product_afe.error_square_sum;
        phase_sum = product_afe.phase_sum; low = product_afe.error_min; high = product_afe.error_max;
        lock_words[0] = (product_afe.last_far_word + 1) / 2;
      end else begin
        count = reference_afe.count; sum = reference_afe.error_sum; square_sum = reference_afe.error_square_sum;
        phase_sum = reference_afe.phase_sum; low = reference_afe.error_min; high = reference_afe.error_max;
        lock_words[1] = (reference_afe.last_far_word + 1) / 2;
      end
      mean = sum / count;
      rms  = $sqrt(square_sum / count - mean * mean);
      lock_offset[loop] = mean;
      lock_code[loop]   = phase_sum / count - 64.0 * $floor(phase_sum / count / 64.0);
      dither_rms[loop]  = rms;
      dither_peak[loop] = (high - mean) > (mean - low) ? high - mean : mean - low;
    end
    check(product_afe.bad_controls == 0 && reference_afe.bad_controls == 0,
          $sformatf("%s: interpolator controls are legal throughout", name));
    check(product_data_monitor.violations == 0 && product_edge_monitor.violations == 0,
          $sformatf("%s: slew rules hold in the loop", name));
    $display("case %s: product offset %.2f code %.2f peak %.2f rms %.2f lock %0d words",
             name, lock_offset[0], lock_code[0], dither_peak[0], dither_rms[0], lock_words[0]);
    if (reference_enable)
      $display("case %s: reference offset %.2f code %.2f", name, lock_offset[1], lock_code[1]);
  endtask

  real expected_small, expected_large;
  real product_clean, product_small, product_large, reference_clean, reference_small, reference_large;
  real code_clean, code_small, code_large;
  int  worst_lock_words;
  real worst_peak, worst_rms;

  initial begin
    pattern = prbs7();
    #1 rst_n = 1'b0;

    test_decode();
    test_gearbox();
    test_detector();
    test_filter(5, 0, 300);
    test_filter(0, 5, 300);
    test_filter(2, 7, 41);
    test_filter(7, 2, 41);
    test_slew();

    // Falling-edge jitter against none, 0 ppm, lock near data code 8.5. Every
    // edge carries 0.01 UI rms; the stated case delays falling edges by 0 to
    // 0.1 UI, uniform and never early, and a stress case by 0 to 0.3 UI.
    run_case("clean", 0.0, 0.2344, 0.01, 0.0, 0.0, 5000, 3000, 11);
    product_clean = lock_offset[0]; reference_clean = lock_offset[1]; code_clean = lock_code[0];
    run_case("fall_0p1uipp", 0.0, 0.2344, 0.01, 0.0, 0.1, 5000, 3000, 11);
    product_small = lock_offset[0]; reference_small = lock_offset[1]; code_small = lock_code[0];
    run_case("fall_0p3uipp", 0.0, 0.2344, 0.01, 0.0, 0.3, 5000, 3000, 11);
    product_large = lock_offset[0]; reference_large = lock_offset[1]; code_large = lock_code[0];

    expected_small = both_edge_lock(0.01, 0.0, 0.1) - both_edge_lock(0.01, 0.0, 0.0);
    expected_large = both_edge_lock(0.01, 0.0, 0.3) - both_edge_lock(0.01, 0.0, 0.0);

    $display("lock_code_clean = %.3f", code_clean);
    $display("lock_code_fall_0p1uipp = %.3f", code_small);
    $display("lock_code_fall_0p3uipp = %.3f", code_large);
    $display("lock_shift_fall_0p1uipp = %.3f", product_small - product_clean);
    $display("lock_shift_fall_0p3uipp = %.3f", product_large - product_clean);
    $display("reference_shift_fall_0p1uipp = %.3f", reference_small - reference_clean);
    $display("reference_shift_fall_0p3uipp = %.3f", reference_large - reference_clean);
    $display("reference_expected_0p1uipp = %.3f", expected_small);
    $display("reference_expected_0p3uipp = %.3f", expected_large);

    check(product_clean > -0.4 && product_clean < 0.4,
          $sformatf("clean lock puts the edge sampler on the crossing (%.2f codes)", product_clean));
    check(code_clean > 7.9 && code_clean < 9.1,
          $sformatf("clean lock code %.2f is the crossing's code 8.5", code_clean));
    // The pull of the both-edge reference is about 0.4 code here, so both
    // sides are held to 0.15 code.
    check((product_small - product_clean) > -0.15 && (product_small - product_clean) < 0.15,
          "0.1 UIpp falling-edge jitter leaves the lock code");
    check((product_large - product_clean) > -0.15 && (product_large - product_clean) < 0.15,
          "0.3 UIpp falling-edge jitter leaves the lock code");
    check((reference_small - reference_clean) - expected_small > -0.15 &&
          (reference_small - reference_clean) - expected_small < 0.15 && expected_small > 0.3,
          "0.1 UIpp falling-edge jitter moves the both-edge reference by the expected amount");
    check((reference_large - reference_clean) - expected_large > -0.15 &&
          (reference_large - reference_clean) - expected_large < 0.15 && expected_large > 0.3,
          "0.3 UIpp falling-edge jitter moves the both-edge reference by the expected amount");

    // 200 ppm both ways with the jitter the model assumes, product loop only
    reference_enable = 1'b0;
    worst_peak = 0.0;
    worst_rms  = 0.0;
    run_case("plus_200ppm", 200.0, 0.2344, 0.01, 0.0, 0.1, 6000, 3000, 23);
    if (dither_peak[0] > worst_peak) worst_peak = dither_peak[0];
    if (dither_rms[0] > worst_rms) worst_rms = dither_rms[0];
    check(lock_offset[0] > -0.5 && lock_offset[0] < 0.5,
          $sformatf("+200 ppm tracked with the edge on the crossing (%.2f codes)", lock_offset[0]));
    run_case("minus_200ppm", -200.0, 0.2344, 0.01, 0.0, 0.1, 6000, 3000, 29);
    if (dither_peak[0] > worst_peak) worst_peak = dither_peak[0];
    if (dither_rms[0] > worst_rms) worst_rms = dither_rms[0];
    check(lock_offset[0] > -0.5 && lock_offset[0] < 0.5,
          $sformatf("-200 ppm tracked with the edge on the crossing (%.2f codes)", lock_offset[0]));
    $display("dither_peak_codes = %.3f", worst_peak);
    $display("dither_rms_codes = %.3f", worst_rms);
    $display("window_early_votes = %0d", window_early);
    $display("window_late_votes = %0d", window_late);
    check(worst_peak <= 2.0, "dither while tracking 200 ppm stays within 2 codes of its mean");

    // Lock from starts spread over one UI, at +200 ppm
    worst_lock_words = 0;
    for (int start = 0; start < 8; start++) begin
      real t0;
      t0 = (4 * start + 0.5) / 32.0;
      run_case($sformatf("start_%0d", start), 200.0, t0, 0.01, 0.0, 0.1, 3000, 500, 31 + start);
      if (lock_words[0] > worst_lock_words) worst_lock_words = lock_words[0];
      check(lock_offset[0] > -0.5 && lock_offset[0] < 0.5,
            $sformatf("start %0d locks with the edge on the crossing (%.2f codes)", start, lock_offset[0]));
    end
    $display("lock_words_worst = %0d", worst_lock_words);
    check(worst_lock_words <= 3000, "every start locks within 3000 words");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_jitter failed");
    $finish;
  end

endmodule
