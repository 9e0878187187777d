"""Sielto's phase-domain model: the sampled loop of the semi-digital PLL.

Per reference cycle (T = 10 ns) the phase error e_n = t_FB - t_REF (positive: feedback late) gives
UP for e_n > 0. The proportional pulse Icp*e_n/Cp on PROP, held for T_hold, moves the next feedback
edge by Gp*e_n; the chain integrates e_n and shortens every later period by Gi*e_n
(architecture, Loop equations and budget; thesis, sections 2.2 and 2.3):

    Gp = (Kp/f) * (Icp/Cp) * T_hold
    Gi = (Ko/f) * T / dt
    L(z) = (Gp + Gi/(1 - z^-1)) * z^-1 / (1 - z^-1),   H(z) = L / (1 + L)

Kp/f in 1/V, Icp/Cp in V/ns, T_hold and dt in ns, Ko/f as a share of f.
"""
from dataclasses import dataclass

import numpy as np

T_REF_NS = 10.0


def gains(kp_share_per_v, prop_v_per_ns, t_hold_ns, ko_share, dt_ns, t_ref_ns=T_REF_NS):
    """Gp and Gi from the block parameters."""
    gp = kp_share_per_v * prop_v_per_ns * t_hold_ns
    gi = ko_share * t_ref_ns / dt_ns
    return gp, gi


def closed_loop(gp, gi, f_over_fref):
    """H(e^{j w T}) at offsets given as a share of the reference frequency (0 < x < 0.5)."""
    z = np.exp(1j * 2 * np.pi * np.asarray(f_over_fref))
    zi = 1 / z
    open_loop = (gp + gi / (1 - zi)) * zi / (1 - zi)
    return open_loop / (1 + open_loop)


@dataclass
class Response:
    bandwidth_mhz: float
    peaking_db: float
    crossed: bool = True      # False: |H| stays above -3 dB up to half the reference


def response(gp, gi, f_ref_mhz=100.0, points=20000):
    """-3 dB bandwidth (the highest offset where |H| is still above 1/sqrt(2)) and peaking. A loop
    whose |H| never falls to -3 dB below half the reference gets half the reference as its bandwidth,
    a figure that fails its row."""
    x = np.linspace(1e-5, 0.5, points)
    mag = np.abs(closed_loop(gp, gi, x))
    peaking = max(20 * np.log10(mag.max()), 0.0)
    above = np.nonzero(mag >= 1 / np.sqrt(2))[0]
    if len(above) == 0:
        return Response(x[0] * f_ref_mhz, peaking, False)
    k = above[-1]
    if k == len(x) - 1:
        return Response(0.5 * f_ref_mhz, peaking, False)
    m0, m1 = mag[k], mag[k + 1]
    xc = x[k] + (x[k + 1] - x[k]) * (m0 - 1 / np.sqrt(2)) / (m0 - m1)
    return Response(xc * f_ref_mhz, peaking)


def stable(gp, gi):
    """All closed-loop poles inside the unit circle: 1 + L = 0 gives
    z^2 - (2 - gp - gi) z + (1 - gp) = 0."""
    roots = np.roots([1.0, -(2.0 - gp - gi), 1.0 - gp])
    return bool(np.all(np.abs(roots) < 1.0))


def acquire(gp, gi, e0_ns, period_error_ns, cycles, lock_window_ns=0.150):
    """Phase error sequence from an initial error e0 and a per-cycle period error (the frequency
    offset of a preset one cell off, as feedback-period time per reference cycle).

        e_{n+1} = e_n + d - Gp e_n - s_n,    s_{n+1} = s_n + Gi e_n

    Returns the errors and the first cycle from which every later |e_n| stays in the window
    (None if the run never settles)."""
    e = np.empty(cycles)
    e[0], s = e0_ns, 0.0
    for n in range(cycles - 1):
        s_next = s + gi * e[n]
        e[n + 1] = e[n] + period_error_ns - gp * e[n] - s
        s = s_next
    outside = np.nonzero(np.abs(e) > lock_window_ns)[0]
    settled = 0 if len(outside) == 0 else (outside[-1] + 1 if outside[-1] + 1 < cycles else None)
    return e, settled
