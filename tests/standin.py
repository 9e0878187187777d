"""Analog side of the logic's bench: the loop as the logic sees it, one CLK_CTRL cycle a step.

The chain position x (cells passed, 0..24) follows the circuit's controls:
  INIT            x = ones in PRE (a thermometer from cell 0)
  HOLD            x holds (the PFD gives neither UP nor DN)
  REF stopped     LOCK low: x falls at the held rate (FB edges alone: DN stays high);
                  LOCK high: x falls for one FB period at the ring's frequency (the PFD's slip flop
                  ends DN at the second FB edge with no REF), then holds until REF returns
  FUP             x rises at the held rate, 4 T / dt(RCT) a cycle
  otherwise       x moves toward the landing x*(code) where f(code, x*) = N * 100 MHz,
                  at most at the held rate, and dithers about it once there
A = thermometer of round(x).  CLK_WD = f(code, x) / (4 N).
f comes from the model's curves of the corner (model/curves.py, from the benches); dt(RCT) from
the corner's figures: dt_ns at RCT 8, dt_tap_min_ns at 0, dt_tap_max_ns at 15, geometric between.
"""
import math
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import curves as model_curves  # noqa: E402

CORNERS = {"tt": 27.0, "ss_hot": 125.0, "ff_cold": -40.0}   # the specification's corners
T_REF_NS = 10.0
CYCLE_NS = 4 * T_REF_NS          # CLK_CTRL = REF / 4
NCELL = 24
DITHER = 0.2                     # cells, about the landing


class Vco:
    """f(code, x) in MHz at the corner's temperature, optionally reshaped for a failing case.
    The model's curve is sampled every 1/8 cell once, and interpolated linearly between."""

    GRID = 8

    def __init__(self, corner, shape=None):
        self.c = model_curves.load(corner)
        self.temp = CORNERS[corner]
        self.scale = [1.0] * 4 if shape is None else list(shape)
        n = NCELL * self.GRID
        self.rows = [[self.c.f_mhz(code, i / self.GRID, self.temp) for i in range(n + 1)] for code in range(4)]
        self._land = {}

    def f(self, code, x):
        g = min(max(x, 0.0), float(NCELL)) * self.GRID
        i = min(int(g), NCELL * self.GRID - 1)
        row = self.rows[code]
        return self.scale[code] * (row[i] + (g - i) * (row[i + 1] - row[i]))

    def landing(self, code, f_target):
        """x where f(code, x) = f_target (continuous); -1 below the code, 25 above it."""
        key = (code, f_target, self.scale[code])
        if key not in self._land:
            self._land[key] = self._solve(code, f_target)
        return self._land[key]

    def _solve(self, code, f_target):
        if f_target <= self.f(code, 0):
            return -1.0
        if f_target >= self.f(code, NCELL):
            return NCELL + 1.0
        lo, hi = 0.0, float(NCELL)
        for _ in range(40):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if self.f(code, mid) < f_target else (lo, mid)
        return 0.5 * (lo + hi)


def landing_shape(vco, f_target, code, x):
    """Scales one code so that f_target lands at cell x of it (design review R32)."""
    scale = [1.0] * 4
    scale[code] = f_target / vco.f(code, x)
    return scale


def pair_shape(vco, f_target, lo, x_lo, x_hi):
    """Scales codes lo and lo + 1 so that f_target lands at cell x_lo of the lower one and at
    cell x_hi of the upper one."""
    scale = [1.0] * 4
    scale[lo] = f_target / vco.f(lo, x_lo)
    scale[lo + 1] = f_target / vco.f(lo + 1, x_hi)
    return scale


def gap_shape(vco, f_target):
    """Scales the two adjacent codes about the landing so that f_target reads cell 21 in the lower
    one and cell 2 in the upper one, both outside the keep window of cells 4 to 20: no code lands
    (design review R5)."""
    land = [vco.landing(k, f_target) for k in range(4)]
    k = min(range(4), key=lambda i: abs(land[i] - 12))
    return pair_shape(vco, f_target, min(k, 2), 21.0, 2.0)


class Chain:
    def __init__(self, corner, ratio_n, dt_scale=1.0, shape=None, seed=1, dither=DITHER, slip=True):
        self.vco = Vco(corner, shape)
        fig = self.vco.c.figures
        self.dt8 = fig["dt_ns"] * dt_scale
        self.dt0 = fig["dt_tap_min_ns"] * dt_scale
        self.dt15 = fig["dt_tap_max_ns"] * dt_scale
        self.ratio_n = ratio_n
        self.x = 0.0
        self.ref_on = True
        self.slipped = False             # the PFD's slip flop: DN stopped while REF is missing
        self.slip = slip                 # False: a PFD whose slip flop never acts
        self.rng = random.Random(seed)
        self.dither = dither
        self.settled = False

    def dt(self, rct):
        if rct <= 8:
            return self.dt0 * (self.dt8 / self.dt0) ** (rct / 8)
        return self.dt8 * (self.dt15 / self.dt8) ** ((rct - 8) / 7)

    def target(self, code):
        return self.vco.landing(code, 100.0 * self.ratio_n)

    def step(self, init, pre, hold, fup, code, rct, lock=0):
        rate = CYCLE_NS / self.dt(rct)
        self.settled = False
        if self.ref_on or hold or not lock:
            self.slipped = False         # cleared by REF's reset, HOLD's reset or LOCK low
        if init:
            ones = bin(pre).count("1")
            if pre != (1 << ones) - 1:
                raise AssertionError(f"PRE {pre:06x} is no thermometer from cell 0")
            self.x = float(ones)
        elif hold:
            pass
        elif not self.ref_on and lock and self.slip:
            if not self.slipped:
                t_fb = 1e3 * self.ratio_n / self.vco.f(code, self.x)
                self.x -= min(rate, t_fb / self.dt(rct))
                self.slipped = True
        elif not self.ref_on:
            self.x -= rate
        elif fup:
            self.x += rate
        else:
            t = self.target(code)
            self.settled = abs(t - self.x) <= rate
            self.x += max(-rate, min(rate, t - self.x))
        self.x = min(max(self.x, 0.0), float(NCELL))

    def ones(self):
        x = self.x + (self.rng.uniform(-self.dither, self.dither) if self.settled else 0.0)
        return int(math.floor(min(max(x, 0.0), NCELL) + 0.5))

    def a_bits(self):
        return (1 << self.ones()) - 1

    def wd_half_ns(self, code):
        return 2.0 * self.ratio_n * 1e3 / self.vco.f(code, self.x)
