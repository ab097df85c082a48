// Dead-zone PFD with hold, its sticky flags, and the charge pump's area on vp.
`timescale 1ps / 1fs

module pfd (
  input  logic restart,
  input  logic step,
  input  real  edge_now,       // s, reference edge
  input  real  edge_next,
  input  real  cycle_start,    // s, nominal rising edge of the logic clock
  input  real  half,           // s, the falling edge between
  input  real  cycle_end,
  input  logic hold_first,     // hold from cycle_start to half
  input  logic hold_second,    // hold from half to cycle_end
  input  logic clear_first,
  input  logic clear_second,
  input  logic wide,
  input  int   edges,          // divided edges in the cycle
  input  real  edge_a,
  input  real  edge_b,
  input  real  edge_c,
  output real  cp_area,        // V s on vp, positive from up
  output logic upflag,
  output logic dnflag,
  output real  widest,         // s, longest PFD pulse that ended in the cycle
  output int   pulses          // filtered pulses that started in the cycle
);
  import modelparam::*;

  localparam int IDLE = 0, UP = 1, DOWN = 2;

  real da_eff, d_eff, cp_up, cp_dn, r_filter;

  initial begin
    da_eff   = need("da_eff");
    d_eff    = need("d_eff");
    cp_up    = need("cp_up");
    cp_dn    = need("cp_dn");
    r_filter = need("r_filter");
  end

  // STATE
  int  mode;
  real since, paid;
  bit  flagged;
  real set_time [0:15];
  bit  set_up [0:15];
  int  sets;
  real window;

  always @(posedge restart) begin
    mode    = IDLE;
    sets    = 0;
    upflag  = 1'b0;
    dnflag  = 1'b0;
    cp_area = 0.0;
    widest  = 0.0;
    pulses  = 0;
  end

  // FILTERED OUTPUT
  // A pulse longer than the effective window passes its excess width, from since + window to
  // its end. That part drives the charge pump and its rising edge sets the flag.
  task automatic run_to(input real t);
    real from;
    if (mode != IDLE) begin
      from = since + window;
      if (!flagged && from <= t) begin
        if (sets < 16) begin
          set_time[sets] = from;
          set_up[sets]   = mode == UP;
          sets = sets + 1;
        end
        flagged = 1;
        pulses  = pulses + 1;
      end
      if (paid > from)
        from = paid;
      if (t > from)
        cp_area = cp_area + (mode == UP ? cp_up : -cp_dn) * r_filter * (t - from);
      if (t > paid)
        paid = t;
    end
  endtask

  task automatic end_pulse(input real t);
    run_to(t);
    if (mode != IDLE && t - since > widest)
      widest = t - since;
    mode = IDLE;
  endtask

  task automatic begin_pulse(input int kind, input real t);
    mode    = kind;
    since   = t;
    paid    = t;
    flagged = 0;
  endtask

  // A reference edge starts up or ends dn; a divided edge starts dn or ends up.
  task automatic event_at(input bit is_reference, input real t);
    bit held;
    held = t < half ? hold_first : hold_second;
    if (held) begin
      mode = IDLE;
    end else begin
      run_to(t);
      if (is_reference) begin
        if (mode == IDLE) begin_pulse(UP, t);
        else if (mode == DOWN) end_pulse(t);
      end else begin
        if (mode == IDLE) begin_pulse(DOWN, t);
        else if (mode == UP) end_pulse(t);
      end
    end
  endtask

  real times [0:3];
  bit  is_ref [0:3];
  int  count;
  bit  cut;

  task automatic flags();
    int kept;
    real keep_time [0:15];
    bit  keep_up [0:15];
    kept = 0;
    if (clear_first) begin
      upflag = 1'b0;
      dnflag = 1'b0;
    end
    for (int i = 0; i < sets; i++)
      if (set_time[i] < half && !clear_first) begin
        if (set_up[i]) upflag = 1'b1;
        else dnflag = 1'b1;
      end
    if (clear_second) begin
      upflag = 1'b0;
      dnflag = 1'b0;
    end
    for (int i = 0; i < sets; i++)
      if (set_time[i] >= half && set_time[i] < cycle_end && !clear_second) begin
        if (set_up[i]) upflag = 1'b1;
        else dnflag = 1'b1;
      end else if (set_time[i] >= cycle_end) begin
        keep_time[kept] = set_time[i];
        keep_up[kept]   = set_up[i];
        kept = kept + 1;
      end
    for (int i = 0; i < kept; i++) begin
      set_time[i] = keep_time[i];
      set_up[i]   = keep_up[i];
    end
    sets = kept;
  endtask

  always @(posedge step) begin
    cp_area = 0.0;
    widest  = 0.0;
    pulses  = 0;
    window  = wide ? d_eff : da_eff;
    if (hold_first)
      mode = IDLE;

    // EVENTS IN TIME ORDER
    count = 0;
    times[count] = edge_now; is_ref[count] = 1; count = count + 1;
    if (edges > 0) begin times[count] = edge_a; is_ref[count] = 0; count = count + 1; end
    if (edges > 1) begin times[count] = edge_b; is_ref[count] = 0; count = count + 1; end
    if (edges > 2) begin times[count] = edge_c; is_ref[count] = 0; count = count + 1; end
    for (int i = 1; i < count; i++)
      for (int j = i; j > 0 && times[j] < times[j - 1]; j--) begin
        real t;
        bit r;
        t = times[j]; times[j] = times[j - 1]; times[j - 1] = t;
        r = is_ref[j]; is_ref[j] = is_ref[j - 1]; is_ref[j - 1] = r;
      end

    // Hold rising at the falling edge cuts a pulse short there.
    cut = hold_second && !hold_first;
    for (int i = 0; i < count; i++) begin
      if (cut && times[i] >= half) begin
        end_pulse(half);
        cut = 0;
      end
      event_at(is_ref[i], times[i]);
    end
    if (cut)
      end_pulse(half);
    run_to(edge_next);
    if (hold_second)
      mode = IDLE;

    flags();
  end

endmodule
