"""Sielto's noise model: phase noise by source, shaped by the sampled loop, integrated to jitter.

Offsets f in Hz, one-sided spectra. A source reaches the output phase in one of three ways
(architecture, Loop equations and budget; Hajimiri and Lee, "A general theory of phase noise in
electrical oscillators", sections III and IV):

  ring device, current noise i(t) on nodes whose impulse sensitivity is k(theta) in rad/C,
  S_i(theta, f) = W(theta) + F(theta, f) (white and flicker parts at the cycle's bias points):
      S_phi(f) = [ mean(k^2 W) + mean(k sqrt(F(f)))^2 ] / (2 pi f)^2
  frequency noise S_f (Hz^2/Hz), from the ring's bias lines or PROP:
      S_phi(f) = S_f(f) / f^2
  a white time error per reference cycle with variance s^2 (a held PROP step, an FB edge):
      S_x(f) = 2 s^2 T_ref                   (seconds^2/Hz, up to half the reference)

The loop passes the first two, which are the VCO's own phase, through 1 - H, and an error at the
PFD's input through H: H = L / (1 + L) of model/loop.py. Jitter is the rms of the output's excess
time, x = phi / (2 pi f0), over the offsets f1 to f2.
"""
import numpy as np

from loop import closed_loop

T_REF = 10e-9


def ring_phase_psd(k, white, flicker, f):
    """S_phi(f) of one device: k (n phases, rad/C), white (n phases, A^2/Hz), flicker (n phases x
    len(f), A^2/Hz at each offset). Returns the white-noise part and the flicker part."""
    k = np.asarray(k, float)
    w_part = np.mean(k ** 2 * np.asarray(white, float)) / (2 * np.pi * np.asarray(f)) ** 2
    c0 = np.mean(k[:, None] * np.sqrt(np.maximum(np.asarray(flicker, float), 0.0)), axis=0)
    f_part = c0 ** 2 / (2 * np.pi * np.asarray(f)) ** 2
    return w_part, f_part


def freq_to_phase_psd(s_f, f):
    """S_phi from a frequency noise S_f in Hz^2/Hz."""
    return np.asarray(s_f) / np.asarray(f) ** 2


def held_step_time_var(kp_hz_per_v, f0, v_var, t_hold):
    """Variance of the time moved in one cycle by a PROP step of variance v_var held for t_hold."""
    return (kp_hz_per_v / f0 * t_hold) ** 2 * v_var


def cycle_time_psd(s2, f, t_ref=T_REF):
    """S_x(f) of a white time error of variance s2 once a reference cycle, as a random walk of the
    VCO's excess time (a period error): 2 s2 / (T (2 pi f)^2)."""
    return 2 * s2 / (t_ref * (2 * np.pi * np.asarray(f)) ** 2)


def edge_time_psd(s2, f, t_ref=T_REF):
    """S_x(f) of a white time error of variance s2 on each feedback edge (no accumulation)."""
    return np.full_like(np.asarray(f, float), 2 * s2 * t_ref)


def vco_shaping(f, gp, gi, f_ref=1 / T_REF):
    """|1 - H|^2: what the loop leaves of the VCO's own phase noise."""
    return np.abs(1 - closed_loop(gp, gi, np.asarray(f) / f_ref)) ** 2


def input_shaping(f, gp, gi, f_ref=1 / T_REF):
    """|H|^2: what the loop passes of a time error at the PFD's input."""
    return np.abs(closed_loop(gp, gi, np.asarray(f) / f_ref)) ** 2


def phase_to_time_psd(s_phi, f0):
    return np.asarray(s_phi) / (2 * np.pi * f0) ** 2


def rms_time(s_x, f, f1=10e3, f2=50e6):
    """sqrt of the integral of S_x from f1 to f2 (log-spaced f, interpolated in log-log)."""
    f = np.asarray(f, float)
    s_x = np.asarray(s_x, float)
    grid = np.logspace(np.log10(f1), np.log10(f2), 2000)
    pos = np.maximum(s_x, 1e-300)
    s = np.exp(np.interp(np.log(grid), np.log(f), np.log(pos)))
    s[np.interp(np.log(grid), np.log(f), s_x) <= 0] = 0.0
    return float(np.sqrt(np.trapezoid(s, grid) if hasattr(np, "trapezoid") else np.trapz(s, grid)))


def l_dbc(s_phi):
    """Single-sideband phase noise L = S_phi / 2, in dBc/Hz."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


def flicker_corner(f, white_part, flicker_part):
    """Offset where the flicker part of S_phi equals the white part (log interpolation); the lowest
    offset when flicker is below white everywhere, the highest when above."""
    r = np.log(np.maximum(flicker_part, 1e-300)) - np.log(np.maximum(white_part, 1e-300))
    if r[0] <= 0:
        return float(f[0])
    if r[-1] >= 0:
        return float(f[-1])
    i = int(np.nonzero(r < 0)[0][0])
    x = np.log(f[i - 1]) + (np.log(f[i]) - np.log(f[i - 1])) * r[i - 1] / (r[i - 1] - r[i])
    return float(np.exp(x))
