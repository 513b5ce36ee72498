// Slew limiter between a code writer and one interpolator.
// It moves the interpolator at most one code per cycle, the shorter way round,
// toward the target code. A polarity flips only in a cycle of its own while
// that branch's weight is zero, so a quadrant crossing takes two cycles: the
// weight moves first going up, the polarity flips first going down. Any other
// order would put a runt pulse on the interpolator's clock.
module kudra_pi_slew #(
  parameter logic [5:0] RESET_CODE = 6'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  target,
  output logic [5:0]  code,
  output logic [1:0]  pol,
  output logic [15:0] wt
);

  logic [5:0]  distance;
  logic [5:0]  next_code;
  logic [1:0]  next_pol;
  logic [15:0] next_wt;
  logic [1:0]  reset_pol;
  logic [15:0] reset_wt;
  logic [1:0]  flip;
  logic        flip_branch_idle;

  // one step the shorter way, upward on a tie
  assign distance  = target - code;
  assign next_code = (distance == 6'd0) ? code :
                     (distance <= 6'd32) ? code + 6'd1 : code - 6'd1;

  kudra_pi_decode next_decode (.code(next_code), .pol(next_pol), .wt(next_wt));
  kudra_pi_decode reset_decode (.code(RESET_CODE), .pol(reset_pol), .wt(reset_wt));

  // branch weight zero: I when every WT bit is set, Q when none is
  assign flip             = pol ^ next_pol;
  assign flip_branch_idle = (flip[0] && wt == 16'hffff) || (flip[1] && wt == 16'h0000);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= RESET_CODE;
      pol  <= reset_pol;
      wt   <= reset_wt;
    end else if (flip != 2'b00 && flip_branch_idle) begin
      pol <= next_pol;
      if (wt == next_wt)
        code <= next_code;
    end else begin
      wt   <= next_wt;
      code <= next_code;
    end
  end

endmodule
