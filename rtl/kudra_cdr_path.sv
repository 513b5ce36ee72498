// CDR path of the logic: gearbox, rising-edge phase detector, loop filter and
// one slew limiter for each interpolator. While load is asserted the loop is
// held at load_code with its frequency cleared. Forced codes replace the
// loop's codes ahead of the slew limiters, so every code still moves one step
// a cycle, and the loop follows the forced data code with its frequency held,
// so their release hands the interpolators back without a jump. Settled says that both interpolators sit on the control words of
// the loop's own codes, which forced codes elsewhere keep from happening. The
// eye scan's phase offset is added to the data code ahead of its limiter.
module kudra_cdr_path #(
  parameter int FRAC = 16
) (
  input  logic                   clk200,
  input  logic                   rst_n,
  input  logic [9:0]             data_in,
  input  logic [9:0]             edge_in,
  input  logic [3:0]             kp_shift,
  input  logic [3:0]             ki_shift,
  input  logic [5:0]             edge_offset,
  input  logic                   load,
  input  logic [5:0]             load_code,
  input  logic                   force_codes,
  input  logic [5:0]             forced_data_code,
  input  logic [5:0]             forced_edge_code,
  input  logic                   hold_votes,
  input  logic [5:0]             phase_offset,
  output logic                   clk_core,
  output logic [19:0]            data_word,
  output logic [19:0]            edge_word,
  output logic [4:0]             early_count,
  output logic [4:0]             late_count,
  output logic [1:0]             pid_pol,
  output logic [15:0]            pid_wt,
  output logic [1:0]             pie_pol,
  output logic [15:0]            pie_wt,
  output logic [5:0]             data_code,
  output logic [5:0]             edge_code,
  output logic [5:0]             pid_code,
  output logic [5:0]             pie_code,
  output logic signed [FRAC+2:0] freq,
  output logic                   settled,
  output logic                   data_on_target
);

  logic [5:0]  data_target;
  logic [5:0]  edge_target;
  logic [1:0]  data_loop_pol;
  logic [1:0]  edge_loop_pol;
  logic [15:0] data_loop_wt;
  logic [15:0] edge_loop_wt;
  logic [1:0]  data_target_pol;
  logic [15:0] data_target_wt;
  logic [19:0] gear_data_word;
  logic [19:0] gear_edge_word;

  kudra_gearbox gearbox (
    .clk200, .rst_n, .data_in, .edge_in, .clk_core, .data_word(gear_data_word), .edge_word(gear_edge_word)
  );

  // The gearbox words change half a core period before the core's capture edge.
  // Taking them into the core clock first gives the detector, the checker and
  // the counters behind them a whole period, at one word of latency.
  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      data_word <= '0;
      edge_word <= '0;
    end else begin
      data_word <= gear_data_word;
      edge_word <= gear_edge_word;
    end
  end

  kudra_bbpd detector (
    .clk(clk_core), .rst_n, .data_word, .edge_word, .early_count, .late_count
  );

  kudra_cdr #(.FRAC(FRAC)) loop_filter (
    .clk(clk_core), .rst_n, .early_count, .late_count, .kp_shift, .ki_shift,
    .edge_offset, .load, .load_code, .hold_votes, .follow(force_codes), .follow_code(forced_data_code),
    .data_code, .edge_code, .freq
  );

  assign data_target = (force_codes ? forced_data_code : data_code) + phase_offset;
  assign edge_target = force_codes ? forced_edge_code : edge_code;

  // interpolator drive
  kudra_pi_slew #(.RESET_CODE(6'd0)) data_slew (
    .clk(clk_core), .rst_n, .target(data_target),
    .code(pid_code), .pol(pid_pol), .wt(pid_wt)
  );

  kudra_pi_slew #(.RESET_CODE(6'd16)) edge_slew (
    .clk(clk_core), .rst_n, .target(edge_target),
    .code(pie_code), .pol(pie_pol), .wt(pie_wt)
  );

  // arrival on the loop codes' own control words
  kudra_pi_decode data_loop_decode (.code(data_code), .pol(data_loop_pol), .wt(data_loop_wt));
  kudra_pi_decode edge_loop_decode (.code(edge_code), .pol(edge_loop_pol), .wt(edge_loop_wt));

  assign settled = pid_pol == data_loop_pol && pid_wt == data_loop_wt &&
                   pie_pol == edge_loop_pol && pie_wt == edge_loop_wt;

  // arrival of the data interpolator on its target, offset included
  kudra_pi_decode data_target_decode (.code(data_target), .pol(data_target_pol), .wt(data_target_wt));

  assign data_on_target = pid_pol == data_target_pol && pid_wt == data_target_wt;

endmodule
