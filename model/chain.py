import math

import numpy as np

WIDTHS_PS = (5, 10, 20, 50, 100, 200, 500, 1000)   # the chain bench's interleaved trains
AMPLITUDES_PS = (100, 150, 200, 300)               # where H(z) reads the chain: up to the row's step
THETA = (np.arange(512) + 0.5) * np.pi / 512        # half a period, midpoints


def figure(figures, key):
    """One figure of this run, as a finite number; a missing or garbled one fails."""
    if key not in figures:
        raise KeyError(f"no figure {key}: the chain's trains were not measured in this run")
    value = figures[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"figure {key} = {value!r} is not a finite number")
    return float(value)


class ChainGain:
    """The chain's odd response to a cycle's phase error e, as held-UP time.

        u(e)  = sign(e) U(|e|)                       cells moved = u(e) / dt
        U(w)  = g(w) w                               w >= 5 ps, g linear in ln w, held past 1 ns
        U(w)  = s0 + (5 g(5) - s0) w / 5 ps          below 5 ps, s0 the odd step (w -> 0)
        N(A)  = 2 / (pi A) int_0^pi U(A sin t) sin t dt     describing function, sine of amplitude A
    """

    def __init__(self, gains, odd_step_ps):
        self.widths = np.array(WIDTHS_PS, dtype=float)
        self.gains = np.array(gains, dtype=float)
        if self.gains.shape != self.widths.shape or not np.all(np.isfinite(self.gains)):
            raise ValueError(f"chain gains {gains!r}: one finite value per width {WIDTHS_PS}")
        self.odd_step_ps = float(odd_step_ps)

    @classmethod
    def from_figures(cls, figures):
        return cls([figure(figures, f"chain_gain_w{w}") for w in WIDTHS_PS],
                   figure(figures, "chain_odd_step_ps"))

    @classmethod
    def flat(cls, g, odd_step_ps=0.0):
        return cls([g] * len(WIDTHS_PS), odd_step_ps)

    def held_ps(self, w_ps):
        """U(w) for widths w >= 0 (ps)."""
        w = np.asarray(w_ps, dtype=float)
        g = np.interp(np.log(np.maximum(w, self.widths[0])), np.log(self.widths), self.gains)
        small = self.odd_step_ps + (self.widths[0] * self.gains[0] - self.odd_step_ps) * w / self.widths[0]
        return np.where(w >= self.widths[0], g * w, small)

    def equivalent_ps(self, e_ps):
        """u(e): held-UP time that one cycle at error e (ps) is worth to the chain."""
        e = np.asarray(e_ps, dtype=float)
        return np.sign(e) * self.held_ps(np.abs(e))

    def describing(self, amplitude_ps):
        a = float(amplitude_ps)
        return float(2 / (np.pi * a) * np.sum(self.held_ps(a * np.sin(THETA)) * np.sin(THETA)) * np.pi / len(THETA))

    def describing_range(self, amplitudes=AMPLITUDES_PS):
        n = [self.describing(a) for a in amplitudes]
        return min(n), max(n)
