// Analog side of the loop at the reference rate: every block model, stepped once a cycle.
`timescale 1ps / 1fs

module pllmodel (
  // LOGIC OUTPUTS
  input  logic [4:0] band,
  input  logic       fast,
  input  logic [2:0] sel,
  input  logic [3:0] ptrim,
  input  logic       pen,
  input  logic       wide,
  input  logic       clear,
  input  logic       hold,
  input  logic [8:0] code,
  input  logic       gate,
  input  logic       cclear,

  // LOGIC INPUTS
  output logic       clk,
  output logic       cmp,
  output logic       upflag,
  output logic       dnflag,
  output logic [9:0] count,

  // TEST CONTROLS
  input  logic       restart,      // rising edge: start every block again at the next cycle
  input  real        init_band,
  input  logic       discharged,
  input  real        init_error,
  input  real        init_vp,      // V, or 0 for vref
  input  real        init_vi,      // V, or 0 for the code's level
  input  real        init_vref,    // V, vref above its rest level
  input  real        init_vref_current,  // A, vref buffer's integrated current
  input  int         first_count,
  input  real        shift,
  input  real        pm_amp,
  input  real        pm_freq,
  input  real        pm_from,
  input  real        drift,
  input  real        drift_cross,
  input  real        trim_rel,
  input  real        spread,
  input  real        kick,
  input  real        extra,
  input  real        delay_shift,

  // MONITORS
  output real        error,        // s, at this cycle's reference edge
  output real        vp,           // V, level of the pump pulse on vp
  output real        vi,           // V, mean over the cycle
  output real        frequency,    // Hz
  output real        widest,       // s, longest PFD pulse that ended in the cycle
  output int         pulses,
  output real        edge_now,
  output real        skew,         // s, first divided edge of the cycle less edge_now, or 0
  output int         ratio,
  output int         cycles        // cycles stepped since the last restart
);
  import modelparam::*;

  real vref, r_filter, c_filter, pump_width;

  initial begin
    vref       = need("vref");
    r_filter   = need("r_filter");
    c_filter   = need("c_filter");
    pump_width = need("pump_width");
    cycles     = 0;
  end

  // STROBES
  logic go_restart = 0, go_ring_restart = 0, go_divider_restart = 0;
  logic go_reference = 0, go_dac = 0, go_start = 0, go_sampler = 0, go_strobe = 0,
        go_advance = 0, go_divider = 0, go_pfd = 0, go_vref = 0, go_finish = 0, go_count = 0;

  // BLOCKS
  real edge_next, vi_now, phase, pulse_frequency, phase_end, band_eff, held, area;
  real pulse_from, pulse_to, cp_area, edge_a, edge_b, edge_c;
  real init_area, vref_level, vref_area, vref_start;
  int  edges, half_edges;
  logic hold_first, clear_first, hold_second, clear_second, asked;
  real  cycle_start, half, cycle_end;

  reference reference (
    .step (go_reference), .restart (go_restart), .shift, .pm_amp, .pm_freq, .pm_from,
    .clk, .edge_now, .edge_next
  );

  dac dac (
    .restart (go_restart), .step (go_dac), .code, .edge_now, .edge_next, .init_vi, .vi, .vi_now
  );

  ring ring (
    .restart (go_ring_restart), .start (go_start), .advance (go_advance), .finish (go_finish),
    .band, .fast, .vi, .drift, .drift_cross, .trim_rel, .spread, .kick, .edge_now, .edge_next, .area, .pulse_from,
    .pulse_to, .cp_area, .vref_area, .init_band, .discharged, .init_error, .init_area, .error,
    .phase, .frequency, .pulse_frequency, .phase_end, .band_eff
  );

  sampler sampler (
    .step (go_sampler), .pen, .ptrim, .ratio, .error, .edge_now, .base (vref_level), .held, .area,
    .pulse_from, .pulse_to
  );

  vrefbuf vrefbuf (
    .restart (go_restart), .step (go_vref), .edge_now, .edge_next, .area, .pulse_from, .pulse_to,
    .cp_area, .init_level (init_vref), .init_current (init_vref_current), .level (vref_level),
    .level_area (vref_area)
  );

  comparator comparator (.strobe (go_strobe), .held, .cmp);

  divider divider (
    .restart (go_divider_restart), .step (go_divider), .sel, .edge_now, .edge_next, .phase,
    .phase_end, .frequency, .pulse_frequency, .pulse_from, .pulse_to, .extra, .delay_shift,
    .first_count, .edges, .edge_a, .edge_b, .edge_c, .half_edges, .ratio
  );

  pfd pfd (
    .restart (go_restart), .step (go_pfd), .edge_now, .edge_next, .cycle_start, .half,
    .cycle_end, .hold_first, .hold_second, .clear_first, .clear_second, .wide, .edges, .edge_a,
    .edge_b, .edge_c, .cp_area, .upflag, .dnflag, .widest, .pulses
  );

  bandcounter bandcounter (
    .restart (go_restart), .step (go_count), .gate, .cclear, .half_edges, .count
  );

  // CYCLE
  // Hold and clear change on both clock edges, so each half of the cycle is read 1 ps after
  // its edge. The whole cycle is then stepped after the falling edge, and its results reach
  // the logic before the next rising edge.
  initial asked = 1'b0;

  always @(posedge restart)
    asked = 1'b1;

  always @(posedge clk) begin
    #1;
    hold_first  = hold;
    clear_first = clear;
  end

  always @(negedge clk) begin
    #1;
    hold_second  = hold;
    clear_second = clear;
    cycle_start  = $floor($realtime * 1e-12 / TREF) * TREF;
    half         = cycle_start + TREF / 2.0;
    cycle_end    = cycle_start + TREF;
    if (asked) begin
      asked     = 1'b0;
      init_area = init_vp != 0.0 ? (init_vp - vref) * r_filter * c_filter : 0.0;
      cycles    = 0;
      go_restart = 1'b1;
      #0.001 go_ring_restart = 1'b1;
      #0.001 go_divider_restart = 1'b1;
      #0.001 {go_restart, go_ring_restart, go_divider_restart} = '0;
    end else begin
      go_reference = 1'b1;
      #0.001 go_dac = 1'b1;
      #0.001 go_start = 1'b1;
      #0.001 go_sampler = 1'b1;
      #0.001 go_strobe = 1'b1;
      #0.001 go_advance = 1'b1;
      #0.001 go_divider = 1'b1;
      #0.001 go_pfd = 1'b1;
      vref_start = vref_level;
      #0.001 go_vref = 1'b1;
      #0.001 go_finish = 1'b1;
      #0.001 go_count = 1'b1;
      #0.001;
      {go_reference, go_dac, go_start, go_sampler, go_strobe, go_advance, go_divider, go_pfd,
       go_vref, go_finish, go_count} = '0;
      vp     = vref + vref_start + area / pump_width;
      skew   = edges > 0 ? edge_a - edge_now : 0.0;
      cycles = cycles + 1;
    end
  end

endmodule
