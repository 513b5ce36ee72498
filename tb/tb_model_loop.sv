`timescale 1ns/1ps
// CDR loop closed around a sampler table from the statistical model
module tb_model_loop;
  import tb_kudra_pkg::*;

  localparam int LATENCY = 2;
  localparam int CYCLES  = 127;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  task automatic give_up(input string why);
    $display("FAIL: %s", why);
    failed++;
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1, "tb_model_loop failed");
  endtask

  // Table: decisions of sampler s at code c in bit s*64+c, cycle m in bit m
  logic [CYCLES-1:0] decisions [256];
  bit                present   [256];

  function automatic int sampler_index(string name);
    if (name == "D0") return 0;
    if (name == "E0") return 1;
    if (name == "D1") return 2;
    if (name == "E1") return 3;
    return -1;
  endfunction

  task automatic read_table(input string path);
    int    fd, count, code, sampler, line_number, rows;
    string line, name, bits, extra;

    fd = $fopen(path, "r");
    if (fd == 0) give_up($sformatf("cannot open table %s", path));
    for (int i = 0; i < 256; i++) present[i] = 0;
    line_number = 0;
    rows = 0;

    while ($fgets(line, fd) != 0) begin
      line_number++;
      name = "";
      bits = "";
      extra = "";
      count = $sscanf(line, "%s %d %s %s", name, code, bits, extra);
      if (count <= 0 || name.len() == 0) continue;
      if (name[0] == "#") continue;

      if (count != 3)
        give_up($sformatf("%s line %0d: expected <sampler> <code> <bits>", path, line_number));
      sampler = sampler_index(name);
      if (sampler < 0)
        give_up($sformatf("%s line %0d: unknown sampler %s", path, line_number, name));
      if (code < 0 || code > 63)
        give_up($sformatf("%s line %0d: code %0d out of 0..63", path, line_number, code));
      if (bits.len() != CYCLES)
        give_up($sformatf("%s line %0d: %0d decisions, expected %0d", path, line_number, bits.len(), CYCLES));
      if (present[64 * sampler + code])
        give_up($sformatf("%s line %0d: %s code %0d given twice", path, line_number, name, code));
      for (int m = 0; m < CYCLES; m++) begin
        if (bits[m] == "0") decisions[64 * sampler + code][m] = 1'b0;
        else if (bits[m] == "1") decisions[64 * sampler + code][m] = 1'b1;
        else give_up($sformatf("%s line %0d: character %0d is not 0 or 1", path, line_number, m));
      end
      present[64 * sampler + code] = 1;
      rows++;
    end
    $fclose(fd);

    if (rows != 256)
      give_up($sformatf("%s holds %0d sampler rows, expected 256", path, rows));
    check(1, "table read");
  endtask

  // Loop under test
  logic        clk200 = 1'b0;
  logic        rst_n;
  logic [9:0]  data_in = '0;
  logic [9:0]  edge_in = '0;
  logic        clk_core;
  logic [1:0]  pid_pol, pie_pol;
  logic [15:0] pid_wt, pie_wt;
  logic [5:0]  data_code, edge_code, pid_code, pie_code;
  logic [31:0] early_total, late_total;

  always #2.5 clk200 = ~clk200;

  kudra_cdr_top dut (
    .clk200, .rst_n, .data_in, .edge_in, .clk_core,
    .pid_pol, .pid_wt, .pie_pol, .pie_wt,
    .data_code, .edge_code, .pid_code, .pie_code,
    .early_total, .late_total
  );

  tb_slew_monitor data_monitor (.clk(clk_core), .rst_n, .target(data_code), .pol(pid_pol), .wt(pid_wt));
  tb_slew_monitor edge_monitor (.clk(clk_core), .rst_n, .target(edge_code), .pol(pie_pol), .wt(pie_wt));

  // Behavioural AFE: word w holds cycles 5w..5w+4 of the pattern, each
  // decided at the codes in force LATENCY words earlier.
  int word;
  int data_pipe [LATENCY];
  int edge_pipe [LATENCY];
  int bad_controls;

  always @(negedge clk200 or negedge rst_n) begin
    int data_now, edge_now, cycle, edge_cycle, data_at, edge_at;
    logic [9:0] data_bits, edge_bits;
    if (!rst_n) begin
      word = 0;
      for (int i = 0; i < LATENCY; i++) begin
        data_pipe[i] = 0;
        edge_pipe[i] = 16;
      end
      data_in <= '0;
      edge_in <= '0;
    end else begin
      data_now = phase_code(pid_pol, pid_wt);
      edge_now = phase_code(pie_pol, pie_wt);
      if (data_now < 0 || edge_now < 0) begin
        bad_controls++;
        data_now = data_pipe[0];
        edge_now = edge_pipe[0];
      end
      for (int i = LATENCY - 1; i > 0; i--) begin
        data_pipe[i] = data_pipe[i-1];
        edge_pipe[i] = edge_pipe[i-1];
      end
      data_pipe[0] = data_now;
      edge_pipe[0] = edge_now;
      data_at = data_pipe[LATENCY-1];
      edge_at = edge_pipe[LATENCY-1];

      // The edge clock runs a quarter period after the data clock, so once
      // the edge code has wrapped below the data code, the edge sample between
      // D0 and D1 of cycle m is the edge sampler's decision of cycle m+1.
      for (int i = 0; i < 5; i++) begin
        cycle = (5 * word + i) % CYCLES;
        edge_cycle = (5 * word + i + (edge_at < data_at ? 1 : 0)) % CYCLES;
        data_bits[2*i]   = decisions[data_at][cycle];
        data_bits[2*i+1] = decisions[128 + data_at][cycle];
        edge_bits[2*i]   = decisions[64 + edge_at][edge_cycle];
        edge_bits[2*i+1] = decisions[192 + edge_at][edge_cycle];
      end
      data_in <= #0.3 data_bits;
      edge_in <= #0.3 edge_bits;
      word++;
    end
  end

  // Figures of the window
  int          data_histogram [64];
  int          edge_histogram [64];
  int          data_mode, edge_mode, far_words;
  logic [5:0]  mode_code_data, mode_code_edge;
  logic [1:0]  mode_pid_pol, mode_pie_pol;
  logic [15:0] mode_pid_wt, mode_pie_wt;

  kudra_pi_decode data_decode (.code(mode_code_data), .pol(mode_pid_pol), .wt(mode_pid_wt));
  kudra_pi_decode edge_decode (.code(mode_code_edge), .pol(mode_pie_pol), .wt(mode_pie_wt));

  string table_path;
  int    words, window, expect_min, expect_max;
  int    early_start, late_start, early_votes, late_votes;
  bit    locked;

  initial begin
    if (!$value$plusargs("table=%s", table_path)) give_up("no +table=PATH given");
    if (!$value$plusargs("words=%d", words)) words = 6000;
    if (!$value$plusargs("window=%d", window)) window = 2000;
    if (window < 1 || window >= words) give_up("window must be between 1 and words-1");
    read_table(table_path);
    bad_controls = 0;
    data_monitor.clear();
    edge_monitor.clear();

    // reset, then run from the reset code 0 (edge code 16)
    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk200);
    @(negedge clk200) rst_n = 1'b1;

    repeat (words - window) @(posedge clk_core);
    for (int c = 0; c < 64; c++) begin
      data_histogram[c] = 0;
      edge_histogram[c] = 0;
    end
    early_start = early_total;
    late_start  = late_total;
    repeat (window) begin
      @(posedge clk_core);
      data_histogram[data_code]++;
      edge_histogram[edge_code]++;
    end
    early_votes = early_total - early_start;
    late_votes  = late_total - late_start;

    data_mode = 0;
    edge_mode = 0;
    for (int c = 1; c < 64; c++) begin
      if (data_histogram[c] > data_histogram[data_mode]) data_mode = c;
      if (edge_histogram[c] > edge_histogram[edge_mode]) edge_mode = c;
    end
    far_words = 0;
    for (int c = 0; c < 64; c++) begin
      int distance;
      distance = wrap_signed(c, data_mode);
      if (distance > 2 || distance < -2) far_words += data_histogram[c];
    end
    locked = (far_words == 0);
    mode_code_data = 6'(data_mode);
    mode_code_edge = 6'(edge_mode);
    #1;

    $display("words = %0d", words);
    $display("window = %0d", window);
    $display("data_code = %0d", data_mode);
    $display("edge_code = %0d", edge_mode);
    $display("pid_pol = %b", mode_pid_pol);
    $display("pid_wt = %b", mode_pid_wt);
    $display("pie_pol = %b", mode_pie_pol);
    $display("pie_wt = %b", mode_pie_wt);
    $display("early_votes = %0d", early_votes);
    $display("late_votes = %0d", late_votes);
    $display("locked = %0d", locked);

    check(locked, $sformatf("data code stays within 2 of its mode %0d over the window", data_mode));
    check(wrap_signed(edge_mode, data_mode) >= 15 && wrap_signed(edge_mode, data_mode) <= 17,
          "edge code sits 16 above the data code");
    check(early_votes + late_votes > 0, "the detector votes in the window");
    check(bad_controls == 0, "interpolator controls are legal throughout");
    check(data_monitor.violations == 0 && edge_monitor.violations == 0, "slew rules hold");
    if ($value$plusargs("expect_min=%d", expect_min) && $value$plusargs("expect_max=%d", expect_max))
      check(data_mode >= expect_min && data_mode <= expect_max,
            $sformatf("data code %0d is within the expected %0d..%0d", data_mode, expect_min, expect_max));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_model_loop failed");
    $finish;
  end

endmodule
