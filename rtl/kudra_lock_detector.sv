// Lock detector: the loop is taken as locked when, over two windows of
// 2^window_log2 words in a row, the phase detector voted at least once every
// four words and early and late votes differ by at most a quarter of their sum.
// A bang-bang loop that tracks, at any frequency offset it can follow, dithers
// with balanced votes, while one that is still slewing votes one way. Hold
// freezes the detector while the eye scan holds the votes.
module kudra_lock_detector (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       hold,
  input  logic [3:0] window_log2,
  input  logic [4:0] early_count,
  input  logic [4:0] late_count,
  output logic       locked
);

  // A word holds at most 10 rising pairs, so a window of up to 2^15 words
  // holds at most 327,670 votes. We keep the total and the early-late
  // difference, which gives the same test as separate early and late sums.
  logic [15:0]        word_count;
  logic [18:0]        total;
  logic signed [19:0] difference;
  logic [18:0]        magnitude;
  logic               even_enough;
  logic               voted_enough;
  logic [15:0]        window_words;
  logic               balanced;
  logic               last_balanced;

  assign window_words = 16'd1 << window_log2;

  // at least one vote every four words, and early and late within a quarter of their sum
  assign magnitude    = difference[19] ? 19'(-difference) : difference[18:0];
  assign even_enough  = {magnitude, 2'b00} <= {2'b00, total};
  assign voted_enough = total >= 19'(window_words >> 2);
  assign balanced     = voted_enough && even_enough;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_count    <= '0;
      total         <= '0;
      difference    <= '0;
      last_balanced <= 1'b0;
      locked        <= 1'b0;
    end else if (!enable) begin
      word_count    <= '0;
      total         <= '0;
      difference    <= '0;
      last_balanced <= 1'b0;
      locked        <= 1'b0;
    end else if (hold) begin
      locked <= locked;
    end else if (word_count == window_words - 16'd1) begin
      word_count    <= '0;
      total         <= '0;
      difference    <= '0;
      last_balanced <= balanced;
      locked        <= balanced && last_balanced;
    end else begin
      word_count <= word_count + 16'd1;
      total      <= total + 19'(early_count) + 19'(late_count);
      difference <= difference + 20'(early_count) - 20'(late_count);
    end
  end

endmodule
