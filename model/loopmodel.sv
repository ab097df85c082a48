// Harness of the loop model: cold-start lock, phase-modulation tracking and phase-step runs.
`timescale 1ps / 1fs

module loopmodel;
  import modelparam::*;

  `include "loopharness.svh"

  // TRACE
  int  trace = 0;
  string trace_name;

  // PUMP PULSES
  // The pump's window and area of every cycle, for the reference spur. The trace's vp column
  // carries vref's excess as well, so the pulse alone is read from the model.
  int  ripple = 0;
  string ripple_name;

  always @(negedge clk) begin
    #2;
    if (trace != 0 && cycles > 0)
      $fdisplay(trace, "%0d %.9e %.6e %.6e %.6e %0d %0d %0d %0d %0d", cycles, edge_now, error, vp,
                vi, code, band, ptrim, locked, integral_only ? 4'd0 : rdata[7:4]);
    if (ripple != 0 && cycles > 0)
      $fdisplay(ripple, "%0d %.12e %.12e %.12e %.9e %0d", cycles, edge_now, loop.model.pulse_from,
                loop.model.pulse_to, loop.model.area, locked);
  end

  // START
  bit  tuned, forced, trimmed;
  int  forced_band;
  logic [47:0] trims;               // TRIM16, TRIM18, TRIM20 from +trim_table
  int  n, limit, settle, pm_cycles, hold, losses;
  real released, locked_at, lost_at;

  task automatic start_from_reset();
    reset_loop(released);
    forced = $value$plusargs("band_override=%d", forced_band);
    trimmed = $value$plusargs("trim_table=%h", trims);
    if (n != 20 || tuned || forced || trimmed) begin
      write(4'd1, n == 16 ? 16'd0 : n == 18 ? 16'd1 : 16'd2);
      if (trimmed) begin
        write(4'd4, trims[47:32]);
        write(4'd5, trims[31:16]);
        write(4'd6, trims[15:0]);
      end
      if (forced)
        write(4'd7, 16'(forced_band));
      if (tuned) begin
        write(4'd2, 16'(int'(need("ki"))));
        write(4'd3, 16'(int'(need("kp")) * 256 + int'(need("kf"))));
      end
      write(4'd0, forced ? 16'h0007 : 16'h0003);
    end
  endtask

  task automatic run_to_lock();
    locked_at = -1.0;
    while (locked_at < 0.0 && cycles < limit) begin
      @(posedge clk);
      #1;
      if (locked)
        locked_at = $realtime * 1e-12;
    end
  endtask

  // HOLD
  // Counts every fall of the lock flag over the cycles after the first lock.
  task automatic hold_lock();
    bit was;
    losses  = 0;
    lost_at = -1.0;
    was     = locked;
    repeat (hold) begin
      @(posedge clk);
      #1;
      if (was && !locked) begin
        losses++;
        if (lost_at < 0.0)
          lost_at = $realtime * 1e-12;
      end
      was = locked;
    end
  endtask

  task automatic report();
    logic [15:0] status, events;
    read(4'd9, status);
    read(4'd12, events);
    $display("lock_time_us = %.4f", locked_at < 0.0 ? -1.0 : (locked_at - released) * 1e6);
    $display("locked = %0d", locked);
    $display("band = %0d", band);
    $display("ptrim = %0d", ptrim);
    $display("code = %0d", code);
    $display("error_code = %0d", status[15:13]);
    $display("hops = %0d", events[7:0]);
    if (hold > 0 && locked_at >= 0.0) begin
      $display("lock_losses = %0d", losses);
      $display("first_loss_us = %.4f", lost_at < 0.0 ? -1.0 : (lost_at - released) * 1e6);
    end
  endtask

  string mode;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "missing +mode");
    tuned = $test$plusargs("gains");
    n     = int'(need("ratio"));
    limit = int'(need("cycles"));
    if (n != 16 && n != 18 && n != 20) $fatal(1, "+ratio must be 16, 18 or 20");
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace = $fopen(trace_name, "w");
      if (trace == 0) $fatal(1, "cannot write %s", trace_name);
      $fdisplay(trace, "cycle time_s error_s vp_v vi_v code band ptrim locked state");
    end
    if ($value$plusargs("ripple=%s", ripple_name)) begin
      ripple = $fopen(ripple_name, "w");
      if (ripple == 0) $fatal(1, "cannot write %s", ripple_name);
      $fdisplay(ripple, "cycle edge_s from_s to_s area_vs locked");
    end

    if (mode == "lock") begin
        trim_rel = optional("trim_rel", 0.0);
        hold     = int'(optional("hold_cycles", 0.0));
        start_from_reset();
        run_to_lock();
        if (hold > 0 && locked_at >= 0.0)
          hold_lock();
        repeat (200) @(negedge clk);
        report();
    end

    // Lock, settle, then modulate the reference phase.
    else if (mode == "track") begin
        settle    = int'(need("settle_cycles"));
        pm_cycles = int'(need("pm_cycles"));
        start_from_reset();
        run_to_lock();
        repeat (settle) @(negedge clk);
        pm_from = ($floor($realtime * 1e-12 / TREF) + 1.0) * TREF;
        pm_amp  = need("pm_amp");
        pm_freq = need("pm_freq");
        repeat (pm_cycles) @(negedge clk);
        report();
    end

    // The integral path alone, band and trim fixed, from a given state.
    else if (mode == "step") begin
        integral_only = 1'b1;
        sel_set    = n == 16 ? 3'b000 : n == 18 ? 3'b001 : 3'b010;
        band_set   = 5'(int'(need("start_band")));
        ptrim_set  = 4'(int'(need("start_ptrim")));
        preset     = 16'(int'(need("start_word") * 128.0 + 0.5));
        ki         = 8'(int'(need("ki")));
        kf         = 8'(int'(need("kf")));
        kp         = 8'(int'(need("kp")));
        init_band  = band_set;
        init_vp    = need("start_vp");
        init_error = need("start_error");
        init_vref  = need("start_vref");
        init_vref_current = need("start_vref_current");
        rst_n      = 1'b0;
        restart    = 1'b1;
        @(negedge clk);
        #2 restart = 1'b0;
        repeat (2) @(posedge clk);
        #1000 rst_n = 1'b1;
        released = $realtime * 1e-12;
        locked_at = -1.0;
        while (cycles < limit) @(negedge clk);
        $display("error_ps = %.4f", error * 1e12);
        $display("code = %0d", code);
    end

    else
      $fatal(1, "unknown +mode=%s", mode);

    if (trace != 0) $fclose(trace);
    if (ripple != 0) $fclose(ripple);
    $finish;
  end

endmodule
