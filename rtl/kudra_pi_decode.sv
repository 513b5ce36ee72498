// Interpolator code to I/Q polarity and thermometer Q weight
module kudra_pi_decode (
  input  logic [5:0]  code,
  output logic [1:0]  pol,
  output logic [15:0] wt
);

  logic [1:0] quadrant;
  logic [3:0] step;
  logic [4:0] q_weight;

  assign quadrant = code[5:4];
  assign step     = code[3:0];

  // I inverted in quadrants 1 and 2, Q inverted in quadrants 2 and 3
  assign pol[0] = quadrant[1] ^ quadrant[0];
  assign pol[1] = quadrant[1];

  // Q weight rises in even quadrants and falls in odd ones
  assign q_weight = quadrant[0] ? 5'd16 - {1'b0, step} : {1'b0, step};

  always_comb begin
    for (int i = 0; i < 16; i++)
      wt[i] = 5'(i) < q_weight;
  end

endmodule
