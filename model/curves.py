"""The blocks bench's figures and VCO curves at one corner, as the model reads them.

model/data/CORNER.json is what `make figures` copied from the blocks bench at that corner:
{"corner", "vdd", "temp", "figures": every number printed, "curves": the VCO bench's curves}.

    f(code, pos, T)       = f_Tc(code, pos) * r(code, pos, T)
    r(code, pos, T)       = f_T / f_Tc at the positions measured at T, linear in pos and in T
    f(code, pos, T, PROP) = from by_prop where measured, else f(code, pos, T) * (1 + kp(code, pos) * (PROP - VDD/2))
    kp(code, pos)         = (f_hi - f_lo) / (2 * 0.4 V) / f, linear in pos, scaled to the small-signal
                            slope kp_mhz_per_v at the 800 MHz operating point

f_Tc is the full curve at the corner's temperature (every position); at the other two temperatures
the bench measures every fourth position, so their ratio to f_Tc carries the temperature and f_Tc
carries each cell's own step. Outside -40 to 125 C the ratio is held at the nearer end.
"""
import json
from pathlib import Path

import numpy as np

DATA = Path(__file__).resolve().parent / "data"
CORNERS = ("tt", "ss_hot", "ff_cold")
PROP_SWING_V = 0.4   # the VCO bench's PROP ends: VDD/2 +- 0.4 V
NPOS = 25            # positions 0 .. 24


class Curves:
    def __init__(self, record):
        self.corner = record["corner"]
        self.vdd = float(record["vdd"])
        self.temp = float(record["temp"])
        self.figures = record["figures"]
        c = record["curves"]
        if c is None:
            raise ValueError(f"{self.corner}: the record has no VCO curves (the vco group failed)")
        self.codes = len(c["f_mhz"])
        self.f_tc = np.array(c["f_mhz"], dtype=float)                  # [code][pos]
        self.temps = np.array(sorted(float(t) for t in c["by_temp"]))
        self._ratio = []                                              # [temp][code][pos]
        for t in self.temps:
            entry = c["by_temp"][_key(c["by_temp"], t)]
            pos = np.array(entry["positions"], dtype=float)
            f = np.array(entry["f_mhz"], dtype=float)
            self._ratio.append([np.interp(np.arange(NPOS), pos, f[k] / self.f_tc[k][pos.astype(int)])
                                for k in range(self.codes)])
        self._ratio = np.array(self._ratio)
        self.by_prop = c.get("by_prop")
        self._kp_share = self._kp_shares(c)

    def _kp_shares(self, c):
        """kp(code, pos) in 1/V at the corner's temperature, every position."""
        if "prop_lo_mhz" not in c:
            return np.full((self.codes, NPOS), self.figures["kp_mhz_per_v"] / self.figures["f_op_mhz"])
        pos = np.array(c["prop_positions"], dtype=float)
        lo, hi = np.array(c["prop_lo_mhz"]), np.array(c["prop_hi_mhz"])
        share = np.array([np.interp(np.arange(NPOS), pos, (hi[k] - lo[k]) / (2 * PROP_SWING_V)
                                    / self.f_tc[k][pos.astype(int)]) for k in range(self.codes)])
        # the swing's mean slope against the small-signal slope at the 800 MHz operating point
        code, cell = int(self.figures["op800_code"]), float(self.figures["op800_cell"])
        small = self.figures["kp_mhz_per_v"] / self.figures["f_op_mhz"]
        return share * small / np.interp(cell, np.arange(NPOS), share[code])

    def ratio_t(self, code, pos, temp):
        """f(T) / f(Tc) at one code and position, linear in T between the measured temperatures."""
        return float(np.interp(pos, np.arange(NPOS), self._ratio_row(code, temp)))

    def _ratio_row(self, code, temp):
        t = min(max(float(temp), self.temps[0]), self.temps[-1])
        j = min(int(np.searchsorted(self.temps, t, side="right")) - 1, len(self.temps) - 2)
        w = (t - self.temps[j]) / (self.temps[j + 1] - self.temps[j])
        return self._ratio[j][code] * (1 - w) + self._ratio[j + 1][code] * w

    def row(self, code, temp=None):
        """f in MHz at every position 0..24 of a code, at a temperature (PROP at VDD/2)."""
        return self.f_tc[code] * self._ratio_row(code, self.temp if temp is None else temp)

    def kp_row(self, code):
        """Kp/f in 1/V at every position of a code."""
        if self.by_prop is not None:
            return np.array([self.kp_share(code, p) for p in range(NPOS)])
        return self._kp_share[code]

    def f_mhz(self, code, pos, temp=None, prop=None):
        """Frequency in MHz at a range code, a (fractional) chain position 0..24, a temperature
        (default the corner's) and PROP in volts (default VDD/2)."""
        temp = self.temp if temp is None else temp
        pos = min(max(float(pos), 0.0), NPOS - 1.0)
        f = float(np.interp(pos, np.arange(NPOS), self.f_tc[code])) * self.ratio_t(code, pos, temp)
        if prop is None:
            return f
        if self.by_prop is not None:
            return f * self._prop_factor(code, pos, prop)
        return f * (1.0 + self.kp_share(code, pos) * (prop - self.vdd / 2))

    def _prop_factor(self, code, pos, prop):
        bp = self.by_prop
        pv = np.array(bp["prop_v"], dtype=float)
        ps = np.array(bp["positions"], dtype=float)
        fm = np.array(bp["f_mhz"], dtype=float)[:, code, :]          # [prop][i]
        mid = int(np.argmin(np.abs(pv - self.vdd / 2)))
        at = np.array([np.interp(pos, ps, fm[j]) for j in range(len(pv))])
        return float(np.interp(prop, pv, at) / at[mid])

    def kp_share(self, code, pos):
        """Kp / f in 1/V at a code and position (the share of f that one volt of PROP moves)."""
        if self.by_prop is not None:
            d = 0.05
            return (self._prop_factor(code, pos, self.vdd / 2 + d) - self._prop_factor(code, pos, self.vdd / 2 - d)) / (2 * d)
        return float(np.interp(pos, np.arange(NPOS), self._kp_share[code]))

    def ko_share(self, code, pos, temp=None):
        """The local cell step d(ln f)/d(pos) at a fractional position (the chain's Ko/f)."""
        p = min(max(float(pos), 0.0), NPOS - 1.0)
        k = min(int(p), NPOS - 2)
        return float(np.log(self.f_mhz(code, k + 1, temp) / self.f_mhz(code, k, temp)))

    def position(self, code, f_mhz, temp=None):
        """The fractional position where the code runs at f_mhz (None outside the code's span)."""
        f = self.row(code, temp)
        if not f[0] <= f_mhz <= f[-1]:
            return None
        return float(np.interp(np.log(f_mhz), np.log(f), np.arange(NPOS)))


