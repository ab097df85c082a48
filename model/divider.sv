// Divider chain: the divided edge at every Nth ring cycle plus its delay, and the /2 output count.
`timescale 1ps / 1fs

module divider (
  input  logic       restart,
  input  logic       step,
  input  logic [2:0] sel,
  input  real        edge_now,
  input  real        edge_next,
  input  real        phase,            // ring cycles at edge_now
  input  real        phase_end,        // ring cycles at edge_next
  input  real        frequency,        // Hz outside the pump pulse
  input  real        pulse_frequency,  // Hz inside it
  input  real        pulse_from,
  input  real        pulse_to,
  input  real        extra,            // s, one extra divided edge asked by a test, 0 for none
  input  real        delay_shift,      // s, added to div_delay by a test
  input  int         first_count,      // ring cycles from restart to the first divided edge
  output int         edges,            // divided edges in this cycle, at most 3
  output real        edge_a,
  output real        edge_b,
  output real        edge_c,
  output int         half_edges,       // rising edges of the /2 output in this cycle
  output int         ratio
);
  import modelparam::*;

  real div_delay;
  real count_at;         // ring phase of the next divided edge
  real pending [0:7];
  int  waiting;
  real half_index;
  real extra_done;

  initial begin
    div_delay  = need("div_delay");
    waiting    = 0;
    count_at   = 0.0;
    half_index = 0.0;
    extra_done = 0.0;
    edges      = 0;
    half_edges = 0;
  end

  assign ratio = 2 * (8 + 4 * sel[2] + 2 * sel[1] + sel[0]);

  // CROSSING TIME
  // The ring's phase is piecewise linear over the cycle: base frequency, the pump pulse, base.
  function automatic real time_at(input real target);
    real at_from, at_to;
    at_from = phase + frequency * (pulse_from - edge_now);
    at_to   = at_from + pulse_frequency * (pulse_to - pulse_from);
    if (target <= at_from)
      return edge_now + (target - phase) / frequency;
    if (target <= at_to)
      return pulse_from + (target - at_from) / pulse_frequency;
    return pulse_to + (target - at_to) / frequency;
  endfunction

  task automatic queue(input real at);
    int i;
    if (waiting < 8) begin
      i = waiting;
      while (i > 0 && pending[i - 1] > at) begin
        pending[i] = pending[i - 1];
        i = i - 1;
      end
      pending[i] = at;
      waiting = waiting + 1;
    end
  endtask

  real at, crossed;

  always @(posedge restart) begin
    waiting    = 0;
    count_at   = $ceil(phase) + first_count;
    half_index = $floor(phase / 2.0);
    extra_done = 0.0;
    edges      = 0;
    half_edges = 0;
  end

  always @(posedge step) begin
    // DIVIDED EDGES
    if (frequency > 1.0e6) begin
      while (count_at <= phase_end) begin
        at = time_at(count_at);
        queue((at > edge_now ? at : edge_now) + div_delay + delay_shift);
        count_at = count_at + ratio;
      end
    end
    if (extra != 0.0 && extra != extra_done) begin
      queue(extra);
      extra_done = extra;
    end

    edges = 0;
    while (waiting > 0 && pending[0] < edge_next && edges < 3) begin
      case (edges)
        0: edge_a = pending[0];
        1: edge_b = pending[0];
        default: edge_c = pending[0];
      endcase
      edges = edges + 1;
      for (int i = 1; i < waiting; i++)
        pending[i - 1] = pending[i];
      waiting = waiting - 1;
    end

    // HALF-RATE OUTPUT
    crossed    = $floor(phase_end / 2.0);
    half_edges = crossed > half_index ? int'(crossed - half_index) : 0;
    if (crossed > half_index)
      half_index = crossed;
  end

endmodule
