// Known answers of the block models, driven without the logic.
`timescale 1ps / 1fs

module model_tb;

  // LOGIC STAND-IN
  logic [4:0] band = 5'd16;
  logic       fast = 1'b0;
  logic [2:0] sel = 3'b010;
  logic [3:0] ptrim = 4'd8;
  logic       pen = 1'b0, wide = 1'b1, clear = 1'b0, hold = 1'b0, gate = 1'b0, cclear = 1'b0;
  logic [8:0] code = 9'd256;

  logic       clk, cmp, upflag, dnflag;
  logic [9:0] count;

  // TEST CONTROLS
  logic restart = 1'b0, discharged = 1'b0;
  real  init_band = 16.0, init_error = 0.0, init_vp = 0.0, init_vi = 0.0;
  real  init_vref = 0.0, init_vref_current = 0.0;
  int   first_count = 0;
  real  shift = 0.0, pm_amp = 0.0, pm_freq = 0.0, pm_from = 0.0, drift = 0.0, drift_cross = 0.0;
  real  trim_rel = 0.0, spread = 1.0, kick = 0.0, extra = 0.0, delay_shift = 0.0;

  real  error, vp, vi, frequency, widest, edge_now, skew;
  int   pulses, ratio, cycles;

  pllmodel model (.*);

  // VREF BUFFER ALONE, with its own round parameters (probe_cap, probe_gm, probe_gi)
  logic probe_restart = 1'b0, probe_step = 1'b0;
  real  probe_pulse = 0.0, probe_init = 0.0, probe_level, probe_integral;

  vrefbuf #(.NAME("probe")) probe (
    .restart (probe_restart), .step (probe_step), .edge_now (0.0), .edge_next (4e-9),
    .area (probe_pulse), .pulse_from (0.12e-9), .pulse_to (1.12e-9), .cp_area (0.0),
    .init_level (probe_init), .init_current (0.0), .level (probe_level),
    .level_area (probe_integral)
  );

  task automatic probe_cycle(input real start, input real pulse);
    probe_init    = start;
    probe_pulse   = pulse;
    #1 probe_restart = 1'b1;
    #1 probe_restart = 1'b0;
    #1 probe_step = 1'b1;
    #1 probe_step = 1'b0;
  endtask

  int failures = 0;

  task automatic check(input string name, input bit ok, input real got, input real want);
    $display("%-28s %s  got %.6e  want %.6e", name, ok ? "pass" : "FAIL", got, want);
    if (!ok) failures++;
  endtask

  function automatic bit near(input real got, input real want, input real tolerance);
    return (got - want) <= tolerance && (want - got) <= tolerance;
  endfunction

  task automatic start_again();
    @(posedge clk);
    restart = 1'b1;
    @(negedge clk);
    #2 restart = 1'b0;
  endtask

  task automatic cycles_of(input int n);
    repeat (n) @(negedge clk);
    #100;
  endtask

  real e0, e1, g_expected, area_want;
  int  counted;

  initial begin
    // FREE RING AT BAND 16, CODE 256: 5.0 GHz, so the error stays put
    init_error = 3e-12;
    start_again();
    cycles_of(3);
    check("ring frequency", near(frequency, 5.0e9, 5e3), frequency, 5.0e9);
    e0 = error;
    cycles_of(10);
    check("free ring holds its error", near(error, e0, 0.2e-12), error, e0);
    check("late ring error sign", near(error, 3e-12, 0.3e-12), error, 3e-12);
    check("late ring cmp", cmp == 1'b1, cmp, 1.0);

    // DRIFT ALONG EACH DIAGONAL: -5% and +3% of the round set, each on its own position
    drift = 1.0;
    cycles_of(2);
    check("drift along the first diagonal", near(frequency, 4.75e9, 5e3), frequency, 4.75e9);
    drift = 0.0;
    drift_cross = 1.0;
    cycles_of(2);
    check("drift along the second diagonal", near(frequency, 5.15e9, 5e3), frequency, 5.15e9);
    drift_cross = 0.0;
    cycles_of(2);
    check("no drift", near(frequency, 5.0e9, 5e3), frequency, 5.0e9);

    // PROPORTIONAL PATH: each cycle removes G of the error, G = kvp trim area(N) tanh'
    pen = 1'b1;
    init_error = 2e-12;
    start_again();
    cycles_of(2);
    e0 = error;
    cycles_of(1);
    e1 = error;
    g_expected = 0.01 * 25.0 * 10e-12 * $tanh(e0 / 10e-12) / e0;
    check("proportional gain G", near(1.0 - e1 / e0, g_expected, 0.02 * g_expected),
          1.0 - e1 / e0, g_expected);
    cycles_of(40);
    check("proportional path settles", near(error, 0.0, 0.05e-12), error, 0.0);

    // TRIM LAW: code 15 against code 8, and code 0 against code 8
    ptrim = 4'd15;
    start_again();
    cycles_of(2);
    e0 = error;
    cycles_of(1);
    e1 = error;
    g_expected = 2.4 * 0.01 * 25.0 * 10e-12 * $tanh(e0 / 10e-12) / e0;
    check("trim code 15", near(1.0 - e1 / e0, g_expected, 0.02 * g_expected), 1.0 - e1 / e0,
          g_expected);

    // Code 11 on the bowed law: 1 + 1.4 * 3/7 + 0.3 = 1.9 times code 8
    ptrim = 4'd11;
    start_again();
    cycles_of(2);
    e0 = error;
    cycles_of(1);
    e1 = error;
    g_expected = 1.9 * 0.01 * 25.0 * 10e-12 * $tanh(e0 / 10e-12) / e0;
    check("trim code 11", near(1.0 - e1 / e0, g_expected, 0.02 * g_expected), 1.0 - e1 / e0,
          g_expected);

    // Code 0 at a large error, where the share divider's scale of 3 shows
    ptrim = 4'd0;
    init_error = 20e-12;
    start_again();
    cycles_of(2);
    e0 = error;
    cycles_of(1);
    e1 = error;
    g_expected = 0.35 * 0.01 * 25.0 * 30e-12 * $tanh(e0 / 30e-12) / e0;
    check("trim code 0 at 20 ps", near(1.0 - e1 / e0, g_expected, 0.02 * g_expected),
          1.0 - e1 / e0, g_expected);
    init_error = 2e-12;
    ptrim = 4'd8;
    pen = 1'b0;

    // N = 16 AT 4.0 GHz: band 6 is 4.0 GHz in the round table
    sel = 3'b000;
    band = 5'd6;
    init_band = 6.0;
    init_error = 0.0;
    start_again();
    cycles_of(3);
    check("ratio 16", ratio == 16, ratio, 16.0);
    check("band 6 frequency", near(frequency, 4.0e9, 5e3), frequency, 4.0e9);
    sel = 3'b010;
    band = 5'd16;
    init_band = 16.0;

    // BAND COUNTER: 64 reference cycles at 5.0 GHz give 640 counts of the /2 output
    start_again();
    cycles_of(2);
    cclear = 1'b1;
    cycles_of(1);
    cclear = 1'b0;
    gate = 1'b1;
    cycles_of(64);
    gate = 1'b0;
    cycles_of(5);
    counted = int'(count);
    check("band count", count == 10'd640, counted, 640.0);

    // PFD: divided edge 300 ps later than the ring edge plus div_delay, wide window 300 ps
    delay_shift = 300e-12;
    start_again();
    cycles_of(6);
    check("PFD pulse width", near(widest, 390e-12, 1e-12), widest, 390e-12);
    check("up flag", upflag == 1'b1 && dnflag == 1'b0, upflag, 1.0);

    // Each 90 ps of excess pumps 30 uA into 2.2 kohm, which moves the ring kvp times that area
    // earlier every cycle.
    area_want = 30e-6 * 2200.0 * 90e-12;
    e0 = error;
    cycles_of(10);
    check("charge pump area", near(error - e0, -10.0 * 0.01 * area_want, 0.02e-12), error - e0,
          -10.0 * 0.01 * area_want);
    delay_shift = -400e-12 - 90e-12;
    start_again();
    cycles_of(6);
    check("dn pulse width", near(widest, 400e-12, 1e-12), widest, 400e-12);
    check("dn flag", dnflag == 1'b1 && upflag == 1'b0, dnflag, 1.0);
    clear = 1'b1;
    cycles_of(2);
    check("clear holds the flags low", !upflag && !dnflag, upflag | dnflag, 0.0);
    clear = 1'b0;
    delay_shift = 0.0;
    start_again();
    cycles_of(6);
    check("no pulse inside the window", pulses == 0 && !upflag && !dnflag, pulses, 0.0);

    // HOLD: an edge one cycle off, held, starts paired again
    extra = 0.0;
    start_again();
    cycles_of(3);
    extra = edge_now + 6e-9;
    cycles_of(4);
    check("extra edge leaves the PFD off", widest > 3e-9, widest, 3.9e-9);
    hold = 1'b1;
    cycles_of(2);
    hold = 1'b0;
    cycles_of(4);
    check("hold pairs the PFD again", widest < 0.2e-9 && pulses == 0, widest, 90e-12);
    extra = 0.0;

    // DAC: vi at code 479 within a few time constants
    code = 9'd479;
    cycles_of(10);
    check("DAC high clamp code", near(vi, 0.49933, 1e-3), vi, 0.49933);
    code = 9'd256;

    // TAIL: one band up with fast low moves by 1 - exp(-4 ns / 2.5 us) a cycle
    start_again();
    cycles_of(2);
    band = 5'd17;
    cycles_of(100);
    e0 = 5.0e9 + 0.1e9 * (1.0 - $exp(-100.0 * 4e-9 / 2.5e-6));
    check("tail filter", near(frequency, e0, 3e5), frequency, e0);
    // with the bypass closed the band settles at once and the ring runs fast_rel (1%) higher,
    // which then decays with the filter's 2.5 us once the bypass opens
    fast = 1'b1;
    cycles_of(10);
    check("tail bypass", near(frequency, 5.151e9, 1e3), frequency, 5.151e9);
    fast = 1'b0;
    cycles_of(100);
    e0 = 5.1e9 * (1.0 + 0.01 * $exp(-100.0 * 4e-9 / 2.5e-6));
    check("bypass lift decays", near(frequency, e0, 3e5), frequency, e0);
    band = 5'd16;

    // VREF: C dv/dt = i - gm v - m, dm/dt = gi v with 10 pF, 1 mS and 1.6e4 S/s, poles at
    // -2e7 and -8e7 /s. From 1 mV at rest, v = (4 exp(-8e7 t) - exp(-2e7 t)) / 3 mV.
    probe_cycle(1e-3, 0.0);
    check("vref recovery level", near(probe_level, 6.604933e-4, 1e-6), probe_level, 6.604933e-4);
    check("vref recovery area", near(probe_integral, 3.282788e-12, 5e-15), probe_integral,
          3.282788e-12);
    // 0.1 pC through 2.2 kohm over 1 ns from rest, against a fine numerical solution
    probe_cycle(0.0, 2.2e-10);
    check("vref after a pulse", near(probe_level, 7.061533e-3, 1e-5), probe_level, 7.061533e-3);
    check("vref area after a pulse", near(probe_integral, 2.856206e-11, 5e-14), probe_integral,
          2.856206e-11);

    // PUMP HEADROOM: a 60 ps error at code 15 would put vp far above pump_high
    pen = 1'b1;
    ptrim = 4'd15;
    init_error = 60e-12;
    start_again();
    cycles_of(1);
    check("pump held at pump_high", near(vp, 0.6, 1e-6), vp, 0.6);
    pen = 1'b0;
    ptrim = 4'd8;

    // PUMP'S OWN ZERO: 25 mV added to holdn less holdp parks the proportional path 1 ps early
    pen = 1'b1;
    init_error = 2e-12;
    model.sampler.pump_offset = 25e-3;
    start_again();
    cycles_of(60);
    check("pump offset moves its zero", near(error, -1e-12, 0.05e-12), error, -1e-12);
    model.sampler.pump_offset = 0.0;
    pen = 1'b0;

    $display("failures = %0d", failures);
    if (failures == 0) $display("RESULT pass");
    $finish;
  end

endmodule
