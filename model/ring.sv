// Ring oscillator and its tail filter as a phase accumulator, one reference cycle a step.
`timescale 1ps / 1fs

module ring (
  input  logic       restart,
  input  logic       start,        // sample the phase at edge_now
  input  logic       advance,      // integrate to edge_next
  input  logic       finish,       // charge pump area, kicks, tail filter
  input  logic [4:0] band,
  input  logic       fast,
  input  real        vi,           // V, mean over the cycle
  input  real        drift,        // 0 at 0 C and 0.735 V, 1 at 100 C and 0.665 V
  input  real        drift_cross,  // 0 at 0 C and 0.665 V, 1 at 100 C and 0.735 V
  input  real        trim_rel,     // relative frequency offset asked by a test
  input  real        spread,       // band steps stretched by this power about band 16 by a test
  input  real        kick,         // ring cycles, cumulative phase jumps asked by a test
  input  real        edge_now,
  input  real        edge_next,
  input  real        area,         // V s, pump pulse on vp
  input  real        pulse_from,   // s
  input  real        pulse_to,     // s
  input  real        cp_area,      // V s, charge pump pulses of the cycle
  input  real        vref_area,    // V s, vref above its rest level over the cycle
  input  real        init_band,    // effective band at restart
  input  logic       discharged,   // tail gate empty at restart
  input  real        init_error,   // s, 0 degree crossing less reference edge at restart
  input  real        init_area,    // V s, vp left from its start level
  output real        error,        // s, 0 degree crossing less edge_now, within half a period
  output real        phase,        // ring cycles at edge_now
  output real        frequency,    // Hz, at vp = vref
  output real        pulse_frequency,
  output real        phase_end,    // ring cycles at edge_next, before the charge pump
  output real        band_eff
);
  import modelparam::*;

  // FITTED PARAMETERS
  real band_hz [0:31];
  real kvp_rel, kvi_rel, kvi2_rel, vi_mid, drift_rel, tail_tau, tail_tau_fast, fast_rel;
  real ring_jitter;
  real drift_cross_rel;
  bit  have_cross = 1'b0;
  longint unsigned state;

  // DRIFT ALONG EITHER DIAGONAL
  // The second diagonal's fit is read on its first use, so a run that never drifts along it
  // also takes a parameter set that lacks it.
  function automatic real drifted();
    if (drift_cross != 0.0 && !have_cross) begin
      drift_cross_rel = need("drift_cross_rel");
      have_cross = 1'b1;
    end
    return 1.0 + drift_rel * drift + (have_cross ? drift_cross_rel * drift_cross : 0.0);
  endfunction

  initial begin
    for (int i = 0; i < 32; i++)
      band_hz[i] = need($sformatf("band_hz_%02d", i));
    kvp_rel       = need("kvp_rel");
    kvi_rel       = need("kvi_rel");
    kvi2_rel      = need("kvi2_rel");
    vi_mid        = need("vi_mid");
    drift_rel     = need("drift_rel");
    tail_tau      = need("tail_tau");
    tail_tau_fast = need("tail_tau_fast");
    fast_rel      = need("fast_rel");
    ring_jitter   = noise_on() ? need("ring_jitter") : 0.0;
    state         = seeded(2);
    phase         = 0.0;
    band_eff      = 16.0;
    frequency     = 0.0;
    error         = 0.0;
  end

  // BAND TABLE
  // Between entries the frequency is interpolated. Below band 0 it falls along the first
  // step to zero, which stands for a tail gate that has not yet charged.
  function automatic real entry(input int i);
    return spread == 1.0 ? band_hz[i] : band_hz[16] * $pow(band_hz[i] / band_hz[16], spread);
  endfunction

  function automatic real band_frequency(input real b);
    int i;
    real f;
    if (b >= 31.0)
      return entry(31);
    if (b < 0.0) begin
      f = entry(0) + b * (entry(1) - entry(0));
      return f > 0.0 ? f : 0.0;
    end
    i = int'($floor(b));
    return entry(i) + (b - i) * (entry(i + 1) - entry(i));
  endfunction

  function automatic real wrapped(input real cycles);
    return cycles - $floor(cycles + 0.5);
  endfunction

  real dv, applied, carried, tau, first, width;
  longint unsigned draw;

  // TAIL BYPASS
  // The ring runs faster by fast_rel with the bypass closed: what the bank's leakage replica
  // leaves of the leakage drop across the filter resistor, fitted at each corner. The lift
  // follows the gate, through the bypass while fast is high and through the filter once it falls.
  real lift, settled;

  function automatic real tuned();
    dv = vi - vi_mid;
    return band_frequency(band_eff) * (1.0 + kvi_rel * dv + kvi2_rel * dv * dv)
           * drifted() * (1.0 + trim_rel) * (1.0 + lift);
  endfunction

  always @(posedge restart) begin
    band_eff  = discharged ? -entry(0) / (entry(1) - entry(0)) : init_band;
    lift      = fast ? fast_rel : 0.0;
    frequency = tuned();
    phase     = -init_error * frequency;
    applied   = kick;
    carried   = init_area;
  end

  // SAMPLE
  always @(posedge start) begin
    frequency = tuned();
    draw      = next(state);
    state     = next(draw);
    phase     = phase - frequency * ring_jitter * gauss(draw, state);
    error     = frequency > 1.0e6 ? -wrapped(phase) / frequency : 0.0;
  end

  // INTEGRATE
  // vp is a pulse of known area, so the phase gained over the cycle is closed-form.
  always @(posedge advance) begin
    width           = pulse_to - pulse_from;
    pulse_frequency = width > 0.0 ? frequency * (1.0 + kvp_rel * area / width) : frequency;
    phase_end       = phase + frequency * (edge_next - edge_now)
                      + frequency * kvp_rel * (area + carried);
    carried         = 0.0;
  end

  // CLOSE THE CYCLE
  always @(posedge finish) begin
    phase   = phase_end + frequency * kvp_rel * (cp_area + vref_area) + (kick - applied);
    applied = kick;
    tau     = fast ? tail_tau_fast : tail_tau;
    first   = band_eff;
    band_eff = band + (first - band) * $exp(-(edge_next - edge_now) / tau);
    settled  = fast ? fast_rel : 0.0;
    lift     = settled + (lift - settled) * $exp(-(edge_next - edge_now) / tau);
  end

endmodule
