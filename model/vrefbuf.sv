// vref of the proportional filter, which takes the pump's charge back through R and is restored by its buffer.
`timescale 1ps / 1fs

module vrefbuf #(
  parameter string NAME = "vref"   // prefix of the three fitted parameters
) (
  input  logic restart,
  input  logic step,
  input  real  edge_now,
  input  real  edge_next,
  input  real  area,          // V s, pump pulse on vp
  input  real  pulse_from,    // s
  input  real  pulse_to,      // s
  input  real  cp_area,       // V s, charge pump pulses of the cycle
  input  real  init_level,    // V above rest at restart
  input  real  init_current,  // A, the buffer's integrated current at restart
  output real  level,         // V above rest at edge_next
  output real  level_area     // V s, level over the cycle
);
  import modelparam::*;

  localparam int STEPS = 8;        // trapezoidal steps in each part of the cycle

  real capacitance, conductance, integral, r_filter;
  real current;                    // A, first stage's part of the buffer's output current

  initial begin
    capacitance = need({NAME, "_cap"});
    conductance = need({NAME, "_gm"});
    integral    = need({NAME, "_gi"});
    r_filter    = need("r_filter");
    level       = 0.0;
    current     = 0.0;
    level_area  = 0.0;
  end

  always @(posedge restart) begin
    level      = init_level;
    current    = init_current;
    level_area = 0.0;
  end

  // C dv/dt = i - gm v - m and dm/dt = gi v, in trapezoidal steps, which stay stable at any
  // step, so each part of the cycle takes the same number of them.
  task automatic advance(input real span, input real into);
    real h, a, b, c, det, first, second;
    if (span <= 0.0)
      return;
    h = span / STEPS;
    a = conductance * h / (2.0 * capacitance);
    b = h / (2.0 * capacitance);
    c = integral * h / 2.0;
    det = 1.0 + a + b * c;
    for (int n = 0; n < STEPS; n++) begin
      first      = level * (1.0 - a) - current * b + into * h / capacitance;
      second     = current + c * level;
      level_area = level_area + level * h / 2.0;
      level      = (first - b * second) / det;
      current    = (c * first + (1.0 + a) * second) / det;
      level_area = level_area + level * h / 2.0;
    end
  endtask

  real start, stop, width, spread;

  always @(posedge step) begin
    start      = pulse_from < edge_now ? edge_now : pulse_from > edge_next ? edge_next : pulse_from;
    stop       = pulse_to < start ? start : pulse_to > edge_next ? edge_next : pulse_to;
    width      = stop - start;
    spread     = cp_area / r_filter / (edge_next - edge_now);
    level_area = 0.0;
    advance(start - edge_now, spread);
    advance(width, spread + (width > 0.0 ? area / r_filter / width : 0.0));
    advance(edge_next - stop, spread);
  end

endmodule
