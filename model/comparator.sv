// StrongARM comparator: sign of the held differential at the strobe, latched to the next strobe.
`timescale 1ps / 1fs

module comparator (
  input  logic strobe,
  input  real  held,     // V, holdp less holdn
  output logic cmp       // 1 when holdn is above holdp (ring late)
);
  import modelparam::*;

  real cmp_offset;

  initial begin
    cmp_offset = need("cmp_offset");
    cmp        = 1'b0;
  end

  always @(posedge strobe)
    cmp = -held + cmp_offset > 0.0;

endmodule
