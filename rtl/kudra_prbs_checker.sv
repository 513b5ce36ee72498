// PRBS7 checker with a free-running reference. A seed request takes the last
// seven bits of the next received word as the reference's history, unless they
// are all zero, and from then on the reference never looks at the data again,
// so a stuck stream counts as errors instead of resynchronising. The word and
// error counts saturate.
module kudra_prbs_checker #(
  parameter int WORDS_W = 44,
  parameter int ERROR_W = 32
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [19:0]        word,
  input  logic               reseed,
  input  logic               count_enable,
  input  logic               clear,
  output logic               seeded,
  output logic               seed_refused,
  output logic [4:0]         word_errors,
  output logic [WORDS_W-1:0] word_count,
  output logic [ERROR_W-1:0] error_count
);

  logic [19:0]      reference;
  logic [ERROR_W:0] error_sum;
  logic [19:0] difference;
  logic        take_seed;

  assign take_seed = !seeded && word[19:13] != 7'd0;

  kudra_prbs_generator reference_generator (
    .clk, .rst_n, .load(!seeded), .load_history(word[19:13]), .invert_first(1'b0),
    .word(reference)
  );

  assign difference = seeded ? reference ^ word : '0;

  always_comb begin
    word_errors = '0;
    for (int i = 0; i < 20; i++)
      word_errors = word_errors + 5'(difference[i]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seeded       <= 1'b0;
      seed_refused <= 1'b0;
    end else if (reseed) begin
      seeded       <= 1'b0;
    end else if (!seeded) begin
      seeded       <= take_seed;
      seed_refused <= !take_seed;
    end
  end

  // the carry out of the error sum saturates it
  assign error_sum = {1'b0, error_count} + (ERROR_W + 1)'(word_errors);

  // saturating counters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_count  <= '0;
      error_count <= '0;
    end else if (clear) begin
      word_count  <= '0;
      error_count <= '0;
    end else if (count_enable && seeded) begin
      if (word_count != '1)
        word_count <= word_count + 1'b1;
      error_count <= error_sum[ERROR_W] ? '1 : error_sum[ERROR_W-1:0];
    end
  end

endmodule
