// Second-order bang-bang loop filter.
// Each word's net vote (early minus late) is added into a phase accumulator
// with FRAC fractional bits (proportional path, 2^-kp_shift code a vote) and
// into a frequency register (integral path, 2^-ki_shift code a vote a word)
// that the accumulator integrates. The integer part of the accumulator is the
// data interpolator code, and the edge code sits edge_offset codes above it.
// A late vote lowers the code, which samples earlier. While hold_votes is
// asserted the votes count for nothing, and the phase moves by the frequency
// register alone. While follow is asserted the accumulator sits on
// follow_code and the frequency register keeps its value, so the loop takes
// over from that code when follow is released.
module kudra_cdr #(
  parameter int FRAC = 16
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic [4:0]          early_count,
  input  logic [4:0]          late_count,
  input  logic [3:0]          kp_shift,
  input  logic [3:0]          ki_shift,
  input  logic [5:0]          edge_offset,
  input  logic                load,
  input  logic [5:0]          load_code,
  input  logic                hold_votes,
  input  logic                follow,
  input  logic [5:0]          follow_code,
  output logic [5:0]          data_code,
  output logic [5:0]          edge_code,
  output logic signed [FRAC+2:0] freq
);

  localparam int PHASE_W = 6 + FRAC;
  localparam int FREQ_W  = FRAC + 3;
  // half a code a word, so the slew limiter (16 codes in 17 words) can follow it with the proportional steps on top
  localparam logic signed [FREQ_W:0] FREQ_MAX = (FREQ_W + 1)'((1 << (FRAC - 1)) - 1);
  localparam logic signed [FREQ_W:0] FREQ_MIN = -FREQ_MAX;

  logic signed [5:0]         vote;
  logic [4:0]                kp_amount;
  logic [4:0]                ki_amount;
  logic signed [FREQ_W:0]    freq_sum;
  logic signed [PHASE_W-1:0] phase_step;
  logic        [PHASE_W-1:0] phase;

  assign vote = hold_votes ? 6'sd0 : $signed({1'b0, early_count}) - $signed({1'b0, late_count});

  // shifts of 17 and above are taken as 16, which no 4-bit gain reaches
  assign kp_amount = 5'(FRAC) - {1'b0, kp_shift};
  assign ki_amount = 5'(FRAC) - {1'b0, ki_shift};

  // integral path, saturating
  assign freq_sum = (FREQ_W + 1)'(freq) + ((FREQ_W + 1)'(vote) <<< ki_amount);

  // proportional path plus frequency
  assign phase_step = (PHASE_W'(vote) <<< kp_amount) + PHASE_W'(freq);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      freq  <= '0;
      phase <= '0;
    end else if (load) begin
      freq  <= '0;
      phase <= {load_code, {FRAC{1'b0}}};
    end else if (follow) begin
      // mid-code, so the first votes after release move the code neither way at once
      phase <= {follow_code, 1'b1, {(FRAC - 1){1'b0}}};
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
