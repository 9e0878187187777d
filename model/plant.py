"""The loop's gains at one corner from its bench figures (architecture, Loop equations and budget).

    Gp = (Kp/f) * (Icp(CPT)/Cp) * T_hold        Icp(CPT)/Cp = prop_gain_v_per_ns * Icp(CPT)/Icp(8)
    Gi = (Ko/f) * s * T / dt(RCT)               s: the DAC's local slope over its mean in the cell

Kp/f and Ko/f come from the VCO curves at the landed code and position (curves.py). Icp(CPT) and
dt(RCT) are known at the taps the benches print: ln(Icp) and ln(dt) are interpolated linearly over
the tap between them (today taps 0, 8 and 15; every tap once the benches print them all).

Away from the corner's temperature the pump and chain currents follow their bias, which the bench
measures only as a drift over -40 to 125 C (bias_drift_pct): both are scaled by
b(T) = 1 + sign * drift * (T - Tc) / 165 C, with the sign a parameter (the ramp takes both).
"""
import re

import numpy as np

from curves import NPOS

T_REF_NS = 10.0
T_HOLD_NS = 5.0     # REF's high time: FB falls no later than REF at every ratio
TAPS = 16


def tap_table(figures, each, fallback):
    """{tap: value} from figures: every tap named by the regex `each` if there are at least three,
    else the fallback names {tap: figure}."""
    found = {int(m.group(1)): v for k, v in figures.items() if (m := re.fullmatch(each, k))}
    if len(found) >= 3:
        return found
    missing = [name for name in fallback.values() if name not in figures]
    if missing:
        raise KeyError(f"no figure {', '.join(missing)}: the benches did not measure the taps")
    return {tap: figures[name] for tap, name in fallback.items()}


def log_interp(table, tap):
    taps = np.array(sorted(table))
    return float(np.exp(np.interp(tap, taps, np.log([table[t] for t in taps]))))


class Plant:
    def __init__(self, curves, drift_sign=1.0):
        self.curves = curves
        self.drift_sign = drift_sign
        fig = curves.figures
        self.icp = tap_table(fig, r"icp_cpt(\d+)_ua", {0: "icp_tap_min_ua", 8: "icp_ua", 15: "icp_tap_max_ua"})
        self.dt = tap_table(fig, r"dt_rct(\d+)_ns", {0: "dt_tap_min_ns", 8: "dt_ns", 15: "dt_tap_max_ns"})
        self.prop_v_per_ns_8 = fig["prop_gain_v_per_ns"]
        self.slope_min = fig["dac_slope_min"]
        self.slope_max = fig["dac_slope_max"]
        self.bias_drift = fig["bias_drift_pct"] / 100.0

    def bias(self, temp):
        """Pump and chain current at temp over that at the corner's temperature."""
        if temp is None:
            return 1.0
        return 1.0 + self.drift_sign * self.bias_drift * (temp - self.curves.temp) / 165.0

    def icp_over_cp(self, cpt, temp=None):
        """PROP's step in V per ns of net UP at tap CPT."""
        return self.prop_v_per_ns_8 * log_interp(self.icp, cpt) / log_interp(self.icp, 8) * self.bias(temp)

    def dt_ns(self, rct, temp=None):
        """Held-UP time per cell at tap RCT."""
        return log_interp(self.dt, rct) / self.bias(temp)

    def gp(self, band, pos, cpt, temp=None):
        return self.curves.kp_share(band, pos) * self.icp_over_cp(cpt, temp) * T_HOLD_NS

    def gi(self, band, pos, rct, slope=1.0, temp=None):
        return self.curves.ko_share(band, pos, temp) * slope * T_REF_NS / self.dt_ns(rct, temp)

    def landing(self, band, f_mhz, temp=None):
        """Where the loop rests in a code: the fractional position, held at the chain's ends."""
        c = self.curves
        if f_mhz <= c.f_mhz(band, 0, temp):
            return 0.0
        if f_mhz >= c.f_mhz(band, NPOS - 1, temp):
            return float(NPOS - 1)
        return c.position(band, f_mhz, temp)
