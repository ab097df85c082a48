// Self-checking testbench of the sequencer and lock detector through the logic top, with behavioural stimulus.
`timescale 1ns / 1ps

module sequencer_tb;

  import pllctl_pkg::*;

  localparam real PERIOD = 4.0;
  localparam int STEP_CYCLES   = BAND_CYCLES + CLEAR_CYCLES + GATE_CYCLES + RIPPLE_CYCLES + 1;
  localparam int SEARCH_CYCLES = 6 * STEP_CYCLES + 1;   // five binary counts and one neighbour
  localparam int PHASE_CYCLES  = LOCK_CYCLES + 1;
  localparam int LOCK_BUDGET   = 2 + START_CYCLES + SEARCH_CYCLES + QUIET_CYCLES
                                 + RELEASE_CYCLES + PHASE_CYCLES - 1;

  // TOP
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  addr = ADDR_STATUS;
  logic [15:0] wdata = 16'd0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic        cmp = 1'b0;
  logic        upflag = 1'b0;
  logic        dnflag = 1'b0;
  logic [9:0]  count;
  logic [4:0]  band;
  logic        fast, pen, wide, clear, hold, gate, cclear, locked;
  logic [2:0]  sel;
  logic [3:0]  ptrim;
  logic [8:0]  code;

  pllctl dut (.clk, .rst_n, .addr, .wdata, .we, .rdata, .cmp, .upflag, .dnflag, .count,
              .band, .fast, .sel, .ptrim, .pen, .wide, .clear, .hold, .code, .gate, .cclear,
              .locked);

  always #(PERIOD / 2) clk = ~clk;

  state_t state;
  assign state = dut.state;

  // BOOKKEEPING
  int errors = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      if (errors <= 30)
        $display("ERROR %0t: %s", $time, what);
    end
  endtask

  // BAND TABLE AND COUNTER MODEL
  longint band_hz[32];

  task automatic geometric(input longint first_hz, input int step_ppm);
    longint value = first_hz;
    for (int b = 0; b < 32; b++) begin
      band_hz[b] = value;
      value = value + value * step_ppm / 1000000;
    end
  endtask

  function automatic int band_count(input int b);
    return int'((band_hz[b] * 128) / 1000000000);
  endfunction

  // Nearest band to a target, ties to the lower band
  function automatic int nearest(input int target);
    int best = 0;
    for (int b = 1; b < 32; b++) begin
      int distance = band_count(b) - target;
      int best_distance = band_count(best) - target;
      if ((distance < 0 ? -distance : distance) < (best_distance < 0 ? -best_distance
                                                                       : best_distance))
        best = b;
    end
    return best;
  endfunction

  longint accumulated = 0;
  int     since_close = 0;

  always @(posedge clk) begin
    if (cclear)
      accumulated <= 0;
    else if (gate)
      accumulated <= accumulated + band_hz[band] * 2;
    since_close <= gate ? 0 : since_close + 1;
  end

  assign count = (gate || since_close < 2) ? 10'bx : 10'(accumulated / 1000000000);

  // COMPARATOR
  // Mode 0 and 1 hold cmp, mode 2 gives ones in the first ones_per_window cycles of every
  // 64, so every window of 64 cycles holds exactly that many.
  int cmp_mode = 2;
  int ones_per_window = 32;
  int cycle = 0;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    #1;
    case (cmp_mode)
      0: cmp = 1'b0;
      1: cmp = 1'b1;
      default: cmp = (cycle % 64) < ones_per_window;
    endcase
  end

  // STICKY FLAGS
  // They stand in for the PFD's flags: clear resets both and holds them reset.
  int flag_mode = 0;   // 1 raises up and 2 raises dn 1.5 ns after every edge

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

  always @(posedge clk) begin
    #1.5;
    if (flag_mode == 1)
      raise_up();
    else if (flag_mode == 2)
      raise_dn();
  end

  // REGISTER BUS
  task automatic write(input logic [3:0] where, input logic [15:0] value);
    @(posedge clk);
    #1;
    addr  = where;
    wdata = value;
    we    = 1'b1;
    @(posedge clk);
    #1;
    we   = 1'b0;
    addr = ADDR_STATUS;
  endtask

  task automatic read(input logic [3:0] where, output logic [15:0] value);
    addr = where;
    #0.1 value = rdata;
    addr = ADDR_STATUS;
    #0.1;
  endtask

  // WAITS
  task automatic cycles(input int number);
    repeat (number) @(posedge clk);
    #1;
  endtask

  task automatic wait_state(input state_t wanted, input int limit, output int waited);
    waited = 0;
    while (state != wanted && waited < limit) begin
      @(posedge clk);
      #1 waited++;
    end
    check(state == wanted, $sformatf("state %0d not reached in %0d cycles, state %0d",
                                     wanted, limit, state));
  endtask

  // STATE LOG
  // Cycles spent in each state on its last visit, and visits since the log was cleared
  int entered[16];
  int spent[16];
  int visits[16];
  state_t last_state = STATE_IDLE;

  task automatic clear_log();
    foreach (visits[s]) begin
      visits[s] = 0;
      spent[s] = 0;
    end
  endtask

  always @(posedge clk) begin
    #0.5;
    if (state != last_state) begin
      spent[last_state] = cycle - entered[last_state];
      entered[state] = cycle;
      visits[state]++;
      last_state = state;
    end
  end

  // EVERY CYCLE
  // Controls against the state, after both edges have settled.
  int invariant_errors = 0;
  bit overridden_code = 1'b0;
  logic [19:0] controls;

  // Icarus can get $isunknown of a concatenation wrong, so it is taken on one vector.
  assign controls = {band, fast, sel, ptrim, pen, wide, gate, cclear, locked, hold, clear};

  task automatic invariant(input bit ok, input string what);
    if (!ok) begin
      invariant_errors++;
      if (invariant_errors <= 10)
        $display("ERROR %0t: %s in state %0d", $time, what, state);
    end
  endtask

  // Cycles since the gate opened, 1 on its first cycle
  int gate_age = 0;

  always @(negedge clk) begin
    #0.5;
    if (rst_n && dut.reset_n) begin
      invariant(!$isunknown(controls) && !$isunknown(code) && !$isunknown(rdata),
                "unknown output");
      gate_age = gate ? gate_age + 1 : 0;
      case (state)
        STATE_FREQ, STATE_SETTLE, STATE_PHASE, STATE_LOCK: ;
        STATE_SEARCH: begin
          invariant(hold && clear, "PFD not held");
          if (!overridden_code)
            invariant(code == (gate_age > GATE_CYCLES / 4 && gate_age <= 3 * GATE_CYCLES / 4
                               ? CODE_BOTTOM : CODE_TOP),
                      $sformatf("code %0d in the search, %0d cycles into the gate", code, gate_age));
        end
        default: begin
          invariant(hold && clear, "PFD not held");
          if (!overridden_code)
            invariant(code == WORD_MID[15:7], $sformatf("code %0d outside acquisition", code));
        end
      endcase
      if (state == STATE_FREQ || state == STATE_SETTLE)
        invariant(dut.ki == 8'd0 && dut.kf == dut.kf_set && dut.kp == dut.kp_set,
                  "gains of frequency acquisition");
      else if (state == STATE_PHASE || state == STATE_LOCK)
        invariant(dut.ki == dut.ki_set && dut.kf == 8'd0 && dut.kp == 8'd0,
                  "gains of phase acquisition");
      invariant(pen == (state == STATE_PHASE || state == STATE_LOCK), "pen");
      invariant(wide == (state == STATE_PHASE || state == STATE_LOCK), "wide");
      if (state == STATE_START || state == STATE_SEARCH || state == STATE_HOP)
        invariant(fast, "fast low with the band moving");
      if (state == STATE_SETTLE || state == STATE_PHASE || state == STATE_LOCK
          || state == STATE_IDLE || state == STATE_FAIL)
        invariant(!fast, "fast high after release");
      invariant(state == STATE_SEARCH || (!gate && !cclear), "gate or cclear outside search");
      invariant(!locked || state == STATE_PHASE || state == STATE_LOCK, "locked outside lock");
      invariant(sel == {1'b0, dut.ratio}, "sel");
    end
  end

  // Every fall of hold comes on a falling reference edge.
  int hold_rises = 0;
  int hold_edge_errors = 0;
  realtime hold_rise = 0.0;
  realtime hold_width = 0.0;

  always @(posedge hold) begin
    hold_rise = $realtime;
    hold_rises++;
  end

  always @(negedge hold) begin
    hold_width = $realtime - hold_rise;
    if (clk !== 1'b0) begin
      hold_edge_errors++;
      if (hold_edge_errors <= 5)
        $display("ERROR %0t: hold falls with the clock high", $time);
    end
  end

  // STATUS
  logic [15:0] status, value;

  task automatic expect_status(input bit is_locked, input bit is_busy, input bit is_failed,
                               input state_t is_state, input int is_error, input string what);
    read(ADDR_STATUS, status);
    check(status[0] == is_locked && status[1] == is_busy && status[2] == is_failed
          && status[3] == 1'b0 && status[7:4] == is_state && status[12:8] == band
          && int'(status[15:13]) == is_error,
          $sformatf("%s: STATUS %h, band %0d", what, status, band));
  endtask

  function automatic logic [3:0] table_trim(input int ratio, input int group);
    logic [15:0] row = ratio == 0 ? TRIM16_RESET : (ratio == 1 ? TRIM18_RESET : TRIM20_RESET);
    return row[group * 4 +: 4];
  endfunction

  // Releases the loop to lock: balanced comparator, no flags.
  task automatic acquire(input int limit, output int waited);
    cmp_mode = 2;
    ones_per_window = 32;
    flag_mode = 0;
    wait_state(STATE_LOCK, limit, waited);
  endtask

  task automatic restart_with(input logic [15:0] control);
    write(ADDR_CONTROL, control | 16'h0002);
    clear_log();
    cycles(1);
  endtask

  // TESTS
  int waited, release_cycle, lock_cycle, start_band, holds_before, lock_rise;
  int found_band, acquire_start;

  initial begin
    $timeformat(-9, 1, " ns", 8);
    geometric(64'd2900000000, 30000);

    // RESET
    // hold, clear and the mid code from the first instant, before any edge
    #0.5;
    check(hold === 1'b1 && clear === 1'b1, "hold and clear not high before the first edge");
    check(code === WORD_MID[15:7], "code not at the preset before the first edge");
    cycles(3);
    check(state == STATE_START && !locked && fast && !pen && !wide, "outputs in reset");
    check(rdata == 16'd0, "register read not 0 in reset");

    // DEFAULT START AT N = 20
    rst_n = 1'b1;
    release_cycle = cycle;
    clear_log();
    wait_state(STATE_SEARCH, 40, waited);
    acquire(2000, waited);
    lock_cycle = cycle;
    check(visits[STATE_SEARCH] == 1 && visits[STATE_FREQ] == 1 && visits[STATE_SETTLE] == 1
          && visits[STATE_PHASE] == 1 && visits[STATE_HOP] == 0, "states of a clean start");
    check(entered[STATE_SEARCH] - release_cycle == START_CYCLES + 2,
          $sformatf("search %0d cycles after release", entered[STATE_SEARCH] - release_cycle));
    check(spent[STATE_SEARCH] == SEARCH_CYCLES, $sformatf("search %0d cycles",
                                                          spent[STATE_SEARCH]));
    check(spent[STATE_FREQ] == QUIET_CYCLES, $sformatf("frequency acquisition %0d cycles",
                                                       spent[STATE_FREQ]));
    check(spent[STATE_SETTLE] == RELEASE_CYCLES, $sformatf("release %0d cycles",
                                                           spent[STATE_SETTLE]));
    check(spent[STATE_PHASE] == PHASE_CYCLES, $sformatf("phase acquisition %0d cycles",
                                                        spent[STATE_PHASE]));
    check(lock_cycle - release_cycle == LOCK_BUDGET + 1,
          $sformatf("lock state %0d cycles after release", lock_cycle - release_cycle));
    $display("lock %0d cycles after release with no flag (%0d expected)",
             lock_cycle - release_cycle, LOCK_BUDGET + 1);
    check(locked, "locked low in lock");
    check(int'(band) == nearest(640), $sformatf("band %0d, nearest %0d", band, nearest(640)));
    check(sel == 3'b010, "sel not N = 20");
    check(ptrim == table_trim(2, int'(band[2:1])), $sformatf("ptrim %0d in band %0d", ptrim, band));
    expect_status(1, 0, 0, STATE_LOCK, 0, "locked");
    read(ADDR_READBACK, value);
    check(value[8:0] == code && value[15:12] == ptrim && value[11:9] == 3'd0, "READBACK");
    read(ADDR_COUNT, value);
    check(value[15:10] == 6'd0 && value != 16'd0, "COUNT");
    read(ADDR_EVENTS, value);
    check(value == 16'd0, "EVENTS not 0 after a clean start");

    // REGISTER RESET VALUES
    read(ADDR_CONTROL, value);
    check(value == 16'h0001, $sformatf("CONTROL %h", value));
    read(ADDR_RATIO, value);
    check(value == 16'd2, "RATIO");
    read(ADDR_GAIN_I, value);
    check(value == {8'd0, KI_RESET}, "GAIN_I");
    read(ADDR_GAIN_F, value);
    check(value == {KP_RESET, KF_RESET}, "GAIN_F");
    read(ADDR_TRIM16, value);
    check(value == TRIM16_RESET, "TRIM16");
    read(ADDR_TRIM18, value);
    check(value == TRIM18_RESET, "TRIM18");
    read(ADDR_TRIM20, value);
    check(value == TRIM20_RESET, "TRIM20");
    read(ADDR_BANDSET, value);
    check(value == 16'd0, "BANDSET");
    read(ADDR_CODESET, value);
    check(value == 16'd256, "CODESET");
    read(4'd15, value);
    check(value == 16'd0, "unused address");

    // LOSS OF LOCK ON A FLAG (R5-3)
    // One read while locked holds the PFD for one period, and the loop comes back to lock
    // on the same band through frequency acquisition, without the tail released again.
    start_band = int'(band);
    holds_before = hold_rises;
    clear_log();
    #0.7 raise_dn();
    wait_state(STATE_FREQ, 8, waited);
    check(!locked, "locked after a flag read");
    check(hold_rises == holds_before + 1 && hold_width > PERIOD - 0.01
          && hold_width < PERIOD + 0.01, $sformatf("hold pulse %0.2f ns", hold_width));
    check(!fast, "fast raised on a loss of lock");
    acquire(600, waited);
    check(int'(band) == start_band && visits[STATE_SETTLE] == 0 && visits[STATE_HOP] == 0,
          "relock not on the same band through frequency acquisition");
    check(spent[STATE_FREQ] == QUIET_CYCLES, "frequency acquisition after a loss");
    read(ADDR_EVENTS, value);
    check(value == 16'h0100, $sformatf("EVENTS %h after one loss", value));

    // A FLAG IN PHASE ACQUISITION
    flag_mode = 1;
    cycles(3);
    flag_mode = 0;
    wait_state(STATE_PHASE, 100, waited);
    cycles(100);
    raise_up();
    wait_state(STATE_FREQ, 8, waited);
    acquire(700, waited);
    read(ADDR_EVENTS, value);
    check(value == 16'h0200, $sformatf("EVENTS %h, a flag in phase acquisition counted",
                                       value));

    // COMPARATOR BALANCE
    // 15 and 49 ones in 64 never lock, 16 and 48 do.
    for (int trial = 0; trial < 2; trial++) begin
      raise_up();
      wait_state(STATE_PHASE, 100, waited);
      ones_per_window = trial == 0 ? 15 : 49;
      cycles(2 * LOCK_CYCLES);
      check(state == STATE_PHASE && !locked,
            $sformatf("locked with %0d ones in 64", ones_per_window));
      ones_per_window = trial == 0 ? 16 : 48;
      wait_state(STATE_LOCK, 2 * WINDOW_CYCLES + 2, waited);
      check(locked, $sformatf("not locked with %0d ones in 64", ones_per_window));
      ones_per_window = 32;
    end

    // CLAMP HIGH, ONE BAND UP
    write(ADDR_GAIN_I, 16'd255);
    start_band = int'(band);
    clear_log();
    cmp_mode = 1;
    wait_state(STATE_HOP, 400, waited);
    check(int'(band) == start_band + 1, $sformatf("band %0d after a clamp high from %0d", band,
                                            start_band));
    read(ADDR_EVENTS, value);
    check(value[7:0] == 8'd1, "hop not counted");
    cycles(2);
    check(code == WORD_MID[15:7], "integrator not preset on a hop");
    acquire(800, waited);
    check(visits[STATE_SETTLE] == 1, "no release after a hop");

    // CLAMP LOW, ONE BAND DOWN
    start_band = int'(band);
    cmp_mode = 0;
    wait_state(STATE_HOP, 400, waited);
    check(int'(band) == start_band - 1, "band after a clamp low");
    acquire(800, waited);
    read(ADDR_EVENTS, value);
    check(value[7:0] == 8'd2, "second hop not counted");

    // NO HOP WHILE THE COMPARATOR TOGGLES AWAY FROM THE LIMITS
    cycles(2000);
    check(state == STATE_LOCK, "lock not held with a balanced comparator");
    write(ADDR_GAIN_I, {8'd0, KI_RESET});

    // RESTART AT N = 16 AND N = 18
    for (int ratio = 0; ratio < 2; ratio++) begin
      write(ADDR_RATIO, 16'(ratio));
      restart_with(16'h0001);
      check(state == STATE_START, "restart does not start again");
      read(ADDR_EVENTS, value);
      check(value == 16'd0, "EVENTS not cleared by a restart");
      read(ADDR_CONTROL, value);
      check(value == 16'h0001, "restart bit does not read 0");
      acquire(2000, waited);
      check(int'(band) == nearest(512 + 64 * ratio),
            $sformatf("band %0d at ratio %0d, nearest %0d", band, ratio,
                      nearest(512 + 64 * ratio)));
      check(sel == 3'(ratio), "sel");
      check(ptrim == table_trim(ratio, int'(band[2:1])), "ptrim from the ratio's table");
      check(visits[STATE_SEARCH] == 1, "no search after a restart");
    end
    write(ADDR_RATIO, 16'd2);

    // TOP BAND CLAMPED HIGH
    // The table puts the target half a step above band 31, which the search keeps.
    geometric(64'd2300000000, 25000);
    restart_with(16'h0001);
    acquire(2000, waited);
    check(band == 5'd31, $sformatf("band %0d, not the top band", band));
    write(ADDR_GAIN_I, 16'd255);
    cmp_mode = 1;
    wait_state(STATE_FAIL, 400, waited);
    cycles(300);
    check(state == STATE_FAIL && hold && clear && !pen && !wide && !fast && !locked
          && !gate && code == WORD_MID[15:7] && band == 5'd31, "outputs after a top band clamp");
    expect_status(0, 0, 1, STATE_FAIL, 3, "top band clamped high");

    // BOTTOM BAND CLAMPED LOW
    geometric(64'd4950000000, 25000);
    cmp_mode = 2;
    restart_with(16'h0001);
    acquire(2000, waited);
    check(band == 5'd0, $sformatf("band %0d, not the bottom band", band));
    cmp_mode = 0;
    wait_state(STATE_FAIL, 400, waited);
    expect_status(0, 0, 1, STATE_FAIL, 4, "bottom band clamped low");
    write(ADDR_GAIN_I, {8'd0, KI_RESET});

    // SEARCH OUT OF RANGE
    geometric(64'd2000000000, 20000);
    cmp_mode = 2;
    restart_with(16'h0001);
    wait_state(STATE_FAIL, 1000, waited);
    expect_status(0, 0, 1, STATE_FAIL, 1, "target above the top band");
    check(visits[STATE_FREQ] == 0, "acquisition after a failed search");
    geometric(64'd5500000000, 20000);
    restart_with(16'h0001);
    wait_state(STATE_FAIL, 1000, waited);
    expect_status(0, 0, 1, STATE_FAIL, 2, "target below the bottom band");
    check(spent[STATE_SEARCH] == SEARCH_CYCLES,
          $sformatf("search %0d cycles with band 0 counted", spent[STATE_SEARCH]));

    // INVALID RATIO
    geometric(64'd2900000000, 30000);
    write(ADDR_RATIO, 16'd3);
    restart_with(16'h0001);
    wait_state(STATE_FAIL, 40, waited);
    expect_status(0, 0, 1, STATE_FAIL, 5, "invalid ratio");
    check(visits[STATE_SEARCH] == 0 && sel == 3'b010, "invalid ratio applied");
    write(ADDR_RATIO, 16'd2);

    // HOPS WITHOUT LOCK
    // Flags drive the integrator into each limit in turn, so the band goes up and down
    // until the fifth clamp, which fails.
    write(ADDR_GAIN_F, {KP_RESET, 8'd255});
    restart_with(16'h0001);
    wait_state(STATE_FREQ, 1000, waited);
    start_band = int'(band);
    for (int hop = 0; hop < MAX_HOPS; hop++) begin
      flag_mode = hop % 2 == 0 ? 1 : 2;
      wait_state(STATE_HOP, 200, waited);
      check(int'(band) == start_band + (hop % 2 == 0 ? 1 : 0),
            $sformatf("band %0d after hop %0d", band, hop + 1));
      flag_mode = 0;
      wait_state(STATE_FREQ, 40, waited);
    end
    flag_mode = 1;
    wait_state(STATE_FAIL, 200, waited);
    flag_mode = 0;
    expect_status(0, 0, 1, STATE_FAIL, 6, "too many hops");
    read(ADDR_EVENTS, value);
    check(value == 16'(MAX_HOPS), $sformatf("EVENTS %h after the hops", value));
    write(ADDR_GAIN_F, {KP_RESET, KF_RESET});

    // ACQUISITION TIME-OUT
    // Eight ones in 64 never balance, so PHASE never locks and the run fails exactly
    // ACQUIRE_CYCLES after FREQ is first entered, with error 7.
    cmp_mode = 2;
    ones_per_window = 8;
    restart_with(16'h0001);
    wait_state(STATE_FREQ, 1000, waited);
    acquire_start = cycle;
    wait_state(STATE_FAIL, ACQUIRE_CYCLES + 10, waited);
    check(cycle - acquire_start == ACQUIRE_CYCLES,
          $sformatf("time-out after %0d cycles of acquisition", cycle - acquire_start));
    expect_status(0, 0, 1, STATE_FAIL, 7, "acquisition time-out");
    check(hold && clear && !pen && !fast && code == WORD_MID[15:7], "outputs after a time-out");

    // A hop does not clear the count.
    write(ADDR_GAIN_F, {KP_RESET, 8'd255});
    restart_with(16'h0001);
    wait_state(STATE_FREQ, 1000, waited);
    acquire_start = cycle;
    flag_mode = 1;
    wait_state(STATE_HOP, 200, waited);
    flag_mode = 0;
    wait_state(STATE_FAIL, ACQUIRE_CYCLES + 10, waited);
    check(cycle - acquire_start == ACQUIRE_CYCLES,
          $sformatf("time-out %0d cycles after acquisition began, a hop between",
                    cycle - acquire_start));
    expect_status(0, 0, 1, STATE_FAIL, 7, "time-out after a hop");
    read(ADDR_EVENTS, value);
    check(value == 16'h0001, $sformatf("EVENTS %h, one hop before the time-out", value));
    write(ADDR_GAIN_F, {KP_RESET, KF_RESET});

    // Lock clears it: a loss late in the count gets the whole count again.
    restart_with(16'h0001);
    wait_state(STATE_FREQ, 1000, waited);
    acquire(ACQUIRE_CYCLES - 10, waited);
    cycles(ACQUIRE_CYCLES - 500);
    ones_per_window = 8;
    raise_dn();
    wait_state(STATE_FREQ, 8, waited);
    acquire_start = cycle;
    wait_state(STATE_FAIL, ACQUIRE_CYCLES + 10, waited);
    check(cycle - acquire_start == ACQUIRE_CYCLES,
          $sformatf("time-out %0d cycles after a loss of lock", cycle - acquire_start));
    expect_status(0, 0, 1, STATE_FAIL, 7, "time-out after a loss of lock");
    ones_per_window = 32;

    // NO AUTOMATIC START
    // Clearing auto in the start wait leaves the logic idle until a restart.
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
    write(ADDR_CONTROL, 16'h0000);
    cycles(START_CYCLES + 300);
    check(state == STATE_IDLE && hold && !fast && !gate, "not idle with auto low");
    expect_status(0, 0, 0, STATE_IDLE, 0, "idle");
    restart_with(16'h0000);
    acquire(2000, waited);
    check(visits[STATE_SEARCH] == 1, "restart with auto low does not search");

    // BAND AND TRIM OVERRIDE
    write(ADDR_BANDSET, 16'h0705);
    restart_with(16'h0015);
    acquire(1000, waited);
    check(visits[STATE_SEARCH] == 0 && band == 5'd5 && ptrim == 4'd7,
          $sformatf("override gives band %0d ptrim %0d", band, ptrim));
    write(ADDR_BANDSET, 16'h0309);
    cycles(3);
    check(band == 5'd9 && ptrim == 4'd3, "override not followed");
    write(ADDR_GAIN_I, 16'd255);
    cmp_mode = 1;
    wait_state(STATE_FAIL, 400, waited);
    expect_status(0, 0, 1, STATE_FAIL, 3, "clamp under the band override");
    check(band == 5'd9, "band moved under the override");
    write(ADDR_GAIN_I, {8'd0, KI_RESET});

    // CODE OVERRIDE
    // The DAC holds CODESET in every state, and the integrator starts from it once the
    // override is cleared.
    write(ADDR_CODESET, 16'd300);
    overridden_code = 1'b1;
    restart_with(16'h0009);
    cycles(2);
    check(code == 9'd300, "code override not applied");
    acquire(2000, waited);
    check(code == 9'd300, "code override not held");
    write(ADDR_CONTROL, 16'h0001);
    cycles(4);
    check(code >= 9'd298 && code <= 9'd302, $sformatf("code %0d after the override", code));
    overridden_code = 1'b0;

    // RESET IN LOCK
    rst_n = 1'b0;
    #0.5;
    check(hold && clear && code == WORD_MID[15:7], "reset in lock does not hold at once");
    cycles(2);
    check(!locked && state == STATE_START && fast && !pen, "reset in lock");
    rst_n = 1'b1;
    acquire(2000, waited);

    // A RESET PULSE BETWEEN EDGES
    // The synchroniser stretches it over two rising edges, which load the presets.
    #0.5 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    check(hold && clear && code == WORD_MID[15:7], "a short reset pulse does not hold at once");
    cycles(3);
    check(state == STATE_START && !locked && code == WORD_MID[15:7] && dut.word == WORD_MID,
          "a short reset pulse does not reset the logic");
    acquire(2000, waited);

    // RESULT
    check(invariant_errors == 0, $sformatf("%0d cycles break an invariant", invariant_errors));
    check(hold_edge_errors == 0, $sformatf("%0d falls of hold off a falling edge",
                                           hold_edge_errors));
    if (errors == 0)
      $display("RESULT pass, %0d checks", checks);
    else
      $display("RESULT fail, %0d of %0d checks", errors, checks);
    if (errors != 0)
      $fatal(1, "sequencer_tb failed");
    $finish;
  end

endmodule
