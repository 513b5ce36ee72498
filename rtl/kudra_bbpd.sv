// Bang-bang phase detector that votes on rising data transitions only.
// For every k with DATA[k]=0 and DATA[k+1]=1 the edge sample between them
// says early (still 0) or late (already 1). Falling transitions never vote,
// so jitter on falling edges cannot pull the lock point. The last data and
// edge bits of the previous word give the vote across the word boundary.
module kudra_bbpd (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [19:0] data_word,
  input  logic [19:0] edge_word,
  output logic [4:0]  early_count,
  output logic [4:0]  late_count
);

  logic       last_data;
  logic       last_edge;
  logic [20:0] data_span;
  logic [19:0] edge_span;
  logic [4:0] early_sum;
  logic [4:0] late_sum;

  // bit j of edge_span lies between bits j and j+1 of data_span
  assign data_span = {data_word, last_data};
  assign edge_span = {edge_word[18:0], last_edge};

  always_comb begin
    early_sum = '0;
    late_sum  = '0;
    for (int j = 0; j < 20; j++) begin
      if (!data_span[j] && data_span[j+1]) begin
        if (edge_span[j])
          late_sum = late_sum + 5'd1;
        else
          early_sum = early_sum + 5'd1;
      end
    end
  end

  // A reset value of 1 keeps the first word from voting on a stale bit.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_data   <= 1'b1;
      last_edge   <= 1'b0;
      early_count <= '0;
      late_count  <= '0;
    end else begin
      last_data   <= data_word[19];
      last_edge   <= edge_word[19];
      early_count <= early_sum;
      late_count  <= late_sum;
    end
  end

endmodule
