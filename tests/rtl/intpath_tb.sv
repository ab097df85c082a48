// Self-checking testbench of the integral path through its co-simulation buses.
`timescale 1ns / 1ps

module intpath_tb;

  // LIMITS AND TIMING
  localparam int ACC_MIN  = 8192;    // 32.0 in 1/256 code
  localparam int ACC_MAX  = 122879;  // 479 + 255/256
  localparam int WORD_MIN = 4096;    // 32.0 in 1/128 code
  localparam int WORD_MAX = 61439;   // 479 + 127/128
  localparam real PERIOD = 4.0;

  // STIMULUS
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp = 1'b0;
  logic        upflag = 1'b0;
  logic        dnflag = 1'b0;
  logic        locked = 1'b0;
  logic [7:0]  ki = 8'd0, kf = 8'd0, kp = 8'd0;
  logic [15:0] preset = 16'd0;
  logic [12:0] out;

  logic [8:0] code;
  logic       clear, clamp_low, clamp_high, hold;

  assign code       = out[8:0];
  assign clear      = out[9];
  assign clamp_low  = out[10];
  assign clamp_high = out[11];
  assign hold       = out[12];

  // PROBES
  int acc, word, y;

  assign acc  = int'(dut.integrator.acc);
  assign word = int'(dut.word);
  assign y    = int'(dut.dsm.y);

  intpath dut (
    .preset,
    .in ({locked, kp, kf, ki, dnflag, upflag, cmp, rst_n, clk}),
    .out
  );

  always #(PERIOD / 2) clk = ~clk;

  // STICKY FLAGS
  // They stand in for the PFD's flags: clear resets both and holds them reset.
  always @(posedge clear, posedge upflag, posedge dnflag) begin
    if (clear === 1'b1) begin
      upflag = 1'b0;
      dnflag = 1'b0;
    end
  end

  task automatic raise_up();
    if (!clear)
      upflag = 1'b1;
  endtask

  task automatic raise_dn();
    if (!clear)
      dnflag = 1'b1;
  endtask

  // BOOKKEEPING
  int errors = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      if (errors <= 20)
        $display("ERROR %0t: %s", $time, what);
    end
  endtask

  function automatic int limit(input int value);
    return value < ACC_MIN ? ACC_MIN : (value > ACC_MAX ? ACC_MAX : value);
  endfunction

  // Fixed-seed generator, the same in both simulators
  logic [31:0] lfsr = 32'h1d872b41;

  function automatic logic [31:0] next_random();
    for (int i = 0; i < 32; i++)
      lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    return lfsr;
  endfunction

  // Inputs change 1 ns after the rising edge, away from both edges.
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic restart(input logic [15:0] value, input logic [7:0] ki_value,
                         input logic [7:0] kf_value, input logic [7:0] kp_value);
    rst_n  = 1'b0;
    preset = value;
    ki     = ki_value;
    kf     = kf_value;
    kp     = kp_value;
    cycles(3);
    rst_n = 1'b1;
  endtask

  // CYCLE MODEL
  int  model_acc, model_word, model_blank, model_sum;
  bit  model_cmp, model_up_meta, model_up_sync, model_dn_meta, model_dn_sync;
  bit  model_clear, model_low, model_high, model_read, model_up, model_dn;
  bit  model_held = 1'b1;

  always @(posedge clk) begin
    if (!rst_n) begin
      model_acc   = limit(2 * int'(preset));
      model_word  = model_acc / 2;
      model_blank = 0;
      model_clear = 1'b0;
      model_low   = 1'b0;
      model_high  = 1'b0;
      {model_cmp, model_up_meta, model_up_sync, model_dn_meta, model_dn_sync} = '0;
    end else begin
      model_read = (model_up_sync || model_dn_sync) && model_blank == 0;
      model_up   = model_read && model_up_sync && !model_dn_sync;
      model_dn   = model_read && model_dn_sync && !model_up_sync;
      model_sum  = model_acc + (model_cmp ? int'(ki) : -int'(ki))
                   + (model_up ? 32 * int'(kf) : 0) - (model_dn ? 32 * int'(kf) : 0);
      model_acc  = limit(model_sum);
      model_word = limit(model_acc + (model_up ? 256 * int'(kp) : 0)
                         - (model_dn ? 256 * int'(kp) : 0)) / 2;
      model_low  = model_sum <= ACC_MIN;
      model_high = model_sum >= ACC_MAX;
      model_clear = model_read;
      model_blank = model_read ? 2 : (model_blank > 0 ? model_blank - 1 : 0);
      model_cmp     = cmp;
      model_up_sync = model_up_meta;
      model_up_meta = upflag;
      model_dn_sync = model_dn_meta;
      model_dn_meta = dnflag;
    end
  end

  always @(negedge clk)
    model_held = !rst_n || (model_clear && locked);

  // EVERY CYCLE
  // The quantiser input must stay inside 0..511 codes and the states inside
  // their proven bounds, which is what keeps the modulator out of overload.
  int model_errors = 0;
  int bound_errors = 0;

  always @(negedge clk) begin
    if (rst_n) begin
      if (acc != model_acc || word != model_word || dut.flag_clear != model_clear
          || clamp_low != model_low || clamp_high != model_high) begin
        model_errors++;
        if (model_errors <= 5)
          $display("ERROR %0t: acc %0d word %0d clear %b clamps %b%b, model %0d %0d %b %b%b",
                   $time, acc, word, dut.flag_clear, clamp_low, clamp_high,
                   model_acc, model_word, model_clear, model_low, model_high);
      end
      if ($signed(dut.dsm.q) < 0 || $signed(dut.dsm.q) > 511 * 128 + 127
          || word < WORD_MIN || word > WORD_MAX
          || y * 128 - word <= -256
          || y * 128 - word >= 256
          || $signed(dut.dsm.v1) <= -128 || $signed(dut.dsm.v1) >= 128
          || $signed(dut.dsm.v2) < 0 || $signed(dut.dsm.v2) >= 128) begin
        bound_errors++;
        if (bound_errors <= 5)
          $display("ERROR %0t: modulator out of bounds, word %0d code %0d q %0d v1 %0d v2 %0d",
                   $time, word, code, $signed(dut.dsm.q), $signed(dut.dsm.v1),
                   $signed(dut.dsm.v2));
      end
    end
  end

  // HOLD AND CLEAR
  // Sampled half a nanosecond after each clock edge, once the flops have settled. While
  // rst_n is low or hold is high, clear must be high, whatever the cycle model says.
  int hold_errors = 0;
  bit expect_hold, expect_clear;

  task automatic check_hold();
    expect_hold  = !rst_n || model_held;
    expect_clear = expect_hold || (rst_n && model_clear);
    if (hold !== expect_hold || clear !== expect_clear || (!rst_n && !(hold && clear))) begin
      hold_errors++;
      if (hold_errors <= 5)
        $display("ERROR %0t: hold %b clear %b, model %b %b, rst_n %b",
                 $time, hold, clear, expect_hold, expect_clear, rst_n);
    end
  endtask

  always @(posedge clk) begin
    #0.5 check_hold();
  end

  always @(negedge clk) begin
    #0.5 check_hold();
  end

  // Every fall of hold must come with a falling reference edge, exactly half a period
  // after the last rising edge.
  realtime last_rise = -1.0;
  realtime hold_rise = 0.0;
  int hold_falls = 0;
  int hold_pulses = 0;
  int edge_errors = 0;
  realtime hold_width = 0.0;

  always @(posedge clk)
    last_rise = $realtime;

  always @(posedge hold)
    hold_rise = $realtime;

  always @(negedge hold) begin
    hold_falls++;
    hold_width = $realtime - hold_rise;
    if (rst_n && hold_width > PERIOD - 0.01 && hold_width < PERIOD + 0.01)
      hold_pulses++;
    if (clk !== 1'b0 || $realtime - last_rise != PERIOD / 2) begin
      edge_errors++;
      if (edge_errors <= 5)
        $display("ERROR %0t: hold falls %0.3f ns after the rising edge", $time,
                 $realtime - last_rise);
    end
  end

  // UNKNOWN OUTPUTS AFTER RESET
  // Two edges in reset load every flop, the code through the word.
  int reset_edges = 0;
  int unknown_errors = 0;

  always @(posedge clk) begin
    if (!rst_n && reset_edges < 2)
      reset_edges++;
  end

  always @(negedge clk) begin
    if (reset_edges >= 2 && $isunknown(out)) begin
      unknown_errors++;
      if (unknown_errors <= 5)
        $display("ERROR %0t: unknown output %b", $time, out);
    end
  end

  // TESTS
  int acc_before, code_before, code_sum, word_value, clears, kicks, reads, highest, lowest;
  int falls_before, pulses_before, holds;
  int inputs[8];
  logic [31:0] draw;

  initial begin
    $timeformat(-9, 1, " ns", 8);

    // hold and clear from the first instant of reset, with no clock edge yet
    #0.5;
    check(hold === 1'b1 && clear === 1'b1, "hold and clear not high before the first edge");
    check(code === 9'd32, "code not at the clamped preset before the first edge");
    @(posedge clk);
    @(posedge clk);
    #0.5;
    check(!$isunknown(out), "unknown output after two edges in reset");

    // reset loads the preset, clamped
    restart(16'(300 * 128 + 5), 8'd0, 8'd0, 8'd0);
    check(acc == 2 * (300 * 128 + 5) && word == 300 * 128 + 5, "preset not loaded");
    check(code >= 298 && code <= 302, "code not near the preset after reset");
    restart(16'd0, 8'd0, 8'd0, 8'd0);
    check(acc == ACC_MIN, "preset 0 not clamped to 32.0");
    restart(16'hffff, 8'd0, 8'd0, 8'd0);
    check(acc == ACC_MAX, "preset 511.99 not clamped to 479.99");

    // comparator: +ki each cycle for cmp 1, -ki for cmp 0
    restart(16'(256 * 128), 8'd37, 8'd0, 8'd0);
    cmp = 1'b1;
    cycles(2);
    acc_before = acc;
    cycles(10);
    check(acc == acc_before + 370, "cmp 1 does not add ki each cycle");
    cmp = 1'b0;
    cycles(2);
    acc_before = acc;
    cycles(10);
    check(acc == acc_before - 370, "cmp 0 does not subtract ki each cycle");

    // one cycle of cmp 1 is counted exactly once
    restart(16'(256 * 128), 8'd100, 8'd0, 8'd0);
    cycles(4);
    acc_before = acc;
    cmp = 1'b1;
    cycles(1);
    cmp = 1'b0;
    cycles(3);
    check(acc == acc_before - 200, "a single cmp 1 not counted once");

    // the least step is 1/256 code: 256 decisions of ki 1 move the word by one code
    restart(16'(256 * 128), 8'd1, 8'd0, 8'd0);
    cmp = 1'b1;
    cycles(2);
    word_value = word;
    cycles(256);
    check(word == word_value + 128, $sformatf("word %0d after 256 steps of ki 1 from %0d",
                                              word, word_value));

    // the code follows, half a code a cycle
    restart(16'(200 * 128), 8'd128, 8'd0, 8'd0);
    cmp = 1'b1;
    cycles(40);
    check(int'(code) >= 200 + 16 && int'(code) <= 200 + 21,
          $sformatf("code %0d after 40 cycles of cmp 1 from 200", code));
    code_before = int'(code);
    cmp = 1'b0;
    cycles(80);
    check(int'(code) >= code_before - 44 && int'(code) <= code_before - 36,
          $sformatf("code %0d after 80 cycles of cmp 0 from %0d", code, code_before));

    // up flag: kf once, a kick of kp for one cycle, clear for one cycle
    restart(16'(256 * 128), 8'd0, 8'd24, 8'd9);
    cycles(2);
    acc_before = acc;
    #0.7 raise_up();
    clears = 0;
    kicks = 0;
    for (int i = 0; i < 12; i++) begin
      cycles(1);
      clears += int'(clear);
      if (word == acc / 2 + 9 * 128)
        kicks++;
    end
    check(acc == acc_before + 24 * 32, "up flag does not add kf once");
    check(clears == 1, $sformatf("up flag gives %0d clear cycles", clears));
    check(kicks == 1, $sformatf("up flag gives %0d kick cycles", kicks));
    check(!upflag, "up flag not cleared");

    // dn flag: the opposite sign
    restart(16'(256 * 128), 8'd0, 8'd24, 8'd9);
    cycles(2);
    acc_before = acc;
    #2.9 raise_dn();
    clears = 0;
    kicks = 0;
    for (int i = 0; i < 12; i++) begin
      cycles(1);
      clears += int'(clear);
      if (word == acc / 2 - 9 * 128)
        kicks++;
    end
    check(acc == acc_before - 24 * 32, "dn flag does not subtract kf once");
    check(clears == 1, $sformatf("dn flag gives %0d clear cycles", clears));
    check(kicks == 1, $sformatf("dn flag gives %0d kick cycles", kicks));
    check(!dnflag, "dn flag not cleared");

    // both flags cancel and are cleared together
    restart(16'(256 * 128), 8'd0, 8'd24, 8'd9);
    cycles(2);
    acc_before = acc;
    raise_up();
    raise_dn();
    clears = 0;
    for (int i = 0; i < 12; i++) begin
      cycles(1);
      clears += int'(clear);
      check(word == acc / 2, "kick with both flags set");
    end
    check(acc == acc_before, "both flags move the accumulator");
    check(clears == 1 && !upflag && !dnflag, "both flags not cleared once");

    // a flag raised every cycle is read every fourth cycle, once a clear
    restart(16'(256 * 128), 8'd0, 8'd3, 8'd0);
    cycles(2);
    acc_before = acc;
    clears = 0;
    for (int i = 0; i < 60; i++) begin
      #0.5 raise_up();
      cycles(1);
      clears += int'(clear);
    end
    cycles(6);
    reads = (acc - acc_before) / 96;
    check((acc - acc_before) % 96 == 0, "flag step not a multiple of kf");
    check(reads == clears, $sformatf("%0d reads against %0d clears", reads, clears));
    check(reads == 15, $sformatf("%0d reads of a flag raised every cycle for 60 cycles", reads));

    // top clamp, with the largest steps and kicks pushing outward
    restart(16'(470 * 128), 8'd255, 8'd255, 8'd255);
    cmp = 1'b1;
    highest = 0;
    for (int i = 0; i < 40; i++) begin
      #0.3 raise_up();
      cycles(1);
      highest = int'(code) > highest ? int'(code) : highest;
    end
    check(acc == ACC_MAX, "accumulator not held at 479.99");
    check(clamp_high && !clamp_low, "clamp_high not asserted at the top");
    check(highest <= 481, $sformatf("code %0d at the top clamp", highest));
    check(code >= 477, $sformatf("code %0d does not reach the top clamp", code));
    cmp = 1'b0;
    cycles(8);
    check(!clamp_high, "clamp_high held after the accumulator left the top");

    // bottom clamp
    restart(16'(40 * 128), 8'd255, 8'd255, 8'd255);
    cmp = 1'b0;
    lowest = 511;
    for (int i = 0; i < 40; i++) begin
      #0.3 raise_dn();
      cycles(1);
      lowest = int'(code) < lowest ? int'(code) : lowest;
    end
    check(acc == ACC_MIN, "accumulator not held at 32.0");
    check(clamp_low && !clamp_high, "clamp_low not asserted at the bottom");
    check(lowest >= 30, $sformatf("code %0d at the bottom clamp", lowest));
    check(code <= 34, $sformatf("code %0d does not reach the bottom clamp", code));
    cmp = 1'b1;
    cycles(8);
    check(!clamp_low, "clamp_low held after the accumulator left the bottom");

    // modulator mean over 1024 cycles, within one word LSB
    inputs = '{WORD_MIN, WORD_MIN + 1, 100 * 128 + 64, 255 * 128 + 127, 300 * 128 + 39,
               400 * 128 + 1, WORD_MAX - 1, WORD_MAX};
    cmp = 1'b0;
    foreach (inputs[n]) begin
      restart(16'(inputs[n]), 8'd0, 8'd0, 8'd0);
      word_value = word;
      check(word_value == inputs[n], "word differs from the preset");
      code_sum = 0;
      for (int i = 0; i < 1024; i++) begin
        cycles(1);
        code_sum += int'(code);
      end
      check(code_sum * 128 - word_value * 1024 <= 1024
            && word_value * 1024 - code_sum * 128 <= 1024,
            $sformatf("code sum %0d over 1024 cycles for word %0d/128", code_sum, word_value));
    end

    // random walk across both clamps, checked by the cycle model, locked in some stretches
    restart(16'(256 * 128), 8'd20, 8'd40, 8'd60);
    highest = 0;
    lowest = 511;
    for (int i = 0; i < 20000; i++) begin
      draw = next_random();
      cmp = (i % 2000 < 1000) ? (draw[0] | draw[1]) : (draw[0] & draw[1]);
      if (draw[7:4] == 4'd0)
        raise_up();
      if (draw[11:8] == 4'd0)
        raise_dn();
      if (i % 1000 == 0) begin
        locked = draw[28];
        ki = draw[19:12];
        kf = draw[27:20];
      end
      cycles(1);
      highest = int'(code) > highest ? int'(code) : highest;
      lowest = int'(code) < lowest ? int'(code) : lowest;
    end
    check(highest >= 477 && lowest <= 34,
          $sformatf("random walk spans codes %0d to %0d only", lowest, highest));
    check(hold_pulses > 100, $sformatf("%0d hold pulses in the random walk", hold_pulses));
    locked = 1'b0;

    // hold falls on the first falling edge after reset, and not before
    rst_n  = 1'b0;
    locked = 1'b0;
    cycles(3);
    falls_before = hold_falls;
    rst_n = 1'b1;
    #0.5;
    check(hold && clear, "hold or clear low before the falling edge after reset");
    @(negedge clk);
    #0.5;
    check(!hold && !clear, "hold or clear high after the falling edge after reset");
    check(hold_falls == falls_before + 1, "hold does not fall once after reset");

    // rst_n asserts hold and clear with no clock edge
    cycles(2);
    rst_n = 1'b0;
    #0.5;
    check(hold && clear, "rst_n low does not raise hold and clear at once");

    // R5-2: flags set in reset and before release are never read
    rst_n  = 1'b0;
    preset = 16'(256 * 128);
    ki     = 8'd0;
    kf     = 8'd24;
    kp     = 8'd9;
    #0.3 upflag = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    #0.2 dnflag = 1'b1;
    #0.2;
    check(!upflag && !dnflag, "a flag set before release is not held cleared");
    @(negedge clk);
    clears = 0;
    kicks = 0;
    for (int i = 0; i < 12; i++) begin
      cycles(1);
      clears += int'(clear);
      kicks += int'(word != acc / 2);
    end
    check(acc == 256 * 256 && clears == 0 && kicks == 0,
          $sformatf("a flag set before release is read: acc %0d, %0d clears, %0d kicks",
                    acc, clears, kicks));

    // with locked low a flag read clears but never holds
    falls_before = hold_falls;
    #0.7 raise_up();
    cycles(8);
    check(acc == 256 * 256 + 24 * 32, "up flag not read after release");
    check(hold_falls == falls_before, "hold pulses while not locked");

    // R5-3: with locked high a flag read holds the PFD for one cycle with clear
    locked = 1'b1;
    cycles(2);
    falls_before = hold_falls;
    pulses_before = hold_pulses;
    acc_before = acc;
    #0.7 raise_dn();
    holds = 0;
    clears = 0;
    for (int i = 0; i < 10; i++) begin
      cycles(1);
      holds += int'(hold);
      clears += int'(clear);
      #2;
      holds += int'(hold);
      clears += int'(clear);
    end
    check(acc == acc_before - 24 * 32, "dn flag not read once while locked");
    check(hold_falls == falls_before + 1 && hold_pulses == pulses_before + 1,
          "hold does not pulse once for one cycle after a read while locked");
    check(holds == 2 && clears == 3,
          $sformatf("hold sampled high %0d and clear %0d times in the read", holds, clears));

    // a flag set during the hold pulse is never read
    acc_before = acc;
    @(posedge clk);
    #0.7 raise_up();
    @(posedge clear);
    #4.3 upflag = 1'b1;
    #0.1;
    check(!upflag, "a flag set while hold is high is not cleared");
    cycles(10);
    check(acc == acc_before + 24 * 32, "a flag set in the hold pulse is read");
    locked = 1'b0;

    // RESULT
    check(model_errors == 0, $sformatf("%0d cycles differ from the model", model_errors));
    check(bound_errors == 0, $sformatf("%0d cycles out of the modulator bounds", bound_errors));
    check(unknown_errors == 0, $sformatf("%0d cycles with an unknown output", unknown_errors));
    check(hold_errors == 0, $sformatf("%0d samples of hold or clear differ from the model",
                                      hold_errors));
    check(edge_errors == 0, $sformatf("%0d falls of hold away from a falling edge",
                                      edge_errors));
    if (errors == 0)
      $display("RESULT pass, %0d checks", checks);
    else
      $display("RESULT fail, %0d of %0d checks", errors, checks);
    if (errors != 0)
      $fatal(1, "intpath_tb failed");
    $finish;
  end

endmodule
