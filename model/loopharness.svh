// BUS AND CONTROLS
logic        rst_n = 1'b0, we = 1'b0;
logic [3:0]  addr = 4'd9;
logic [15:0] wdata = 16'd0, rdata;
logic        clk, locked;

logic        integral_only = 1'b0;
logic [7:0]  ki = 8'd0, kf = 8'd0, kp = 8'd0;
logic [15:0] preset = 16'd32768;
logic [4:0]  band_set = 5'd0;
logic [3:0]  ptrim_set = 4'd8;
logic [2:0]  sel_set = 3'b010;

logic restart = 1'b0, discharged = 1'b0;
real  init_band = 16.0, init_error = 0.0, init_vp = 0.0, init_vi = 0.0;
real  init_vref = 0.0, init_vref_current = 0.0;
int   first_count = 0;
real  shift = 0.0, pm_amp = 0.0, pm_freq = 0.0, pm_from = 0.0, drift = 0.0, drift_cross = 0.0;
real  trim_rel = 0.0, spread = 1.0, kick = 0.0, extra = 0.0, delay_shift = 0.0;

real        error, vp, vi, frequency, widest, edge_now, skew;
int         pulses, ratio, cycles;
logic [4:0] band;
logic [3:0] ptrim;
logic [8:0] code;
logic       pen, wide, fast;

loop loop (.*);

// REGISTER ACCESS
task automatic write(input logic [3:0] where, input logic [15:0] value);
  @(negedge clk);
  addr  = where;
  wdata = value;
  we    = 1'b1;
  @(negedge clk);
  we    = 1'b0;
  addr  = 4'd9;
endtask

task automatic read(input logic [3:0] where, output logic [15:0] value);
  addr = where;
  #1 value = rdata;
  addr = 4'd9;
endtask

// RESET
// Every block model starts again, the logic is reset for four edges and released 1 ns after
// a rising edge, and three more edges pass before the bus is used.
task automatic reset_loop(output real released);
  restart = 1'b1;
  @(negedge clk);
  #2 restart = 1'b0;
  rst_n = 1'b0;
  repeat (4) @(posedge clk);
  #1000 rst_n = 1'b1;
  released = $realtime * 1e-12;
  repeat (3) @(posedge clk);
endtask