def _key(d, t):
    return next(k for k in d if float(k) == t)


def load(corner):
    path = DATA / f"{corner}.json"
    if not path.exists():
        raise FileNotFoundError(f"{path}: no bench figures for {corner} (run make figures)")
    return Curves(json.loads(path.read_text()))


def blend(a, b, w):
    """A part between two corners' processes: every curve and figure geometric, w of the way from
    a to b (w outside 0..1 extrapolates). Kept at a's supply and temperature reference; used for
    parts that land at the edges of the landing window (ramp.py)."""
    out = Curves.__new__(Curves)
    out.corner, out.vdd, out.temp = f"{a.corner}+{w:.2f}{b.corner}", a.vdd, a.temp
    out.codes = a.codes
    out.temps = a.temps
    rows = lambda c, t: np.array([c.row(k, t) for k in range(c.codes)])
    f_at = {t: np.exp((1 - w) * np.log(rows(a, t)) + w * np.log(rows(b, t))) for t in a.temps}
    out.f_tc = np.exp((1 - w) * np.log(rows(a, a.temp)) + w * np.log(rows(b, a.temp)))
    out._ratio = np.array([f_at[t] / out.f_tc for t in a.temps])
    out._kp_share = np.exp((1 - w) * np.log(np.array([a.kp_row(k) for k in range(a.codes)]))
                           + w * np.log(np.array([b.kp_row(k) for k in range(b.codes)])))
    out.by_prop = None
    out.figures = {}
    for key, va in a.figures.items():
        vb = b.figures.get(key)
        if isinstance(va, (int, float)) and isinstance(vb, (int, float)):
            out.figures[key] = (va ** (1 - w) * vb ** w) if va > 0 and vb > 0 else (1 - w) * va + w * vb
    return out
