// Self-checking testbench of the band search against a counter model fed from a table of band frequencies.
`timescale 1ns / 1ps

module bandsearch_tb;

  import pllctl_pkg::*;

  localparam real PERIOD = 4.0;
  localparam int STEP_CYCLES = BAND_CYCLES + CLEAR_CYCLES + GATE_CYCLES + RIPPLE_CYCLES + 1;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       run = 1'b0;
  logic [9:0] target = 10'd640;
  logic [9:0] count;
  logic [4:0] band;
  logic       gate, bottom, cclear, done;
  logic [2:0] error;
  logic [9:0] last_count;

  bandsearch dut (.clk, .rst_n, .run, .target, .count, .band, .gate, .bottom, .cclear, .done,
                  .error, .last_count);

  always #(PERIOD / 2) clk = ~clk;

  // BAND TABLE
  longint band_hz[32];

  task automatic geometric(input longint first_hz, input int step_ppm);
    longint value = first_hz;
    for (int b = 0; b < 32; b++) begin
      band_hz[b] = value;
      value = value + value * step_ppm / 1000000;
    end
  endtask

  // Counts of the divide-by-2 output over the whole gate
  function automatic int expected_count(input int b);
    return int'((band_hz[b] * 128) / 1000000000);
  endfunction

  // COUNTER MODEL
  // A ripple counter of the divide-by-2 output, in units of 1e-9 count. Its outputs are
  // unknown while the gate is open and for two cycles after it closes, so an early read
  // shows up as an unknown band.
  // With lag_ns above zero the oscillator follows each band change through a first-order
  // tail of that time constant, so each count leans toward the band counted before it.
  longint accumulated = 0;
  int     since_close = 0;
  real    lag_ns = 0.0;
  real    band_eff = 16.0;

  function automatic longint lagged_hz();
    int  low;
    real part;
    if (lag_ns == 0.0)
      return band_hz[band];
    low  = band_eff >= 31.0 ? 30 : int'($floor(band_eff));
    part = band_eff - low;
    return longint'(band_hz[low] + part * (band_hz[low + 1] - band_hz[low]));
  endfunction

  always @(posedge clk) begin
    if (cclear)
      accumulated <= 0;
    else if (gate)
      accumulated <= accumulated + lagged_hz() * 2;
    since_close <= gate ? 0 : since_close + 1;
    if (lag_ns > 0.0)
      band_eff <= band + (band_eff - band) * $exp(-PERIOD / lag_ns);
  end

  assign count = (gate || since_close < 2) ? 10'bx : 10'(accumulated / 1000000000);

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

  // PROTOCOL CHECKS
  // The gate stays open exactly GATE_CYCLES, after cclear, on a band that has settled for
  // BAND_CYCLES and stays put until the count has been read.
  int gate_length = 0;
  int gates = 0;
  int band_age = 0;
  int protocol_errors = 0;
  logic [4:0] last_band = 5'd16;
  logic last_gate = 1'b0, last_cclear = 1'b0;
  logic [11:0] outputs;

  // Icarus can get $isunknown of a concatenation wrong, so it is taken on one vector.
  assign outputs = {band, gate, bottom, cclear, done, error};

  task automatic protocol(input bit ok, input string what);
    if (!ok) begin
      protocol_errors++;
      if (protocol_errors <= 5)
        $display("ERROR %0t: %s", $time, what);
    end
  endtask

  always @(negedge clk) begin
    if (rst_n && run) begin
      protocol(!$isunknown(outputs), $sformatf("unknown output %b", outputs));
      band_age = band == last_band ? band_age + 1 : 0;
      if (gate && !last_gate) begin
        gates++;
        protocol(last_cclear, "gate opens without cclear before it");
        protocol(band_age >= BAND_CYCLES + CLEAR_CYCLES,
                 $sformatf("gate opens %0d cycles after a band change", band_age));
      end
      if (gate)
        gate_length++;
      protocol(bottom == (gate && gate_length > GATE_CYCLES / 4
                          && gate_length <= 3 * GATE_CYCLES / 4),
               $sformatf("bottom %b %0d cycles into the gate", bottom, gate_length));
      if (!gate && last_gate) begin
        protocol(gate_length == GATE_CYCLES, $sformatf("gate open %0d cycles", gate_length));
        gate_length = 0;
      end
      protocol(!(gate && cclear), "cclear high with the gate open");
      protocol(!((gate || since_close < RIPPLE_CYCLES) && band != last_band),
               "band changes before the count is read");
      last_band   = band;
      last_gate   = gate;
      last_cclear = cclear;
    end
  end

  // REFERENCE ANSWER
  // For a rising table the search gives the band nearest the target, ties to the lower
  // band. An end band is an error when its step falls, or when it misses the target by more
  // than both its own step and a 32nd of the target. The binary search takes five counts,
  // and the walk after it one more to count the neighbour toward the target, and another to
  // count the last band of the binary search again when its own count came from the other
  // side. An end band that the walk would leave ends it at once.
  function automatic bit end_band_kept(int step, int miss, int t);
    return step > 0 && (miss <= step || miss <= t / 32);
  endfunction

  // Largest target above the top band, and least below the bottom band, that are kept
  function automatic int top_limit();
    int t = expected_count(31);
    while (end_band_kept(expected_count(31) - expected_count(30), t + 1 - expected_count(31), t + 1))
      t++;
    return t;
  endfunction

  function automatic int bottom_limit();
    int t = expected_count(0);
    while (end_band_kept(expected_count(1) - expected_count(0), expected_count(0) - (t - 1), t - 1))
      t--;
    return t;
  endfunction

  task automatic answer(output int expect_band, output int expect_error, output int measured);
    int counts[32];
    int t = int'(target);
    int trial, previous, prefix, toward;
    bit slow, walking, up, side;
    foreach (counts[b])
      counts[b] = expected_count(b);
    expect_error = 0;

    // counts of the binary search and the walk
    trial = 16;
    previous = 16;
    prefix = 0;
    for (int bit_index = 4; bit_index > 0; bit_index--) begin
      slow = counts[trial] < t;
      prefix = slow ? trial : prefix;
      previous = trial;
      trial = prefix | (1 << (bit_index - 1));
    end
    measured = 5;
    walking = 1'b0;
    up = 1'b0;
    side = 1'b0;
    forever begin
      slow = counts[trial] < t;
      if (walking && slow != up) begin
        if (!side)
          measured++;
        break;
      end
      if (slow ? trial == 31 : trial == 0)
        break;
      toward = slow ? trial + 1 : trial - 1;
      side = !walking && previous == toward;
      walking = 1'b1;
      up = slow;
      previous = trial;
      trial = toward;
      measured++;
    end

    if (counts[31] < t) begin
      expect_band = 31;
      if (!end_band_kept(counts[31] - counts[30], t - counts[31], t))
        expect_error = 1;
    end else if (counts[0] >= t) begin
      expect_band = 0;
      if (!end_band_kept(counts[1] - counts[0], counts[0] - t, t))
        expect_error = 2;
    end else begin
      expect_band = 0;
      for (int b = 0; b < 31; b++)
        if (counts[b] < t && counts[b + 1] >= t)
          expect_band = (t - counts[b] <= counts[b + 1] - t) ? b : b + 1;
    end
  endtask

  task automatic search(input string name);
    int expect_band, expect_error, measured, cycles, gates_before;
    logic [4:0] found;
    answer(expect_band, expect_error, measured);
    run = 1'b0;
    @(posedge clk);
    #1 run = 1'b1;
    gates_before = gates;
    cycles = 0;
    while (!done && cycles < 8 * STEP_CYCLES) begin
      @(posedge clk);
      #1 cycles++;
    end
    check(done === 1'b1, $sformatf("%s: no done after %0d cycles", name, cycles));
    check(cycles == measured * STEP_CYCLES,
          $sformatf("%s: %0d cycles, expected %0d", name, cycles, measured * STEP_CYCLES));
    check(gates - gates_before == measured,
          $sformatf("%s: %0d counts, expected %0d", name, gates - gates_before, measured));
    check(int'(error) == expect_error,
          $sformatf("%s: error %0d, expected %0d", name, error, expect_error));
    if (expect_error == 0)
      check(int'(band) == expect_band,
            $sformatf("%s: band %0d, expected %0d", name, band, expect_band));
    found = band;
    repeat (3) @(posedge clk);
    #1 check(done && band == found, $sformatf("%s: result not held", name));
  endtask

  // With the tail lagging, the number of counts depends on how far each count leans, so
  // only the band is checked: the nearer of the two about the target, or either of them when
  // the target lies within a count of their middle.
  task automatic lagging_search(input string name);
    int t = int'(target);
    int low, cycles;
    run = 1'b0;
    @(posedge clk);
    #1 band_eff = 16.0;
    run = 1'b1;
    cycles = 0;
    while (!done && cycles < 16 * STEP_CYCLES) begin
      @(posedge clk);
      #1 cycles++;
    end
    check(done === 1'b1 && error == ERROR_NONE,
          $sformatf("%s: done %b, error %0d", name, done, error));
    low = 0;
    for (int b = 0; b < 31; b++)
      if (expected_count(b) < t && expected_count(b + 1) >= t)
        low = b;
    if (2 * t < expected_count(low) + expected_count(low + 1) - 2)
      check(int'(band) == low, $sformatf("%s: band %0d, expected %0d", name, band, low));
    else if (2 * t > expected_count(low) + expected_count(low + 1) + 2)
      check(int'(band) == low + 1, $sformatf("%s: band %0d, expected %0d", name, band, low + 1));
    else
      check(int'(band) == low || int'(band) == low + 1,
            $sformatf("%s: band %0d, expected %0d or %0d", name, band, low, low + 1));
  endtask

  // TESTS
  int lower, upper;

  initial begin
    $timeformat(-9, 1, " ns", 8);
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;

    // three tables like the corners, 3% and 2.5% steps, every ratio
    for (int corner = 0; corner < 3; corner++) begin
      case (corner)
        0: geometric(64'd2900000000, 30000);
        1: geometric(64'd2600000000, 30000);
        default: geometric(64'd3900000000, 25000);
      endcase
      for (int n = 16; n <= 20; n += 2) begin
        target = 10'(32 * n);
        search($sformatf("table %0d, N = %0d", corner, n));
      end
    end

    // every target between the counts of bands 9 and 12, so both sides win in turn
    geometric(64'd3900000000, 30000);
    lower = expected_count(9);
    upper = expected_count(12);
    for (int t = lower; t <= upper; t++) begin
      target = 10'(t);
      search($sformatf("target %0d", t));
    end

    // a target 2.9% above a band, with a 3% step
    geometric(64'd4000000000, 30000);
    target = 10'(expected_count(7) * 1029 / 1000);
    search("2.9% above band 7");
    check(band == 5'd8, "band 8 not chosen 0.1% below it");

    // the target exactly on a band's count
    target = 10'(expected_count(5));
    search("exact count of band 5");
    check(band == 5'd5, "band 5 not chosen on its exact count");

    // top band short of the target, within and beyond its reach
    geometric(64'd2500000000, 20000);
    target = 10'(top_limit());
    check(int'(target) - expected_count(31) > expected_count(31) - expected_count(30),
          "top reach not beyond one step");
    search("top band short within reach");
    check(error == ERROR_NONE && band == 5'd31, "top band short within reach not kept");
    target = target + 10'd1;
    search("top band beyond reach");
    check(error == ERROR_ABOVE_TOP, "top band beyond reach not an error");

    // bottom band above the target, within and beyond its reach, and band 0 slow
    geometric(64'd4600000000, 20000);
    target = 10'(bottom_limit());
    search("bottom band above within reach");
    check(error == ERROR_NONE && band == 5'd0, "bottom band above within reach not kept");
    target = target - 10'd1;
    search("bottom band beyond reach");
    check(error == ERROR_BELOW, "bottom band beyond reach not an error");
    target = 10'(expected_count(0) + 3);
    search("between bands 0 and 1, near 0");
    check(band == 5'd0, "band 0 not chosen below the middle of 0 and 1");
    target = 10'(expected_count(1) - 3);
    search("between bands 0 and 1, near 1");
    check(band == 5'd1, "band 1 not chosen above the middle of 0 and 1");

    // a falling top step is out of range
    geometric(64'd2500000000, 20000);
    band_hz[31] = band_hz[30] - 64'd50000000;
    target = 10'(expected_count(30) + 1);
    search("falling top step");
    check(error == ERROR_ABOVE_TOP, "a falling top step not an error");

    // run low in mid search starts again
    geometric(64'd2900000000, 30000);
    target = 10'd640;
    run = 1'b1;
    repeat (2 * STEP_CYCLES + 7) @(posedge clk);
    search("search restarted in its third count");

    // a tail that follows each band change with 160 ns, as at ss, where the binary search
    // alone can end a band or two from the target
    geometric(64'd3560000000, 15000);
    lag_ns = 160.0;
    lower = expected_count(2);
    upper = expected_count(9);
    for (int t = lower; t <= upper; t++) begin
      target = 10'(t);
      lagging_search($sformatf("target %0d, tail lagging", t));
    end
    lag_ns = 0.0;

    check(protocol_errors == 0, $sformatf("%0d protocol errors", protocol_errors));
    if (errors == 0)
      $display("RESULT pass, %0d checks", checks);
    else
      $display("RESULT fail, %0d of %0d checks", errors, checks);
    if (errors != 0)
      $fatal(1, "bandsearch_tb failed");
    $finish;
  end

endmodule
