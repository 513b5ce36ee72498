// Interpolator control states that the product slew limiter passes through from one code to
// another. The lane bench replays them on the transistor interpolator.
`timescale 1ns / 1ps

module tb_slew_sequence;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [5:0]  target;
  logic [5:0]  code;
  logic [1:0]  pol;
  logic [15:0] wt;
  logic [1:0]  final_pol;
  logic [15:0] final_wt;
  int          from_code;
  int          to_code;
  int          states;
  int          cycles;

  kudra_pi_slew slew (.clk, .rst_n, .target, .code, .pol, .wt);
  kudra_pi_decode final_decode (.code(target), .pol(final_pol), .wt(final_wt));

  always #5 clk = ~clk;

  function automatic bit settled();
    return code == target && pol == final_pol && wt == final_wt;
  endfunction

  initial begin
    if (!$value$plusargs("from=%d", from_code) || !$value$plusargs("to=%d", to_code)) begin
      $display("error: tb_slew_sequence needs +from=CODE and +to=CODE");
      $finish(1);
    end
    if (from_code < 0 || from_code > 63 || to_code < 0 || to_code > 63) begin
      $display("error: codes must lie from 0 to 63, got %0d and %0d", from_code, to_code);
      $finish(1);
    end

    // walk from the reset code to the start code
    rst_n = 1'bx;
    target = 6'(from_code);
    #1 rst_n = 1'b0;
    #11 rst_n = 1'b1;
    cycles = 0;
    while (!settled() && cycles < 100) begin
      @(posedge clk);
      #1 cycles++;
    end
    if (!settled()) begin
      $display("error: the limiter did not reach code %0d", from_code);
      $finish(1);
    end

    // every state on the way to the end code, the start included
    states = 0;
    $display("state %0d pol=%b wt=%b", states, pol, wt);
    target = 6'(to_code);
    #0;
    cycles = 0;
    while (!settled() && cycles < 100) begin
      @(posedge clk);
      #1 cycles++;
      states++;
      $display("state %0d pol=%b wt=%b", states, pol, wt);
    end
    if (!settled()) begin
      $display("error: the limiter did not reach code %0d", to_code);
      $finish(1);
    end
    $display("states = %0d", states + 1);
    $finish(0);
  end

endmodule
