// R-2R DAC and its buffer: vi follows the code's level through the buffer's output RC.
`timescale 1ps / 1fs

module dac (
  input  logic       restart,
  input  logic       step,
  input  logic [8:0] code,
  input  real        edge_now,
  input  real        edge_next,
  input  real        init_vi,    // V at restart, or 0 to start at the code's level
  output real        vi,         // V, mean over the cycle
  output real        vi_now      // V at edge_next
);
  import modelparam::*;

  real vi_low, vi_mid, vi_high, dac_tau;

  initial begin
    vi_low  = need("vi_low");
    vi_mid  = need("vi_mid");
    vi_high = need("vi_high");
    dac_tau = need("dac_tau");
    vi_now  = 0.0;
    vi      = 0.0;
  end

  // The buffer's gain falls toward the ends of its range, so the level follows a parabola
  // through the three measured codes. At ss its middle lies 1 mV below the straight line.
  function automatic real level(input logic [8:0] value);
    real x;
    x = value;
    return vi_low * (x - 256.0) * (x - 479.0) / ((32.0 - 256.0) * (32.0 - 479.0))
         + vi_mid * (x - 32.0) * (x - 479.0) / ((256.0 - 32.0) * (256.0 - 479.0))
         + vi_high * (x - 32.0) * (x - 256.0) / ((479.0 - 32.0) * (479.0 - 256.0));
  endfunction

  real target, span, decay, start;

  always @(posedge restart) begin
    vi_now = init_vi != 0.0 ? init_vi : level(code);
    vi     = vi_now;
  end

  always @(posedge step) begin
    target = level(code);
    span   = edge_next - edge_now;
    decay  = $exp(-span / dac_tau);
    start  = vi_now;
    vi     = target + (start - target) * dac_tau / span * (1.0 - decay);
    vi_now = target + (start - target) * decay;
  end

endmodule
