// Self-checking bench of the control logic in the closed loop around the block models.
`timescale 1ps / 1fs

module logicbench;
  import modelparam::*;

  `include "loopharness.svh"

  localparam int LOCK_LIMIT = 2500;   // 10 us of reference cycles
  localparam real TARGET_REF = 250.0e6;
  localparam int DRIFT_CYCLES = 100000;
  localparam real EDGE_PLACE = 0.45;  // band steps between the target and its band
  localparam int KICK_CYCLES = 200;  // between phase jumps in the time-out case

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
    drift_cross = 0.0;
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
  // The fits give each band at vi_mid (code 256), while the search counts it at the preset
  // code, so the cases that place the target against a band scale the table to that code.
  real band_hz [0:31];

  function automatic real preset_factor();
    real level, dv;
    level = need("vi_low") + (pllctl_pkg::WORD_MID[15:7] - 32.0) * (need("vi_high")
            - need("vi_low")) / 447.0;
    dv = level - need("vi_mid");
    return 1.0 + need("kvi_rel") * dv + need("kvi2_rel") * dv * dv;
  endfunction

  function automatic int nearest_band(input real target);
    int best;
    best = 0;
    for (int i = 1; i < 32; i++)
      if ((band_hz[i] - target) * (band_hz[i] - target)
          < (band_hz[best] - target) * (band_hz[best] - target))
        best = i;
    return best;
  endfunction

  // DRIFT AFTER LOCK
  // The ring drifts from 0 C to 100 C, with the supply from 0.735 V to 0.665 V or from 0.665 V
  // to 0.735 V, and is held for 2 us. The ramp is far faster than any temperature change, so
  // it is made long enough for the integral step of KI = 1 to follow it at half duty, and at
  // least 400 us. The target is placed where the table puts it (mid), or 0.45 of a band step
  // below (low) or above (high) its band.
  function automatic int drift_cycles(input real rel);
    real level, per_code, codes;
    level = need("vi_low") + (pllctl_pkg::WORD_MID[15:7] - 32.0) * (need("vi_high")
            - need("vi_low")) / 447.0;
    per_code = (need("kvi_rel") + 2.0 * need("kvi2_rel") * (level - need("vi_mid")))
               * (need("vi_high") - need("vi_low")) / 447.0;
    codes = (rel < 0.0 ? -rel : rel) / per_code;
    return codes * 512.0 > DRIFT_CYCLES ? int'($ceil(codes * 512.0)) : DRIFT_CYCLES;
  endfunction

  task automatic drift_case(input int n, input int place, input bit crossed);
    string name, where, supply;
    real goal, step;
    int nearest, waited, hops, hops_after, lock_code, lowest, highest, ramp;
    logic [15:0] status;
    where = "mid";
    if (place == 1) where = "low";
    if (place == 2) where = "high";
    supply = crossed ? "vhigh" : "vlow";
    name = $sformatf("drift_n%0d_%s_%s_%s", n, where, supply, corner);
    defaults();
    goal = n * TARGET_REF;
    nearest = nearest_band(goal);
    step = nearest < 31 ? band_hz[nearest + 1] / band_hz[nearest] - 1.0
                        : band_hz[31] / band_hz[30] - 1.0;
    if (place == 1)
      trim_rel = goal / (band_hz[nearest] * (1.0 - EDGE_PLACE * step)) - 1.0;
    else if (place == 2)
      trim_rel = goal / (band_hz[nearest] * (1.0 + EDGE_PLACE * step)) - 1.0;
    begin_run(n, 16'h0001, 16'h0000);
    until_locked(LOCK_LIMIT, waited);
    if (waited < 0) begin
      verdict(name, 1'b0, "no lock before the drift");
      return;
    end
    hops_now(hops);
    repeat (100) @(negedge clk);
    lock_code = int'(code);
    lowest = lock_code;
    highest = lock_code;
    ramp = drift_cycles(need(crossed ? "drift_cross_rel" : "drift_rel"));
    for (int i = 1; i <= ramp; i++) begin
      @(negedge clk);
      if (crossed)
        drift_cross = real'(i) / ramp;
      else
        drift = real'(i) / ramp;
      if (int'(code) < lowest) lowest = int'(code);
      if (int'(code) > highest) highest = int'(code);
    end
    repeat (500) @(negedge clk);
    hops_now(hops_after);
    read(4'd9, status);
    verdict(name, locked && hops_after == hops && status[15:13] == 3'd0,
            $sformatf("locked %0d, hops %0d, band %0d, code %0d at lock, %0d to %0d in %0d cycles, %0d after, error %0d",
                      locked, hops_after - hops, band, lock_code, lowest, highest, ramp, code,
                      status[15:13]));
  endtask

  // CASES
  string name;
  int  waited, hops, hops_after, first_after, widest_ps, stray, lock_code, losses;
  logic [15:0] events;
  real took, target, step_rel, between;
  logic [15:0] status;
  int  b;

  initial begin
    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "missing +corner");
    if ($value$plusargs("trace=%s", trace_name)) trace = $fopen(trace_name, "w");
    for (int i = 0; i < 32; i++)
      band_hz[i] = need($sformatf("band_hz_%02d", i)) * preset_factor();
    target = 20 * TARGET_REF;

    // LOCK AT EVERY RATIO
    for (int n = 16; n <= 20; n += 2) begin
      defaults();
      lock_case($sformatf("lock_n%0d_%s", n, corner), n, 16'h0001, 16'h0000);
    end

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

    // TARGET MIDWAY BETWEEN TWO BANDS (DR1)
    defaults();
    b = nearest_band(target);
    if (band_hz[b] > target) b = b - 1;
    trim_rel = target / $sqrt(band_hz[b] * band_hz[b + 1]) - 1.0;
    lock_case({"band_edge_", corner}, 20, 16'h0001, 16'h0000);

    // NEAREST BANDS 2.9% EITHER SIDE OF THE TARGET (DR1)
    defaults();
    b = nearest_band(target);
    step_rel = band_hz[17] / band_hz[16] - 1.0;
    spread = $ln(1.058) / $ln(1.0 + step_rel);
    between = band_hz[16] * $pow(band_hz[b] / band_hz[16], spread);
    trim_rel = target / (between * 1.029) - 1.0;
    lock_case({"band_2p9_off_", corner}, 20, 16'h0001, 16'h0000);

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
      name = j == 0 ? "release_late_120ps" : "release_early_70ps";
      verdict({name, "_", corner},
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
    verdict({"extra_divided_edge_", corner}, widest_ps < 1000 && waited >= 0,
            $sformatf("longest PFD pulse %0d ps from 20 to 84 cycles after, locked after %0d",
                      widest_ps, waited));

    if (corner == "tt") begin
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
      // Lock must drop, the loss be counted in EVENTS, and lock return.
      defaults();
      begin_run(20, 16'h0001, 16'h0000);
      until_locked(LOCK_LIMIT, waited);
      repeat (100) @(negedge clk);
      read(4'd12, events);
      losses = int'(events[15:8]);
      kick = 5.0;
      first_after = -1;
      for (int i = 0; i < 100 && first_after < 0; i++) begin
        @(posedge clk);
        #1;
        if (!locked) first_after = i;
      end
      until_locked(LOCK_LIMIT, waited);
      read(4'd12, events);
      read(4'd9, status);
      verdict("phase_jump", first_after >= 0 && waited >= 0 && status[15:13] == 3'd0
              && int'(events[15:8]) > losses,
              $sformatf("a quarter reference period; lock dropped after %0d cycles, %0d losses, locked again after %0d",
                        first_after, int'(events[15:8]) - losses, waited));

      // ACQUISITION TIME-OUT UNDER REPEATED PHASE JUMPS (R6-5, R7-3)
      // From the end of the search the ring jumps a quarter reference period every
      // KICK_CYCLES, fewer than the 32 quiet cycles of FREQ and the 256 of PHASE that lock
      // takes, so the loop never locks on the band it found and the acquisition count must
      // end the run. The gains stay at their reset values.
      defaults();
      begin_run(20, 16'h0001, 16'h0000);
      stray = -1;
      waited = -1;
      first_after = -1;
      for (int i = 0; i < pllctl_pkg::ACQUIRE_CYCLES + 1500 && stray < 0; i++) begin
        @(posedge clk);
        #1;
        if (locked) waited = i;
        if (loop.pllctl.failed) stray = i;
        read(4'd9, status);
        if (first_after < 0 && status[7:4] >= 4'(pllctl_pkg::STATE_HOP)
            && status[7:4] != 4'(pllctl_pkg::STATE_FAIL))
          first_after = i;
        if (first_after >= 0 && stray < 0 && (i - first_after) % KICK_CYCLES == 0)
          kick = kick + 5.0;
      end
      read(4'd9, status);
      verdict("acquisition_timeout", waited < 0 && status[2] && status[15:13] == 3'd7,
              $sformatf("a quarter period every %0d cycles from cycle %0d: locked %0d, failed after %0d cycles on band %0d, error code %0d",
                        KICK_CYCLES, first_after, waited >= 0, stray, status[12:8],
                        status[15:13]));
    end

    // DRIFT AFTER LOCK ALONG BOTH DIAGONALS, THREE PLACEMENTS A RATIO (R6-4, R7-1)
    // Icarus takes 25 to 60 s a drift case, so without +every_drift only N = 20 drifts, with
    // the target where the table puts it. The drift comes last, so that every other case draws
    // the same noise in both simulators.
    for (int n = 16; n <= 20; n += 2)
      for (int place = 0; place < 3; place++)
        for (int crossed = 0; crossed < 2; crossed++)
          if ($test$plusargs("every_drift") || (n == 20 && place == 0))
            drift_case(n, place, crossed != 0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
