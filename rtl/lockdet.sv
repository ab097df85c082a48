// Lock detector: quiet PFD flags and a balanced comparator, lost on any flag read or clamp.
`timescale 1ns / 1ps

module lockdet
  import pllctl_pkg::*;
(
  input  logic clk,
  input  logic rst_n,      // asserted asynchronously, released on clk
  input  logic run,        // low clears the detector
  input  logic cmp,
  input  logic flag_read,  // one cycle after the integrator reads a flag
  input  logic clamp,      // either integrator clamp, unfiltered
  output logic locked,
  output logic lost        // one cycle, as locked falls
);

  logic       cmp_q;
  logic [8:0] quiet;
  logic [5:0] position;
  logic [6:0] ones, ones_next;
  logic       balanced, upset;

  assign upset     = flag_read | clamp;
  assign ones_next = ones + 7'(cmp_q);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_q    <= 1'b0;
      quiet    <= 9'd0;
      position <= 6'd0;
      ones     <= 7'd0;
      balanced <= 1'b0;
      locked   <= 1'b0;
      lost     <= 1'b0;
    end else if (!run) begin
      cmp_q    <= 1'b0;
      quiet    <= 9'd0;
      position <= 6'd0;
      ones     <= 7'd0;
      balanced <= 1'b0;
      locked   <= 1'b0;
      lost     <= 1'b0;
    end else begin
      cmp_q <= cmp;

      // QUIET CYCLES
      if (upset)
        quiet <= 9'd0;
      else if (quiet != 9'(LOCK_CYCLES - 1))
        quiet <= quiet + 9'd1;

      // COMPARATOR BALANCE
      position <= position + 6'd1;
      if (position == 6'(WINDOW_CYCLES - 1)) begin
        ones     <= 7'd0;
        balanced <= ones_next >= 7'(BALANCE_LOW) && ones_next <= 7'(BALANCE_HIGH);
      end else begin
        ones <= ones_next;
      end

      // LOCK FLAG
      // Locked stays high through the cycle after a read, so the PFD hold sees it.
      lost <= locked & upset;
      if (upset)
        locked <= 1'b0;
      else if (quiet == 9'(LOCK_CYCLES - 1) && balanced)
        locked <= 1'b1;
    end
  end

endmodule
