// Control logic of the loop in the reference clock domain, with its integral path and registers.
`timescale 1ns / 1ps

module pllctl
  import pllctl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  input  logic        cmp,
  input  logic        upflag,
  input  logic        dnflag,
  input  logic [9:0]  count,
  output logic [4:0]  band,
  output logic        fast,
  output logic [2:0]  sel,
  output logic [3:0]  ptrim,
  output logic        pen,
  output logic        wide,
  output logic        clear,
  output logic        hold,
  output logic [8:0]  code,
  output logic        gate,
  output logic        cclear,
  output logic        locked
);

  // RESET SYNCHRONISER
  // Asserted at once, released on the second rising edge. rst_n also enters the gate behind
  // it, so every flop after it is reset asynchronously, before the first clock edge, and the
  // PFD hold and the code follow it with no edge at all.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1] & rst_n;

  // REGISTERS
  logic        auto, restart, band_override, code_override, trim_override;
  logic [1:0]  ratio_set, ratio;
  logic [7:0]  ki_set, kf_set, kp_set;
  logic [15:0] trim16, trim18, trim20;
  logic [4:0]  band_set;
  logic [3:0]  ptrim_set;
  logic [8:0]  code_set;

  state_t      state;
  logic        busy, failed;
  logic [2:0]  error;
  logic [7:0]  hops, losses;
  logic [9:0]  last_count;

  regs regs (
    .clk, .rst_n (reset_n), .addr, .wdata, .we, .rdata,
    .auto, .restart, .band_override, .code_override, .trim_override,
    .ratio (ratio_set), .ki (ki_set), .kf (kf_set), .kp (kp_set),
    .trim16, .trim18, .trim20, .band_set, .ptrim_set, .code_set,
    .locked, .busy, .failed, .state (state), .band, .error, .code, .ptrim,
    .count (last_count), .hops, .losses
  );

  // SEQUENCER
  logic       search_run, search_done;
  logic [4:0] search_band;
  logic [2:0] search_error;
  logic       flag_clear, clamp_low, clamp_high, lost;
  logic       pfd_run, integrator_run, frequency_gains, integral_gain, lock_run, detected;

  sequencer sequencer (
    .clk, .rst_n (reset_n),
    .auto, .restart, .band_override, .code_override, .band_set, .ratio_set,
    .search_run, .search_band, .search_done, .search_error,
    .flag_read (flag_clear), .clamp_low, .clamp_high, .locked (detected), .lost,
    .state, .band, .ratio, .fast, .pen, .wide, .pfd_run, .integrator_run,
    .frequency_gains, .integral_gain, .lock_run,
    .busy, .failed, .error, .hops, .losses
  );

  assign sel = {1'b0, ratio};

  // BAND SEARCH
  // The target is 32 N counts of the divide-by-2 output over the gate.
  logic [9:0] target;
  logic       span_bottom;

  assign target = 10'd512 + {2'd0, ratio, 6'd0};

  bandsearch bandsearch (
    .clk, .rst_n (reset_n), .run (search_run), .target, .count,
    .band (search_band), .gate, .bottom (span_bottom), .cclear, .done (search_done),
    .error (search_error), .last_count
  );

  // TRIM
  trim trim (
    .clk, .rst_n (reset_n), .ratio, .group (band[2:1]), .trim16, .trim18, .trim20,
    .override (trim_override), .forced (ptrim_set), .ptrim
  );

  // INTEGRAL PATH
  // The integrator and modulator are held at their preset outside acquisition. During the
  // search the DAC swings between the ends of its span instead, so that each count reads the
  // band at the middle of the span. Under the code override the preset is CODESET, and it
  // follows the override a cycle late, as the integrator's hold does, so the integrator
  // starts from CODESET once the override is cleared.
  logic        pfd_reset_n, preset_set;
  logic [7:0]  ki, kf, kp;
  logic [15:0] preset, word;
  logic [8:0]  modulated;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      preset_set <= 1'b0;
    else
      preset_set <= code_override;
  end

  assign pfd_reset_n        = reset_n & pfd_run;
  assign preset             = preset_set ? {code_set, 7'd0} : WORD_MID;
  assign ki                 = integral_gain ? ki_set : 8'd0;
  assign kf                 = frequency_gains ? kf_set : 8'd0;
  assign kp                 = frequency_gains ? kp_set : 8'd0;

  integrator integrator (
    .clk, .rst_n (reset_n), .run (integrator_run), .cmp, .upflag, .dnflag, .ki, .kf, .kp, .preset,
    .word, .clear (flag_clear), .clamp_low, .clamp_high
  );

  dsm dsm (.clk, .rst_n (reset_n), .run (integrator_run), .word, .code (modulated));

  pfdhold pfdhold (.clk, .rst_n (pfd_reset_n), .locked, .flag_clear, .hold, .clear);

  // The DAC shows the code of WORD_MID from the first instant of reset, before any clock
  // edge, and the preset from the first cycle that the integrator is held.
  assign code = !reset_n ? WORD_MID[15:7]
              : code_override ? code_set
              : search_run ? (span_bottom ? CODE_BOTTOM : CODE_TOP)
              : !integrator_run ? preset[15:7]
              : modulated;

  // LOCK DETECTOR
  lockdet lockdet (
    .clk, .rst_n (reset_n), .run (lock_run), .cmp, .flag_read (flag_clear),
    .clamp (clamp_low | clamp_high), .locked (detected), .lost
  );

  // The detector clears a cycle after the sequencer leaves lock, so its flag is gated.
  assign locked = detected & lock_run;

endmodule
