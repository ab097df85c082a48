// 250 MHz reference: the logic clock and the analog edge times with jitter, modulation and steps.
`timescale 1ps / 1fs

module reference (
  input  logic step,
  input  logic restart,
  input  real  shift,       // s, phase step of the mode
  input  real  pm_amp,      // s
  input  real  pm_freq,     // Hz
  input  real  pm_from,     // s, start of the modulation
  output logic clk,
  output real  edge_now,    // s, rising edge that opens this cycle
  output real  edge_next    // s, rising edge that closes it
);
  import modelparam::*;

  real ref_jitter;
  longint unsigned state;

  initial begin
    ref_jitter = noise_on() ? need("ref_jitter") : 0.0;
    state      = seeded(1);
    clk        = 1'b0;
    edge_now   = 0.0;
    edge_next  = TREF;
  end

  // LOGIC CLOCK
  // Nominal edges, rising at every multiple of 4 ns. The analog edges move from these by
  // picoseconds only, which the logic's timing never resolves.
  initial begin
    #4000;
    forever begin
      clk = 1'b1;
      #2000 clk = 1'b0;
      #2000;
    end
  end

  // EDGE TIME
  function automatic real offset(input real nominal);
    real phase;
    phase = shift;
    if (pm_amp != 0.0 && nominal >= pm_from)
      phase = phase + pm_amp * $sin(6.283185307179586 * pm_freq * (nominal - pm_from));
    return phase;
  endfunction

  real nominal;
  longint unsigned first;

  always @(posedge restart) begin
    nominal   = ($floor($realtime * 1e-12 / TREF) + 1.0) * TREF;
    edge_next = nominal + offset(nominal);
  end

  always @(posedge step) begin
    nominal   = ($floor($realtime * 1e-12 / TREF) + 1.0) * TREF;
    first     = next(state);
    state     = next(first);
    edge_now  = edge_next;
    edge_next = nominal + offset(nominal) + ref_jitter * gauss(first, state);
  end

endmodule
