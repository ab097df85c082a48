// Proportional-path trim code from the table of the selected ratio and the band's group of four.
`timescale 1ns / 1ps

module trim (
  input  logic        clk,
  input  logic        rst_n,      // asserted asynchronously, released on clk
  input  logic [1:0]  ratio,      // 0, 1, 2 for N = 16, 18, 20
  input  logic [1:0]  group,      // band[2:1]
  input  logic [15:0] trim16,
  input  logic [15:0] trim18,
  input  logic [15:0] trim20,
  input  logic        override,
  input  logic [3:0]  forced,
  output logic [3:0]  ptrim
);

  logic [15:0] table_row;
  logic [3:0]  field;

  assign table_row = ratio == 2'd0 ? trim16 : (ratio == 2'd1 ? trim18 : trim20);
  assign field     = table_row[{group, 2'b00} +: 4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      ptrim <= 4'd8;
    else
      ptrim <= override ? forced : field;
  end

endmodule
