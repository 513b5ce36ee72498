`timescale 1ns/1ps
// Slew-rule checks on one interpolator's controls, every core cycle
module tb_slew_monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  target,
  input  logic [1:0]  pol,
  input  logic [15:0] wt
);
  import tb_kudra_pkg::*;

  int violations, steps, flips, crossings, wraps, cycles;
  bit started;
  logic [1:0]  last_pol, canonical_pol;
  logic [15:0] last_wt, canonical_wt;
  logic [5:0]  last_target;
  int          last_code;

  always @(posedge clk or negedge rst_n) begin
    int code, delta, wanted;
    logic [1:0] flip;

    if (rst_n !== 1'b1) begin
      started = 0;
    end else begin
      code = phase_code(pol, wt);
      if (code < 0) begin
        violations++;
        $display("slew: illegal control word pol=%b wt=%b at %t", pol, wt, $time);
      end else if (started) begin
        cycles++;
        delta  = wrap_signed(code, last_code);
        wanted = wrap_signed(int'(last_target), last_code);
        flip   = pol ^ last_pol;

        // one code per cycle, the shorter way (up on a tie)
        if (delta > 1 || delta < -1) begin
          violations++;
          $display("slew: code jumped %0d -> %0d at %t", last_code, code, $time);
        end
        if (delta != 0) begin
          steps++;
          if ((delta > 0) != (wanted > 0 || wanted == -32)) begin
            violations++;
            $display("slew: step %0d -> %0d goes the long way to %0d at %t",
                     last_code, code, last_target, $time);
          end
          if (code / 16 != last_code / 16) crossings++;
          if ((code == 0 && last_code == 63) || (code == 63 && last_code == 0)) wraps++;
        end

        // a polarity flips alone, on a branch of zero weight
        if (flip != 2'b00) begin
          flips++;
          if (wt != last_wt || $countones(flip) != 1 ||
              (flip[0] && wt != 16'hffff) || (flip[1] && wt != 16'h0000)) begin
            violations++;
            $display("slew: polarity %b -> %b with wt %h -> %h at %t",
                     last_pol, pol, last_wt, wt, $time);
          end
        end

        // no stall while away from the target's own control word
        spec_decode(int'(last_target), canonical_pol, canonical_wt);
        if ((last_pol != canonical_pol || last_wt != canonical_wt) &&
            pol == last_pol && wt == last_wt) begin
          violations++;
          $display("slew: stalled at code %0d with target %0d at %t", last_code, last_target, $time);
        end
      end
      started     = 1;
      last_pol    = pol;
      last_wt     = wt;
      last_code   = code;
      last_target = target;
    end
  end

  task automatic clear();
    violations = 0;
    steps      = 0;
    flips      = 0;
    crossings  = 0;
    wraps      = 0;
    cycles     = 0;
  endtask

endmodule
