// Sampling detector and pulsed gm pump: held differential and the pump's pulse area on vp.
`timescale 1ps / 1fs

module sampler (
  input  logic       step,
  input  logic       pen,
  input  logic [3:0] ptrim,
  input  int         ratio,
  input  real        error,        // s, 0 degree crossing less the reference edge
  input  real        edge_now,
  input  real        base,         // V, vref above its rest level at the edge
  output real        held,         // V, holdp less holdn
  output real        area,         // V s on vp, positive raises the ring
  output real        pulse_from,   // s
  output real        pulse_to      // s
);
  import modelparam::*;

  real hold_slope, pump_area_n16, pump_area_n20, pump_scale, trim_low, trim_high, trim_bow;
  real pump_start, pump_width, hold_noise, share_low, pump_high, pump_low, vref;
  real pump_offset;                 // V, the pump's own zero, added to holdn less holdp
  longint unsigned state;

  initial begin
    hold_slope    = need("hold_slope");
    pump_area_n16 = need("pump_area_n16");
    pump_area_n20 = need("pump_area_n20");
    pump_scale    = need("pump_scale");
    trim_low      = need("trim_low");
    trim_high     = need("trim_high");
    trim_bow      = need("trim_bow");
    share_low     = need("share_low");
    pump_start    = need("pump_start");
    pump_width    = need("pump_width");
    pump_high     = need("pump_high");
    pump_low      = need("pump_low");
    vref          = need("vref");
    // Zero in every normal run; a set made before the offset existed runs as one with it zero.
    pump_offset   = optional("pump_offset", 0.0);
    hold_noise    = noise_on() ? need("hold_noise") : 0.0;
    state         = seeded(3);
    area          = 0.0;
    held          = 0.0;
  end

  // TRIM LAW
  // Codes 8 to 15 add pump cells in equal steps, and G follows a parabola in the step k through
  // 1 at code 8, 1 + (trim_high - 1) * 3/7 + trim_bow at code 11 and trim_high at code 15: the
  // gm of the pair falls behind its tail current as the cells add up. Codes 0 to 7 repeat them
  // with the share attenuation of ptrim3 low, which scales every step by trim_low.
  function automatic real trim_ratio(input logic [3:0] code);
    real k, cells;
    k     = real'(code[2:0]);
    cells = 1.0 + (trim_high - 1.0) * k / 7.0 + trim_bow * k * (7.0 - k) / 12.0;
    return code[3] ? cells : trim_low * cells;
  endfunction

  // SHARE DIVIDER
  // The pair sees the held differential through the share divider, so its tanh scale, referred
  // to the ring, grows with the divider. Cxe makes the divider share_low times larger with
  // ptrim3 low.
  function automatic real scale_at(input logic [3:0] code);
    return code[3] ? pump_scale : share_low * pump_scale;
  endfunction

  // Area per second of error at code 8 goes as the square of the ring period between the
  // two measured ratios.
  function automatic real area_at(input int n);
    real t16, t20, t;
    t16 = TREF / 16.0;
    t20 = TREF / 20.0;
    t   = TREF / n;
    return pump_area_n20 + (pump_area_n16 - pump_area_n20) * (t * t - t20 * t20)
                           / (t16 * t16 - t20 * t20);
  endfunction

  real seen, scale, top, bottom;
  longint unsigned draw;

  always @(posedge step) begin
    draw       = next(state);
    state      = next(draw);
    held       = -hold_slope * error + hold_noise * gauss(draw, state);
    seen       = (pump_offset - held) / hold_slope;
    pulse_from = edge_now + pump_start;
    pulse_to   = pulse_from + pump_width;
    scale      = scale_at(ptrim);
    area       = pen ? trim_ratio(ptrim) * area_at(ratio) * scale * $tanh(seen / scale) : 0.0;

    // The output mirrors run out of headroom, so a pulse holds no more than a window at
    // pump_high or pump_low would, wherever vref stands. Both are fitted from the areas of
    // whole pulses, the filter's tail after the window included.
    top        = (pump_high - vref - base) * pump_width;
    bottom     = (pump_low - vref - base) * pump_width;
    area       = area > top ? top : area < bottom ? bottom : area;
  end

endmodule
