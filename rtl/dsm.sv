// Second-order delta-sigma modulator from the 9.7 integrator word to the 9-bit DAC code.
`timescale 1ns / 1ps

// Feed-forward structure with input feed-in (CIFF). Two delaying integrators,
// v1 += x - y and v2 += v1, are summed with the input into the quantiser as
// q = x + 2 v1 + v2, and y is the integer part of q. The signal transfer is 1
// and the noise transfer is (1 - z^-1)^2, so y stays within two codes of x and
// both states stay below one code in magnitude for any input sequence.
module dsm (
  input  logic        clk,
  input  logic        rst_n,   // asserted asynchronously, released on clk
  input  logic        run,     // low loads the word, synchronous to clk
  input  logic [15:0] word,    // 9.7, 32.0 to 479 + 127/128
  output logic [8:0]  code
);

  // STATE
  logic signed [11:0] v1, v2;  // 1/128 code
  logic [8:0] y;

  // Only the integer part of q and the low bits of the difference are kept.
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [18:0] q, difference;
  /* verilator lint_on UNUSEDSIGNAL */

  // QUANTISER
  assign q          = $signed({3'd0, word}) + (19'(v1) <<< 1) + 19'(v2);
  assign y          = q[15:7];
  assign difference = $signed({3'd0, word}) - $signed({3'd0, y, 7'd0});

  // INTEGRATORS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      v1   <= 12'sd0;
      v2   <= 12'sd0;
      code <= 9'd32;
    end else if (!run) begin
      v1   <= 12'sd0;
      v2   <= 12'sd0;
      code <= word[15:7];
    end else begin
      v1   <= v1 + $signed(difference[11:0]);
      v2   <= v2 + v1;
      code <= y;
    end
  end

endmodule
