// Self-checking bench of the control logic in the closed loop around the block models.
`timescale 1ps / 1fs

module logicbench;
  import modelparam::*;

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
  real  shift = 0.0, pm_amp = 0.0, pm_freq = 0.0, pm_from = 0.0, drift = 0.0;
  real  trim_rel = 0.0, spread = 1.0, kick = 0.0, extra = 0.0, delay_shift = 0.0;

  real        error, vp, vi, frequency, widest, edge_now, skew;
  int         pulses, ratio, cycles;
  logic [4:0] band;
  logic [3:0] ptrim;
  logic [8:0] code;
  logic       pen, wide, fast;

  loop loop (.*);

  localparam int LOCK_LIMIT = 2500;   // 10 us of reference cycles
  localparam real TARGET_REF = 250.0e6;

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

  // TRACE
  int trace = 0;
  string trace_name;

  always @(negedge clk) begin
    #2;
    if (trace != 0 && cycles > 0)
      $fdisplay(trace, "%0d %.6e %.6e %.6e %.6e %0d %0d %0d %0d %0d %.4e %.4e %0d", cycles,
                edge_now, error, vp, vi, code, band, ptrim, locked, rdata[7:4], skew, widest,
                pulses);
  end

  // RESULTS
  int failures = 0;
  string corner;

  task automatic verdict(input string name, input bit ok, input string detail);
    $display("case %-24s %s  %s", name, ok ? "pass" : "FAIL", detail);
    if (!ok) failures++;
  endtask

  // ONE RUN
  // Every run starts the models and the logic afresh: model restart, reset for four edges,
  // release 1 ns after a rising edge, then the ratio, any overrides and a restart.
  real released;

  task automatic begin_run(input int n, input logic [15:0] control, input logic [15:0] bandset);
    @(negedge clk);
    #1 restart = 1'b1;
    rst_n = 1'b0;
    @(negedge clk);
    #2 restart = 1'b0;
    repeat (4) @(posedge clk);
    #1000 rst_n = 1'b1;
    released = $realtime * 1e-12;
    repeat (3) @(posedge clk);
    write(4'd1, n == 16 ? 16'd0 : n == 18 ? 16'd1 : 16'd2);
    if (control != 16'h0001)
      write(4'd7, bandset);
    if ($test$plusargs("gains")) begin
      write(4'd2, 16'(int'(need("ki"))));
      write(4'd3, 16'(int'(need("kp")) * 256 + int'(need("kf"))));
    end
    if (control != 16'h0001 || n != 20 || $test$plusargs("gains"))
      write(4'd0, control | 16'h0002);
  endtask

  // Cycles from now to the lock flag, or -1 within the limit.
  task automatic until_locked(input int limit, output int waited);
    waited = -1;
    for (int i = 0; i < limit && waited < 0; i++) begin
      @(posedge clk);
      #1;
      if (locked) waited = i;
    end
  endtask

  task automatic hops_now(output int hops);
    logic [15:0] events;
    read(4'd12, events);
    hops = int'(events[7:0]);
  endtask

  task automatic defaults();
    discharged  = 1'b0;
    init_band   = 16.0;
    init_error  = 0.0;
    first_count = 0;
    shift       = 0.0;
    drift       = 0.0;
    trim_rel    = 0.0;
    spread      = 1.0;
    kick        = 0.0;
    extra       = 0.0;
    delay_shift = 0.0;
  endtask

  function automatic real lock_us();
    return ($realtime * 1e-12 - released) * 1e6;
  endfunction

  // Cold start to lock within 10 us, and still locked 200 cycles later.
  task automatic lock_case(input string name, input int n, input logic [15:0] control,
                           input logic [15:0] bandset);
    int waited;
    real took;
    logic [15:0] status;
    begin_run(n, control, bandset);
    until_locked(LOCK_LIMIT, waited);
    took = lock_us();
    repeat (200) @(negedge clk);
    read(4'd9, status);
    verdict(name, waited >= 0 && took <= 10.0 && locked && status[15:13] == 3'd0,
            $sformatf("lock %.3f us, band %0d, ptrim %0d, code %0d, error code %0d",
                      waited >= 0 ? took : -1.0, band, ptrim, code, status[15:13]));
  endtask

  // BAND TABLE
  real band_hz [0:31];

  function automatic int nearest_band(input real target);
    int best;
    best = 0;
    for (int i = 1; i < 32; i++)
      if ((band_hz[i] - target) * (band_hz[i] - target)
          < (band_hz[best] - target) * (band_hz[best] - target))
        best = i;
    return best;
  endfunction

  // CASES
  int  waited, hops, hops_after, first_after, widest_ps, stray;
  real took, target, step_rel, between;
  logic [15:0] status;
  int  b;

  initial begin
    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "missing +corner");
    if ($value$plusargs("trace=%s", trace_name)) trace = $fopen(trace_name, "w");
    for (int i = 0; i < 32; i++)
      band_hz[i] = need($sformatf("band_hz_%02d", i));
    target = 20 * TARGET_REF;

    // LOCK AT EVERY RATIO
    for (int n = 16; n <= 20; n += 2) begin
      defaults();
      lock_case($sformatf("lock_n%0d_%s", n, corner), n, 16'h0001, 16'h0000);
    end

    // DRIFT BETWEEN THE EXTREMES AFTER LOCK (R2-1, R3-2)
    // From 0 C at 0.735 V to 100 C at 0.665 V in 400 us, then held for 2 us. The ramp is far
    // faster than any temperature change, but slow enough for the integral step of KI = 1.
    defaults();
    begin_run(20, 16'h0001, 16'h0000);
    until_locked(LOCK_LIMIT, waited);
    hops_now(hops);
    repeat (100) @(negedge clk);
    for (int i = 1; i <= 100000; i++) begin
      @(negedge clk);
      drift = i / 100000.0;
    end
    repeat (500) @(negedge clk);
    hops_now(hops_after);
    verdict($sformatf("drift_%s", corner), waited >= 0 && locked && hops_after == hops,
            $sformatf("locked %0d, hops %0d before and %0d after, code %0d", locked, hops,
                      hops_after, code));

    // DIVIDER DELAY OVER A WHOLE RING PERIOD AT N = 16 (DR4)
    stray = 0;
    for (int k = 0; k < 8; k++) begin
      defaults();
      delay_shift = k * 250e-12 / 8.0;
      begin_run(16, 16'h0001, 16'h0000);
      until_locked(LOCK_LIMIT, waited);
      took = lock_us();
      repeat (200) @(negedge clk);
      $display("  divider delay +%3.0f ps: lock %.3f us, locked %0d", delay_shift * 1e12,
               waited >= 0 ? took : -1.0, locked);
      if (!(waited >= 0 && took <= 10.0 && locked)) stray++;
    end
    verdict($sformatf("divider_delay_%s", corner), stray == 0,
            $sformatf("%0d of 8 delays missed lock", stray));

    if (corner == "tt") begin
      // TARGET MIDWAY BETWEEN TWO BANDS (DR1)
      defaults();
      b = nearest_band(target);
      if (band_hz[b] > target) b = b - 1;
      trim_rel = target / $sqrt(band_hz[b] * band_hz[b + 1]) - 1.0;
      lock_case("band_edge", 20, 16'h0001, 16'h0000);

      // NEAREST BANDS 2.9% EITHER SIDE OF THE TARGET (DR1)
      defaults();
      b = nearest_band(target);
      step_rel = band_hz[17] / band_hz[16] - 1.0;
      spread = $ln(1.058) / $ln(1.0 + step_rel);
      between = band_hz[16] * $pow(band_hz[b] / band_hz[16], spread);
      trim_rel = target / (between * 1.029) - 1.0;
      lock_case("band_2p9_off", 20, 16'h0001, 16'h0000);

      // START 100 MHz OFF, BAND FORCED (DR6)
      defaults();
      b = nearest_band(target);
      trim_rel = (target - 100e6) / band_hz[b] - 1.0;
      lock_case("start_100mhz_slow", 20, 16'h0005, 16'(b));
      defaults();
      trim_rel = (target + 100e6) / band_hz[b] - 1.0;
      lock_case("start_100mhz_fast", 20, 16'h0005, 16'(b));

      // TAIL GATE DISCHARGED AT START (R2-2)
      defaults();
      discharged = 1'b1;
      lock_case("tail_discharged", 20, 16'h0001, 16'h0000);

      // NO BAND REACHES THE TARGET: FAILURE CODE
      defaults();
      trim_rel = -0.35;
      begin_run(20, 16'h0001, 16'h0000);
      until_locked(LOCK_LIMIT, waited);
      read(4'd9, status);
      verdict("no_band_too_slow", waited < 0 && status[2] && (status[15:13] == 3'd1
              || status[15:13] == 3'd3), $sformatf("locked %0d, failed %0d, error code %0d",
              locked, status[2], status[15:13]));
      defaults();
      trim_rel = 0.5;
      begin_run(20, 16'h0001, 16'h0000);
      until_locked(LOCK_LIMIT, waited);
      read(4'd9, status);
      verdict("no_band_too_fast", waited < 0 && status[2] && (status[15:13] == 3'd2
              || status[15:13] == 3'd4), $sformatf("locked %0d, failed %0d, error code %0d",
              locked, status[2], status[15:13]));

      // PULSES BETWEEN CLOCK EDGES AFTER LOCK (DR5)
      // The divided edge moves to 100 ps beyond the wide window, so the filtered up pulse lies
      // between clock edges. Its flag must be read (lock drops) and the loop lock again.
      defaults();
      begin_run(20, 16'h0001, 16'h0000);
      until_locked(LOCK_LIMIT, waited);
      repeat (100) @(negedge clk);
      @(negedge clk);
      #3 delay_shift = need("d_eff") + 100e-12 - skew;
      first_after = -1;
      for (int i = 0; i < 100 && first_after < 0; i++) begin
        @(posedge clk);
        #1;
        if (!locked) first_after = i;
      end
      until_locked(LOCK_LIMIT, waited);
      read(4'd9, status);
      verdict("pfd_between_edges", first_after >= 0 && waited >= 0 && status[15:13] == 3'd0,
              $sformatf("lock dropped after %0d cycles, locked again after %0d", first_after,
                        waited));

      // FORCED PHASE JUMP AFTER LOCK, NO RESET
      defaults();
      begin_run(20, 16'h0001, 16'h0000);
      until_locked(LOCK_LIMIT, waited);
      repeat (100) @(negedge clk);
      kick = 5.0;
      repeat (5) @(negedge clk);
      until_locked(LOCK_LIMIT, waited);
      read(4'd9, status);
      verdict("phase_jump", waited >= 0 && status[15:13] == 3'd0,
              $sformatf("a quarter reference period; locked again after %0d cycles", waited));

      // DIVIDED EDGE BEFORE THE FIRST REFERENCE EDGE, 120 ps LATE AND 70 ps EARLY (R5-1, R5-2)
      // Band 16, the band the logic drives in reset, is forced and runs exactly at the target,
      // and the divider counts through reset, so divided edges come before the first reference
      // edge of the run and then 120 ps after, or 70 ps before, every reference edge.
      for (int j = 0; j < 2; j++) begin
        defaults();
        trim_rel = target / band_hz[16] - 1.0;
        delay_shift = (j == 0 ? 120e-12 : -70e-12) - need("div_delay");
        begin_run(20, 16'h0005, 16'd16);
        widest_ps = 0;
        for (int i = 0; i < 64; i++) begin
          @(negedge clk);
          #3;
          if (widest * 1e12 > widest_ps) widest_ps = int'(widest * 1e12);
        end
        until_locked(LOCK_LIMIT, waited);
        verdict(j == 0 ? "release_late_120ps" : "release_early_70ps",
                widest_ps < 1000 && waited >= 0,
                $sformatf("longest PFD pulse %0d ps in 64 cycles, locked after %0d more",
                          widest_ps, waited));
      end

      // ONE EXTRA DIVIDED EDGE AFTER LOCK (R5-3)
      defaults();
      begin_run(20, 16'h0001, 16'h0000);
      until_locked(LOCK_LIMIT, waited);
      repeat (100) @(negedge clk);
      extra = edge_now + 6.0e-9;
      repeat (20) @(negedge clk);
      widest_ps = 0;
      for (int i = 0; i < 64; i++) begin
        @(negedge clk);
        #3;
        if (widest * 1e12 > widest_ps) widest_ps = int'(widest * 1e12);
      end
      until_locked(LOCK_LIMIT, waited);
      verdict("extra_divided_edge", widest_ps < 1000 && waited >= 0,
              $sformatf("longest PFD pulse %0d ps from 20 to 84 cycles after, locked after %0d",
                        widest_ps, waited));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
