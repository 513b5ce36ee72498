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

  logic [15:0] word_count;
  logic [20:0] early_sum;
  logic [20:0] late_sum;
  logic [20:0] total;
  logic [20:0] imbalance;
  logic [15:0] window_words;
  logic        balanced;
  logic        last_balanced;

  assign window_words = 16'd1 << window_log2;
  assign total        = early_sum + late_sum;
  assign imbalance    = early_sum > late_sum ? early_sum - late_sum : late_sum - early_sum;
  assign balanced     = total >= 21'(window_words >> 2) && (imbalance << 2) <= total;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_count    <= '0;
      early_sum     <= '0;
      late_sum      <= '0;
      last_balanced <= 1'b0;
      locked        <= 1'b0;
    end else if (!enable) begin
      word_count    <= '0;
      early_sum     <= '0;
      late_sum      <= '0;
      last_balanced <= 1'b0;
      locked        <= 1'b0;
    end else if (hold) begin
      locked <= locked;
    end else if (word_count == window_words - 16'd1) begin
      word_count    <= '0;
      early_sum     <= '0;
      late_sum      <= '0;
      last_balanced <= balanced;
      locked        <= balanced && last_balanced;
    end else begin
      word_count <= word_count + 16'd1;
      early_sum  <= early_sum + 21'(early_count);
      late_sum   <= late_sum + 21'(late_count);
    end
  end

endmodule
