"""Behavioural ring and divider for the settling run, fitted to the transistor benches."""

from dataclasses import dataclass, field

import numpy as np


@dataclass
class RingFit:
    """Ring frequency f = f0 + kp (vp - vp0) + ki (vi - vi0) + kii (vi - vi0)^2 at one band."""
    f0: float                 # Hz at vp0, vi0
    kp: float                 # Hz/V, proportional varactor
    ki: float                 # Hz/V, integral varactor
    vp0: float
    vi0: float
    kii: float = 0.0          # Hz/V^2
    tap_slope: float = 30e9   # V/s at the tap crossing
    tap_low: float = 0.0      # tap swing, V
    tap_high: float = 0.7
    divider_delay: float = 60e-12   # ring edge to divided edge, s
    divider_edge: float = 15e-12    # 0-100% edge of the divided output, s
    ratio: int = 20

    def frequency(self, vp, vi):
        dvi = np.asarray(vi) - self.vi0
        return self.f0 + self.kp * (np.asarray(vp) - self.vp0) + self.ki * dvi + self.kii * dvi ** 2


def fit_ring(vp, vi, freq, vp0, vi0):
    """Least-squares fit of the ring's frequency over a grid of vp and vi."""
    vp = np.asarray(vp, dtype=float)
    vi = np.asarray(vi, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if not (vp.shape == vi.shape == freq.shape) or vp.size < 4:
        raise ValueError("a ring fit needs at least four points of equal shape")
    if np.ptp(vp) == 0 or np.ptp(vi) == 0:
        raise ValueError("a ring fit needs both vp and vi to move")
    dvi = vi - vi0
    design = np.column_stack([np.ones_like(vp), vp - vp0, dvi, dvi ** 2])
    coefficients, residual, rank, _ = np.linalg.lstsq(design, freq, rcond=None)
    if rank < 4:
        raise ValueError("the ring fit is degenerate")
    f0, kp, ki, kii = coefficients
    if kp <= 0 or ki <= 0:
        raise ValueError("frequency must rise with vp and vi (kp %.3g, ki %.3g)" % (kp, ki))
    return RingFit(f0=f0, kp=kp, ki=ki, vp0=vp0, vi0=vi0, kii=kii)


def ring_subckt(fit, fnom, vdd, name="ringmodel", phase=0.0):
    """Subcircuit with ports vp vi run tap0 tap180 fdiv theta.

    theta holds the excess phase in ring cycles against fnom * time, so the node stays small
    and the phase keeps its precision over a long run. tap0 rises when the total phase
    crosses an integer; fdiv rises when it crosses a multiple of the ratio, after the
    divider's delay. The phase is held at its start until `run` rises to 1, so the
    bench can let the controls settle first.

    The starting phase is a constant of the sources and theta starts at 0. Source stepping
    scales an .ic value with the supplies, so an .ic on theta swept the taps through several
    cycles while the operating point was sought, and it failed.
    """
    mid = 0.5 * (fit.tap_low + fit.tap_high)
    half = 0.5 * (fit.tap_high - fit.tap_low)
    # tanh(k sin) has slope half*k*2*pi*f at its crossing
    k_tap = fit.tap_slope / (half * 2 * np.pi * fnom)
    k_div_full = (vdd / fit.divider_edge) / (vdd / 2 * 2 * np.pi * fnom / fit.ratio)
    delay_cycles = fit.divider_delay * fnom
    return "\n".join([
        ".subckt %s vp vi run tap0 tap180 fdiv theta" % name,
        "* excess phase in cycles: C = 1 F integrates the frequency error",
        "Bfreq 0 theta I = (%.9g + %.9g*(v(vp)-%.6g) + %.9g*(v(vi)-%.6g) + %.9g*(v(vi)-%.6g)^2 - %.9g)*v(run)"
        % (fit.f0, fit.kp, fit.vp0, fit.ki, fit.vi0, fit.kii, fit.vi0, fnom),
        "Ctheta theta 0 1",
        "Btap0 tap0 0 V = %.6g + %.6g*tanh(%.6g*sin(2*pi*(%.9g*time + v(theta) + %.9g)))"
        % (mid, half, k_tap, fnom, phase),
        "Btap180 tap180 0 V = %.6g - %.6g*tanh(%.6g*sin(2*pi*(%.9g*time + v(theta) + %.9g)))"
        % (mid, half, k_tap, fnom, phase),
        "Bdiv fdiv 0 V = %.6g + %.6g*tanh(%.6g*sin(2*pi*(%.9g*time + v(theta) + %.9g - %.6g)/%d))"
        % (vdd / 2, vdd / 2, k_div_full, fnom, phase, delay_cycles, fit.ratio),
        ".ends %s" % name,
        ""])
