// 2:1 gearbox from the 200 MHz AFE words to the 100 MHz core word.
// The AFE words change near the falling edge of clk200, so they are captured
// on its rising edge. The core clock is clk200 divided by two, and the 20-bit
// words are updated on the clk200 edge where clk_core falls, so they are
// stable for half a core period on either side of the core's capture edge.
module kudra_gearbox (
  input  logic        clk200,
  input  logic        rst_n,
  input  logic [9:0]  data_in,
  input  logic [9:0]  edge_in,
  output logic        clk_core,
  output logic [19:0] data_word,
  output logic [19:0] edge_word
);

  logic [9:0] data_first;
  logic [9:0] edge_first;

  always_ff @(posedge clk200 or negedge rst_n) begin
    if (!rst_n) begin
      clk_core   <= 1'b0;
      data_first <= '0;
      edge_first <= '0;
      data_word  <= '0;
      edge_word  <= '0;
    end else begin
      clk_core <= ~clk_core;

      // earlier word on the core's rising edge, whole word on its falling edge
      if (!clk_core) begin
        data_first <= data_in;
        edge_first <= edge_in;
      end else begin
        data_word <= {data_in, data_first};
        edge_word <= {edge_in, edge_first};
      end
    end
  end

endmodule
