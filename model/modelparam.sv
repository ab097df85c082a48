// Parameters from plusargs and the seeded noise shared by the loop model's blocks.
`timescale 1ps / 1fs

package modelparam;

  // PARAMETERS
  // A parameter that is not given stops the run, so no figure ever comes from a default.
  function automatic real need(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("ERROR: missing parameter +%s", name);
      $fatal(1, "missing parameter +%s", name);
    end
    return value;
  endfunction

  function automatic real optional(input string name, input real otherwise);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      value = otherwise;
    return value;
  endfunction

  function automatic bit noise_on();
    return need("noise") != 0.0;
  endfunction

  // NOISE
  // xorshift64, so that Icarus and Verilator draw the same numbers from the same seed.
  function automatic longint unsigned seeded(input int stream);
    longint unsigned state;
    state = (longint'(need("seed")) + 64'd1) * 64'h9E3779B97F4A7C15;
    state = state ^ (longint'(stream) * 64'hBF58476D1CE4E5B9);
    if (state == 64'd0)
      state = 64'h2545F4914F6CDD1D;
    return state;
  endfunction

  function automatic longint unsigned next(input longint unsigned state);
    longint unsigned x;
    x = state;
    x = x ^ (x << 13);
    x = x ^ (x >> 7);
    x = x ^ (x << 17);
    return x;
  endfunction

  // Box-Muller from two successive states
  function automatic real gauss(input longint unsigned first, input longint unsigned second);
    real u1, u2;
    u1 = (real'(first >> 11) + 1.0) / 9007199254740993.0;
    u2 = real'(second >> 11) / 9007199254740992.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  localparam real TREF = 4.0e-9;   // reference period, s

endpackage
