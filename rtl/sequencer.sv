// Start-up sequencer: band search, frequency and phase acquisition, lock, band hops and failure.
`timescale 1ns / 1ps

module sequencer
  import pllctl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,           // asserted asynchronously, released on clk

  // SETTINGS
  input  logic       auto,
  input  logic       restart,
  input  logic       band_override,
  input  logic       code_override,
  input  logic [4:0] band_set,
  input  logic [1:0] ratio_set,

  // BAND SEARCH
  output logic       search_run,
  input  logic [4:0] search_band,
  input  logic       search_done,
  input  logic [2:0] search_error,

  // LOOP
  input  logic       flag_read,
  input  logic       clamp_low,
  input  logic       clamp_high,
  input  logic       locked,
  input  logic       lost,

  // CONTROLS
  output state_t     state,
  output logic [4:0] band,
  output logic [1:0] ratio,
  output logic       fast,
  output logic       pen,
  output logic       wide,
  output logic       pfd_run,
  output logic       integrator_run,
  output logic       frequency_gains, // KF and KP on
  output logic       integral_gain,   // KI on
  output logic       lock_run,

  // STATUS
  output logic       busy,
  output logic       failed,
  output logic [2:0] error,
  output logic [7:0] hops,
  output logic [7:0] losses
);

  // STATE
  state_t     next;
  logic [7:0] timer;
  logic [5:0] quiet;               // cycles without a flag read, to QUIET_CYCLES - 1
  logic       tail_fresh;          // band changed since fast was last released
  logic       requested;           // restart written, so start whatever auto says
  logic [2:0] hops_unlocked;       // hops since the last lock
  logic [4:0] score_high, score_low;
  logic [11:0] acquiring;          // cycles of acquisition since the search or the last lock

  // FILTERED CLAMPS
  // A bang-bang integrator pinned at a limit toggles its clamp flag, so each clamp is
  // scored, two up for a clamped cycle and one down for a free one.
  logic clamped_high, clamped_low, hop_up, hop_down, end_band, too_many;

  assign clamped_high = score_high >= 5'(CLAMP_SCORE);
  assign clamped_low  = score_low >= 5'(CLAMP_SCORE);

  function automatic logic [4:0] score(input logic [4:0] value, input logic clamp);
    if (clamp)
      return value >= 5'(CLAMP_SCORE) ? value : value + 5'd2;
    else
      return value == 5'd0 ? 5'd0 : value - 5'd1;
  endfunction

  // A clamp in either direction at once counts as high.
  assign hop_up   = clamped_high;
  assign hop_down = clamped_low & ~clamped_high;
  assign end_band = band_override || (hop_up && band == 5'd31) || (hop_down && band == 5'd0);
  assign too_many = hops_unlocked == 3'(MAX_HOPS);

  logic looping, acquisition, expired;

  assign looping = state == STATE_FREQ || state == STATE_SETTLE || state == STATE_PHASE
                   || state == STATE_LOCK;
  assign acquisition = state == STATE_FREQ || state == STATE_SETTLE || state == STATE_PHASE
                       || state == STATE_HOP;
  assign expired = acquisition && state != STATE_HOP
                   && acquiring >= 12'(ACQUIRE_CYCLES - 1);

  // NEXT STATE
  always_comb begin
    next = state;
    case (state)
      STATE_IDLE, STATE_FAIL: ;

      STATE_START:
        if (timer == 8'(START_CYCLES - 1))
          if (!auto && !requested)
            next = STATE_IDLE;
          else if (ratio_set == 2'd3)
            next = STATE_FAIL;
          else if (band_override)
            next = STATE_FREQ;
          else
            next = STATE_SEARCH;

      STATE_SEARCH:
        if (search_done && search_error != ERROR_NONE)
          next = STATE_FAIL;
        else if (search_done)
          next = STATE_FREQ;

      STATE_HOP:
        if (timer == 8'(BAND_CYCLES - 1))
          next = STATE_FREQ;

      STATE_FREQ:
        if (quiet == 6'(QUIET_CYCLES - 1) && tail_fresh)
          next = STATE_SETTLE;
        else if (quiet == 6'(QUIET_CYCLES - 1))
          next = STATE_PHASE;

      STATE_SETTLE:
        if (timer >= 8'(RELEASE_CYCLES - 1) && quiet == 6'(QUIET_CYCLES - 1))
          next = STATE_PHASE;

      STATE_PHASE:
        if (flag_read)
          next = STATE_FREQ;
        else if (locked)
          next = STATE_LOCK;

      STATE_LOCK:
        if (lost)
          next = STATE_FREQ;

      default:
        next = STATE_FAIL;
    endcase

    if (expired && next != STATE_LOCK)
      next = STATE_FAIL;

    if (looping && (hop_up || hop_down) && (end_band || too_many))
      next = STATE_FAIL;
    else if (looping && (hop_up || hop_down))
      next = STATE_HOP;

    if (restart)
      next = STATE_START;
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= STATE_START;
      timer         <= 8'd0;
      quiet         <= 6'd0;
      tail_fresh    <= 1'b1;
      requested     <= 1'b0;
      hops_unlocked <= 3'd0;
      score_high    <= 5'd0;
      score_low     <= 5'd0;
      acquiring     <= 12'd0;
      band          <= 5'd16;
      ratio         <= 2'd2;
      error         <= ERROR_NONE;
      hops          <= 8'd0;
      losses        <= 8'd0;
    end else begin
      state <= next;
      timer <= next != state || restart ? 8'd0 : (timer == 8'hff ? timer : timer + 8'd1);

      // QUIET CYCLES IN ACQUISITION
      if ((next == STATE_FREQ && state != STATE_FREQ) || flag_read)
        quiet <= 6'd0;
      else if (quiet != 6'(QUIET_CYCLES - 1))
        quiet <= quiet + 6'd1;

      // ACQUISITION TIME
      // Cleared on lock and on a new start, and kept through a hop.
      if (next == STATE_LOCK || next == STATE_START || !acquisition)
        acquiring <= 12'd0;
      else if (acquiring != 12'hfff)
        acquiring <= acquiring + 12'd1;

      if (looping && integrator_run) begin
        score_high <= score(score_high, clamp_high);
        score_low  <= score(score_low, clamp_low);
      end else begin
        score_high <= 5'd0;
        score_low  <= 5'd0;
      end

      // BAND
      if (band_override)
        band <= band_set;
      else if (state == STATE_START || state == STATE_SEARCH)
        band <= search_band;
      else if (next == STATE_HOP && state != STATE_HOP)
        band <= hop_up ? band + 5'd1 : band - 5'd1;

      if (next == STATE_SETTLE)
        tail_fresh <= 1'b0;
      else if (next == STATE_HOP || next == STATE_START || next == STATE_SEARCH)
        tail_fresh <= 1'b1;

      // EVENTS AND ERRORS
      if (restart) begin
        requested     <= 1'b1;
        hops_unlocked <= 3'd0;
        error         <= ERROR_NONE;
        hops          <= 8'd0;
        losses        <= 8'd0;
      end else begin
        if (state == STATE_START && next != STATE_START) begin
          requested <= 1'b0;
          if (next == STATE_SEARCH || next == STATE_FREQ)
            ratio <= ratio_set;
          else if (next == STATE_FAIL)
            error <= ERROR_RATIO;
        end

        if (state == STATE_SEARCH && search_done)
          error <= search_error;

        if (looping && next == STATE_FAIL)
          error <= !(hop_up || hop_down) ? ERROR_TIMEOUT
                 : too_many && !end_band ? ERROR_HOPS
                 : (hop_up ? ERROR_TOP_CLAMP : ERROR_BOTTOM);

        if (next == STATE_HOP && state != STATE_HOP) begin
          hops          <= hops == 8'hff ? hops : hops + 8'd1;
          hops_unlocked <= hops_unlocked + 3'd1;
        end

        if (next == STATE_LOCK)
          hops_unlocked <= 3'd0;

        if (state == STATE_LOCK && next != STATE_LOCK)
          losses <= losses == 8'hff ? losses : losses + 8'd1;
      end
    end
  end

  // CONTROLS
  // Registered from the next state, so each analog control changes once, on the clock.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      search_run      <= 1'b0;
      fast            <= 1'b1;
      pen             <= 1'b0;
      wide            <= 1'b0;
      pfd_run         <= 1'b0;
      integrator_run  <= 1'b0;
      frequency_gains <= 1'b0;
      integral_gain   <= 1'b0;
      lock_run        <= 1'b0;
    end else begin
      search_run      <= next == STATE_SEARCH;
      fast            <= next == STATE_START || next == STATE_SEARCH || next == STATE_HOP
                         || (next == STATE_FREQ && tail_fresh);
      pen             <= next == STATE_PHASE || next == STATE_LOCK;
      wide            <= next == STATE_PHASE || next == STATE_LOCK;
      pfd_run         <= next == STATE_FREQ || next == STATE_SETTLE || next == STATE_PHASE
                         || next == STATE_LOCK;
      integrator_run  <= !code_override && (next == STATE_FREQ || next == STATE_SETTLE
                                            || next == STATE_PHASE || next == STATE_LOCK);
      frequency_gains <= next == STATE_FREQ || next == STATE_SETTLE;
      integral_gain   <= next == STATE_PHASE || next == STATE_LOCK;
      lock_run        <= next == STATE_PHASE || next == STATE_LOCK;
    end
  end

  assign busy   = state != STATE_IDLE && state != STATE_LOCK && state != STATE_FAIL;
  assign failed = state == STATE_FAIL;

endmodule
