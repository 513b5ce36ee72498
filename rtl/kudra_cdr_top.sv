// CDR core of the receive slice: gearbox, rising-edge phase detector, loop
// filter and one slew limiter for each interpolator. Everything except the
// gearbox's capture runs on the divided core clock. The loop's codes and the
// codes the interpolators are at are both given out, and the vote totals
// count every early and late vote since reset and wrap.
module kudra_cdr_top #(
  parameter int         KP_SHIFT    = 5,
  parameter int         KI_SHIFT    = 13,
  parameter int         FRAC        = 16,
  parameter logic [5:0] EDGE_OFFSET = 6'd16
) (
  input  logic        clk200,
  input  logic        rst_n,
  input  logic [9:0]  data_in,
  input  logic [9:0]  edge_in,
  output logic        clk_core,
  output logic [1:0]  pid_pol,
  output logic [15:0] pid_wt,
  output logic [1:0]  pie_pol,
  output logic [15:0] pie_wt,
  output logic [5:0]  data_code,
  output logic [5:0]  edge_code,
  output logic [5:0]  pid_code,
  output logic [5:0]  pie_code,
  output logic [31:0] early_total,
  output logic [31:0] late_total
);

  logic [19:0] data_word;
  logic [19:0] edge_word;
  logic [4:0]  early_count;
  logic [4:0]  late_count;

  kudra_gearbox gearbox (
    .clk200, .rst_n, .data_in, .edge_in, .clk_core, .data_word, .edge_word
  );

  kudra_bbpd detector (
    .clk(clk_core), .rst_n, .data_word, .edge_word, .early_count, .late_count
  );

  kudra_cdr #(.KP_SHIFT(KP_SHIFT), .KI_SHIFT(KI_SHIFT), .FRAC(FRAC)) loop_filter (
    .clk(clk_core), .rst_n, .early_count, .late_count,
    .edge_offset(EDGE_OFFSET), .data_code, .edge_code
  );

  // interpolator drive
  kudra_pi_slew #(.RESET_CODE(6'd0)) data_slew (
    .clk(clk_core), .rst_n, .target(data_code),
    .code(pid_code), .pol(pid_pol), .wt(pid_wt)
  );

  kudra_pi_slew #(.RESET_CODE(EDGE_OFFSET)) edge_slew (
    .clk(clk_core), .rst_n, .target(edge_code),
    .code(pie_code), .pol(pie_pol), .wt(pie_wt)
  );

  // vote totals
  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      early_total <= '0;
      late_total  <= '0;
    end else begin
      early_total <= early_total + 32'(early_count);
      late_total  <= late_total + 32'(late_count);
    end
  end

endmodule
