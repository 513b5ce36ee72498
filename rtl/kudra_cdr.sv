// Second-order bang-bang loop filter.
// Each word's net vote (early minus late) is added into a phase accumulator
// with FRAC fractional bits (proportional path) and into a frequency register
// that the accumulator integrates (integral path). The integer part of the
// accumulator is the data interpolator code, and the edge code sits
// edge_offset codes above it. A late vote lowers the code, which samples earlier.
module kudra_cdr #(
  parameter int KP_SHIFT = 5,
  parameter int KI_SHIFT = 13,
  parameter int FRAC     = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] early_count,
  input  logic [4:0] late_count,
  input  logic [5:0] edge_offset,
  output logic [5:0] data_code,
  output logic [5:0] edge_code
);

  localparam int PHASE_W = 6 + FRAC;
  localparam int FREQ_W  = FRAC + 3;
  localparam logic signed [FREQ_W:0] FREQ_MAX = (FREQ_W + 1)'((1 << (FREQ_W - 1)) - 1);
  localparam logic signed [FREQ_W:0] FREQ_MIN = -FREQ_MAX;

  logic signed [5:0]         vote;
  logic signed [FREQ_W:0]    freq_sum;
  logic signed [FREQ_W-1:0]  freq;
  logic signed [PHASE_W-1:0] phase_step;
  logic        [PHASE_W-1:0] phase;

  assign vote = $signed({1'b0, early_count}) - $signed({1'b0, late_count});

  // integral path, saturating
  assign freq_sum = (FREQ_W + 1)'(freq) + ((FREQ_W + 1)'(vote) <<< (FRAC - KI_SHIFT));

  // proportional path plus frequency
  assign phase_step = (PHASE_W'(vote) <<< (FRAC - KP_SHIFT)) + PHASE_W'(freq);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      freq  <= '0;
      phase <= '0;
    end else begin
      if (freq_sum > FREQ_MAX)
        freq <= FREQ_MAX[FREQ_W-1:0];
      else if (freq_sum < FREQ_MIN)
        freq <= FREQ_MIN[FREQ_W-1:0];
      else
        freq <= freq_sum[FREQ_W-1:0];

      phase <= phase + PHASE_W'(phase_step);
    end
  end

  assign data_code = phase[PHASE_W-1 -: 6];
  assign edge_code = data_code + edge_offset;

endmodule
