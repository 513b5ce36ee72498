// PRBS7 (x^7 + x^6 + 1) twenty bits a word, bit 0 first. History bit 6 is the
// last bit sent. Each bit is the XOR of the bits 7 and 6 places before it.
module kudra_prbs_generator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  load_history,
  input  logic        invert_first,
  output logic [19:0] word
);

  logic [6:0]  history;
  logic [26:0] stream;

  // seven known bits, then twenty new ones
  assign stream[6:0] = history;
  for (genvar n = 7; n < 27; n++) begin : next_bit
    assign stream[n] = stream[n-7] ^ stream[n-6];
  end

  assign word = {stream[26:8], stream[7] ^ invert_first};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      history <= 7'h7f;
    else if (load)
      history <= load_history;
    else
      history <= stream[26:20];
  end

endmodule
