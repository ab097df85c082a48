// Reset test of the logic top: every output known and at its reset value before any clock edge.
`timescale 1ns / 1ps

module reset_tb;

  import pllctl_pkg::*;

  localparam real PERIOD = 4.0;
  localparam int RESET_EDGES = 6;
  localparam int RUN_CYCLES = 3000;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic        we;
  logic [15:0] rdata;
  logic        cmp, upflag, dnflag;
  logic [9:0]  count;
  logic [4:0]  band;
  logic        fast, pen, wide, clear, hold, gate, cclear, locked;
  logic [2:0]  sel;
  logic [3:0]  ptrim;
  logic [8:0]  code;

  pllctl dut (.clk, .rst_n, .addr, .wdata, .we, .rdata, .cmp, .upflag, .dnflag, .count,
              .band, .fast, .sel, .ptrim, .pen, .wide, .clear, .hold, .code, .gate, .cclear,
              .locked);

  // The first rising edge is at 2 ns, after reset has been asserted and the outputs sampled.
  always #(PERIOD / 2) clk = ~clk;

  // INPUTS
  // Until release every input is unknown or toggles on its own, away from the clock.
  bit released = 1'b0;
  logic [31:0] lfsr = 32'h6b8b4567;

  always #1.3 begin
    lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    if (!released) begin
      upflag = lfsr[0];
      dnflag = lfsr[1];
      cmp    = lfsr[2] ? 1'bx : lfsr[3];
      count  = lfsr[4] ? 10'bx : lfsr[15:6];
    end else begin
      cmp   = lfsr[2];
      count = 10'd400 + 10'd10 * 10'(band);
    end
  end

  // OUTPUTS
  // Each output that is ever unknown once checking has begun is counted once.
  localparam int OUTPUTS = 16;
  string names[OUTPUTS] = '{"rdata", "band", "fast", "sel", "ptrim", "pen", "wide", "clear",
                            "hold", "code", "gate", "cclear", "locked", "rdata in reset",
                            "no lock after release", "reset in lock"};

  // RESET VALUES BEFORE ANY EDGE
  // Each output that is unknown or off its reset value before an edge is counted once, as
  // the output's own name with "before an edge".
  bit early[13];

  task automatic expect_reset(input string when);
    bit [12:0] wrong;
    wrong = {rdata !== 16'd0, band !== 5'd16, fast !== 1'b1, sel !== 3'b010,
             ptrim !== 4'd8, pen !== 1'b0, wide !== 1'b0, clear !== 1'b1, hold !== 1'b1,
             code !== WORD_MID[15:7], gate !== 1'b0, cclear !== 1'b0, locked !== 1'b0};
    for (int i = 0; i < 13; i++)
      if (wrong[12 - i] && !early[i]) begin
        early[i] = 1'b1;
        $display("%s unknown or off its reset value %s, at %0t", names[i], when, $time);
      end
  endtask
  bit unknown[OUTPUTS];
  bit checking = 1'b0;

  task automatic mark(input int index, input bit is_unknown);
    if (is_unknown && !unknown[index]) begin
      unknown[index] = 1'b1;
      $display("unknown %s at %0t", names[index], $time);
    end
  endtask

  task automatic sample();
    mark(0, $isunknown(rdata));
    mark(1, $isunknown(band));
    mark(2, $isunknown(fast));
    mark(3, $isunknown(sel));
    mark(4, $isunknown(ptrim));
    mark(5, $isunknown(pen));
    mark(6, $isunknown(wide));
    mark(7, $isunknown(clear));
    mark(8, $isunknown(hold));
    mark(9, $isunknown(code));
    mark(10, $isunknown(gate));
    mark(11, $isunknown(cclear));
    mark(12, $isunknown(locked));
  endtask

  always @(posedge clk) begin
    #0.5;
    if (checking)
      sample();
  end

  always @(negedge clk) begin
    #0.5;
    if (checking)
      sample();
  end

  int failures;

  initial begin
    $timeformat(-9, 1, " ns", 8);
    rst_n = 1'bx;
    addr  = 4'bx;
    wdata = 16'bx;
    we    = 1'bx;

    // reset asserted before the first edge, with every input unknown or toggling
    #0.5 rst_n = 1'b0;
    #0.2 expect_reset("at assertion");
    #1.1 expect_reset("before the first edge");
    repeat (2) @(posedge clk);
    checking = 1'b1;
    repeat (RESET_EDGES - 2) @(posedge clk);
    mark(13, rdata !== 16'd0);

    // release with known inputs, 1 ns after an edge
    #1;
    released = 1'b1;
    addr   = ADDR_STATUS;
    wdata  = 16'd0;
    we     = 1'b0;
    upflag = 1'b0;
    dnflag = 1'b0;
    rst_n  = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk);
    mark(14, dut.state != STATE_LOCK);

    // reset again in lock, between edges
    #1.3 rst_n = 1'b0;
    #0.2 expect_reset("in lock");
    mark(15, dut.state != STATE_START);

    failures = 0;
    foreach (unknown[i])
      failures += int'(unknown[i]);
    foreach (early[i])
      failures += int'(early[i]);
    $display("reset_unknowns = %0d", failures);
    $finish;
  end

endmodule
