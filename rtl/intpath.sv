// Integral path of the loop, integrator, modulator and PFD hold, with packed buses for d_cosim.
`timescale 1ns / 1ps

// The d_cosim shims of Icarus and Verilator handle at most 32 bits a port, so
// the inputs take two buses. Verilator lists a 16-bit port ahead of a 30-bit
// one whatever the declaration order, so preset is declared first to give the
// same order in both simulators.
module intpath (
  input  logic [15:0] preset,  // 9.7
  input  logic [29:0] in,
  output logic [12:0] out
);

  // INPUT FIELDS
  logic       clk, rst_n, cmp, upflag, dnflag, locked;
  logic [7:0] ki, kf, kp;

  assign clk    = in[0];
  assign rst_n  = in[1];
  assign cmp    = in[2];
  assign upflag = in[3];
  assign dnflag = in[4];
  assign ki     = in[12:5];
  assign kf     = in[20:13];
  assign kp     = in[28:21];
  assign locked = in[29];      // static until the lock detector exists

  // DATAPATH
  logic [15:0] word;
  logic [8:0]  code;
  logic        flag_clear, clear, hold, clamp_low, clamp_high;

  // The co-simulation holds rst_n over whole clock edges, so the integrator and modulator
  // take it as their synchronous run and load the preset input, as the logic top does.
  integrator integrator (
    .clk, .rst_n (1'b1), .run (rst_n), .cmp, .upflag, .dnflag, .ki, .kf, .kp, .preset,
    .word, .clear (flag_clear), .clamp_low, .clamp_high
  );

  dsm dsm (.clk, .rst_n (1'b1), .run (rst_n), .word, .code);

  pfdhold pfdhold (.clk, .rst_n, .locked, .flag_clear, .hold, .clear);

  // The DAC takes the preset from the first instant of reset, before any clock edge, so
  // the integral varactor is already settled when the loop starts.
  logic [8:0] held;

  assign held = preset[15:7] < 9'd32  ? 9'd32  :
                preset[15:7] > 9'd479 ? 9'd479 : preset[15:7];

  assign out = {hold, clamp_high, clamp_low, clear, rst_n ? code : held};

endmodule
