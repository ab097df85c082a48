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

  real vi_low, vi_high, dac_tau;

  initial begin
    vi_low  = need("vi_low");
    vi_high = need("vi_high");
    dac_tau = need("dac_tau");
    vi_now  = 0.0;
    vi      = 0.0;
  end

  function automatic real level(input logic [8:0] value);
    return vi_low + (value - 32.0) * (vi_high - vi_low) / 447.0;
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
