// Shared helpers of the logic testbenches
package tb_kudra_pkg;

  // signed distance a - b around the 64-code circle, -32..31
  function automatic int wrap_signed(int a, int b);
    int d;
    d = (a - b) % 64;
    if (d < 0) d += 64;
    if (d >= 32) d -= 64;
    return d;
  endfunction

  function automatic bit is_thermometer(logic [15:0] wt);
    return !$isunknown(wt) && ((wt & (wt + 16'd1)) == 16'd0);
  endfunction

  // Code of the phasor made by the signed I and Q weights, read from the
  // interpolator's controls alone. Returns -1 for an illegal control word.
  function automatic int phase_code(logic [1:0] pol, logic [15:0] wt);
    int q_weight, i_weight;
    bit i_negative, q_negative;
    if ($isunknown(pol) || !is_thermometer(wt)) return -1;
    q_weight   = $countones(wt);
    i_weight   = 16 - q_weight;
    i_negative = pol[0];
    q_negative = pol[1];
    if (q_weight == 0) return i_negative ? 32 : 0;
    if (i_weight == 0) return q_negative ? 48 : 16;
    if (!i_negative && !q_negative) return q_weight;
    if ( i_negative && !q_negative) return 16 + i_weight;
    if ( i_negative &&  q_negative) return 32 + q_weight;
    return 48 + i_weight;
  endfunction

  // POL and WT of a code, straight from the quadrant table
  task automatic spec_decode(input int code, output logic [1:0] pol, output logic [15:0] wt);
    int quadrant, step, q_weight;
    quadrant = code / 16;
    step     = code % 16;
    case (quadrant)
      0: begin pol = 2'b00; q_weight = step;      end
      1: begin pol = 2'b01; q_weight = 16 - step; end
      2: begin pol = 2'b11; q_weight = step;      end
      default: begin pol = 2'b10; q_weight = 16 - step; end
    endcase
    for (int i = 0; i < 16; i++) wt[i] = (i < q_weight);
  endtask

  // PRBS7, x^7 + x^6 + 1, from the all-ones state; bit n is the nth bit sent
  function automatic logic [126:0] prbs7();
    logic [6:0]   state;
    logic [126:0] pattern;
    state = 7'h7f;
    for (int n = 0; n < 127; n++) begin
      pattern[n] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    return pattern;
  endfunction

  // standard normal distribution function (Abramowitz and Stegun 7.1.26)
  function automatic real normal_cdf(real x);
    real z, t, y;
    z = (x < 0.0 ? -x : x) / 1.4142135623730951;
    t = 1.0 / (1.0 + 0.3275911 * z);
    y = 1.0 - (((((1.061405429 * t - 1.453152027) * t) + 1.421413741) * t
               - 0.284496736) * t + 0.254829592) * t * $exp(-z * z);
    return x < 0.0 ? 0.5 * (1.0 - y) : 0.5 * (1.0 + y);
  endfunction

endpackage
