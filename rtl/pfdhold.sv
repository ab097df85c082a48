// Hold and clear of the dead-zone PFD, released on a falling reference edge.
`timescale 1ns / 1ps

module pfdhold (
  input  logic clk,
  input  logic rst_n,        // synchronous to the rising edge of clk
  input  logic locked,
  input  logic flag_clear,   // one cycle after a flag read
  output logic hold,
  output logic clear
);

  // RELEASE FLOP
  // It runs on the falling edge, which lies 2 ns from both rising reference edges in lock,
  // so the PFD restarts with the reference edge and the divided edge near each other
  // whichever comes first. A flag read while locked holds the PFD for one cycle, to undo
  // a PFD that a lost or extra divided edge has left one edge off.
  logic held;

  always_ff @(negedge clk)
    held <= !rst_n | (flag_clear & locked);

  // OUTPUTS
  // rst_n enters both outputs directly, so the PFD and its flags are reset from the first
  // instant of reset, before any clock edge. The flop needs no asynchronous set, because
  // reset spans at least one falling edge and held then covers the rest of the cycle.
  assign hold  = !rst_n | held;
  assign clear = hold | flag_clear;

endmodule
