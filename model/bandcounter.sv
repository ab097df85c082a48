// Band counter: /2 cycles counted while the retimed gate is high, held after, cleared by cclear.
`timescale 1ps / 1fs

module bandcounter (
  input  logic       restart,
  input  logic       step,
  input  logic       gate,
  input  logic       cclear,
  input  int         half_edges,
  output logic [9:0] count
);

  always @(posedge restart)
    count = 10'd0;

  // The ripple counter wraps at 1024, as ten flip-flops do.
  always @(posedge step)
    if (cclear)
      count = 10'd0;
    else if (gate)
      count = count + 10'(half_edges);

endmodule
