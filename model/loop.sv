// Closed loop: the control logic pllctl around the analog model, with the register bus.
`timescale 1ps / 1fs

module loop (
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic        clk,
  output logic        locked,

  // INTEGRAL PATH ALONE, AS IN THE SETTLING RUN
  input  logic        integral_only,
  input  logic [7:0]  ki,
  input  logic [7:0]  kf,
  input  logic [7:0]  kp,
  input  logic [15:0] preset,        // 9.7
  input  logic [4:0]  band_set,
  input  logic [3:0]  ptrim_set,
  input  logic [2:0]  sel_set,

  // TEST CONTROLS
  input  logic        restart,
  input  real         init_band,
  input  logic        discharged,
  input  real         init_error,
  input  real         init_vp,
  input  real         init_vi,
  input  real         init_vref,
  input  real         init_vref_current,
  input  int          first_count,
  input  real         shift,
  input  real         pm_amp,
  input  real         pm_freq,
  input  real         pm_from,
  input  real         drift,
  input  real         drift_cross,
  input  real         trim_rel,
  input  real         spread,
  input  real         kick,
  input  real         extra,
  input  real         delay_shift,

  // MONITORS
  output real         error,
  output real         vp,
  output real         vi,
  output real         frequency,
  output real         widest,
  output int          pulses,
  output real         edge_now,
  output real         skew,
  output int          ratio,
  output int          cycles,
  output logic [4:0]  band,
  output logic [3:0]  ptrim,
  output logic [8:0]  code,
  output logic        pen,
  output logic        wide,
  output logic        fast
);

  logic       cmp, upflag, dnflag, clear, hold, gate, cclear;
  logic [2:0] sel;
  logic [9:0] count;

  // CONTROL LOGIC
  logic [4:0] logic_band;
  logic [3:0] logic_ptrim;
  logic [8:0] logic_code;
  logic [2:0] logic_sel;
  logic       logic_fast, logic_pen, logic_wide, logic_clear, logic_hold, logic_gate;
  logic       logic_cclear, logic_locked;

  pllctl pllctl (
    .clk, .rst_n, .addr, .wdata, .we, .rdata, .cmp, .upflag, .dnflag, .count,
    .band (logic_band), .fast (logic_fast), .sel (logic_sel), .ptrim (logic_ptrim),
    .pen (logic_pen), .wide (logic_wide), .clear (logic_clear), .hold (logic_hold),
    .code (logic_code), .gate (logic_gate), .cclear (logic_cclear), .locked (logic_locked)
  );

  // INTEGRAL PATH ALONE
  logic [12:0] path_out;
  logic        path_hold, path_clear;
  logic [8:0]  path_code;

  intpath intpath (
    .preset, .in ({1'b0, kp, kf, ki, dnflag, upflag, cmp, rst_n, clk}), .out (path_out)
  );

  assign path_hold  = path_out[12];
  assign path_clear = path_out[9];
  assign path_code  = path_out[8:0];

  always_comb begin
    if (integral_only) begin
      band   = band_set;
      ptrim  = ptrim_set;
      sel    = sel_set;
      fast   = 1'b0;
      pen    = 1'b1;
      wide   = 1'b1;
      gate   = 1'b0;
      cclear = 1'b0;
      hold   = path_hold;
      clear  = path_clear;
      code   = path_code;
      locked = 1'b0;
    end else begin
      band   = logic_band;
      ptrim  = logic_ptrim;
      sel    = logic_sel;
      fast   = logic_fast;
      pen    = logic_pen;
      wide   = logic_wide;
      gate   = logic_gate;
      cclear = logic_cclear;
      hold   = logic_hold;
      clear  = logic_clear;
      code   = logic_code;
      locked = logic_locked;
    end
  end

  // ANALOG SIDE
  pllmodel model (.*);

endmodule
