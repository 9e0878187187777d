import numpy as np

T_REF_PS = 10000.0   # 100 MHz reference


def linear_errors(t_ref_ps, gp, gi, chain=None):
    """Phase errors e[n] (ps) for reference edge deviations t_ref_ps[n] (ps, from the nominal n T),
    starting in lock (t_FB = t_REF = 0, chain at rest).

        s[n]      = s[n-1] + Gi u(e[n])          u: the chain's held-UP time (chain.py); e without one
        t_FB[n+1] = t_FB[n] + T - Gp e[n] - s[n]"""
    t_ref = np.asarray(t_ref_ps, dtype=float)
    e = np.empty(len(t_ref))
    t_fb, s = 0.0, 0.0
    for n in range(len(t_ref)):
        e[n] = t_fb - t_ref[n]
        s += gi * (e[n] if chain is None else float(chain.equivalent_ps(e[n])))
        t_fb += -gp * e[n] - s
    return e


def step_sequence(gp, gi, step_ps=300.0, n_steady=50, n_between=40, n_after=40, chain=None):
    """The phase-step response: deviations (ps) from the mean of the n_steady cycles before the
    first step, over the n_between cycles after the +step_ps step and the n_after cycles after the
    -step_ps step. The +step moves REF's edges step_ps later from edge n_steady on, so the sequence
    starts at -step_ps. Gi is the held-UP gain and chain the chain's g(e) of this run (chain.py);
    without it the loop is linear, which is what a fit of Gp and Gi to a sequence wants."""
    ref = np.zeros(n_steady + n_between + n_after)
    ref[n_steady:n_steady + n_between] = step_ps
    e = linear_errors(ref, gp, gi, chain)
    return e[n_steady:] - e[:n_steady].mean()


PROP_SWING_V = 0.4   # PROP's working range about VDD/2


class CycleModel:
    """The loop per reference cycle for a set of cases at once (arrays over cases).

    Per case: the VCO curve f[pos] (MHz) of its code at its temperature, scaled by the part's speed,
    Kp/f[pos], N, Icp/Cp (V/ns), held-UP dt (ns), the pump's offset and the chain's drift (cells a
    cycle); for all, the chain's g(e) (chain.py). Per cycle n, with e = t_FB - t_REF (ns):

        dV     = clip(Icp/Cp * (e - t_off), +-0.4 V)            proportional pulse, held for T_hold
        x     += u(e) / dt + drift                               chain: held-UP time u(e) = g(e) e
        f0     = f(x)                                            the DAC's motion inside the cell
        tau    = (N - f0 * (Kp/f)(x) * dV * T_hold) / f0         N VCO cycles to the next FB edge
        t_FB  += tau
    """

    def __init__(self, f_mhz, kp_share, n, icp_over_cp, dt_ns, chain,
                 t_hold_ns=5.0, pump_offset_ns=0.0, drift_cells=0.0, shape=None):
        self.f = np.atleast_2d(np.asarray(f_mhz, dtype=float)) / 1000.0      # GHz [case][pos]
        self.kp = np.atleast_2d(np.asarray(kp_share, dtype=float))
        k = self.f.shape[0]
        self.n = np.broadcast_to(np.asarray(n, dtype=float), (k,))
        self.icp = np.broadcast_to(np.asarray(icp_over_cp, dtype=float), (k,))
        self.dt = np.broadcast_to(np.asarray(dt_ns, dtype=float), (k,))
        self.chain = chain
        self.t_hold = t_hold_ns
        self.t_off = np.broadcast_to(np.asarray(pump_offset_ns, dtype=float), (k,))
        self.drift = np.broadcast_to(np.asarray(drift_cells, dtype=float), (k,))
        self.shape = shape            # S(u): the DAC's share of a cell's step at u in [0, 1]
        self.top = self.f.shape[1] - 1
        self._rows = np.arange(k)

    def _at(self, table, x):
        i = np.minimum(x.astype(int), self.top - 1)
        u = x - i
        if self.shape is not None:
            u = self.shape(u)
        lo, hi = table[self._rows, i], table[self._rows, i + 1]
        return lo * (hi / lo) ** u if table is self.f else lo + (hi - lo) * u

    def rest(self, f_target_mhz):
        """The position where each case runs at f_target with PROP at VDD/2 (held at the ends)."""
        ft = np.broadcast_to(np.asarray(f_target_mhz, dtype=float) / 1000.0, (self.f.shape[0],))
        out = np.empty(len(ft))
        for c in range(len(ft)):
            lf = np.log(self.f[c])
            out[c] = np.interp(np.log(ft[c]), lf, np.arange(self.top + 1))
        if self.shape is not None:     # invert the in-cell shape
            i = np.clip(np.floor(out).astype(int), 0, self.top - 1)
            u = out - i
            grid = np.linspace(0, 1, 201)
            s = self.shape(grid)
            out = i + np.interp(u, s, grid)
        return out

    def run(self, t_ref_dev_ns, x0, e0_ns=0.0, keep_x=False):
        """Phase errors e[n][case] (ns) for reference-edge deviations t_ref_dev_ns[n] (ns, same for
        every case), from chain positions x0 with the loop at rest and FB e0 late."""
        dev = np.asarray(t_ref_dev_ns, dtype=float)
        k = self.f.shape[0]
        x = np.array(np.broadcast_to(np.asarray(x0, dtype=float), (k,)))
        t_fb = np.full(k, float(e0_ns)) + dev[0]
        t_ref = 0.0
        e = np.empty((len(dev), k))
        xs = np.empty((len(dev), k)) if keep_x else None
        for m in range(len(dev)):
            en = t_fb - (t_ref + dev[m])
            e[m] = en
            dv = np.clip(self.icp * (en - self.t_off), -PROP_SWING_V, PROP_SWING_V)
            u = self.chain.equivalent_ps(en * 1000.0) / 1000.0
            x = np.minimum(np.maximum(x + u / self.dt + self.drift, 0.0), float(self.top))
            if keep_x:
                xs[m] = x
            f0 = self._at(self.f, x)
            tau = (self.n - f0 * self._at(self.kp, x) * dv * self.t_hold) / f0
            t_fb = t_fb + tau
            t_ref += T_REF_PS / 1000.0
        return (e, xs) if keep_x else e
