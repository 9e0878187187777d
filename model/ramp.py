import math

import numpy as np

from chain import ChainGain
from curves import NPOS, blend
from cycle import T_REF_PS, CycleModel
from logic import CAL_RCT, LockDetector, band_search, calibrate, read_position
from plant import T_HOLD_NS, Plant
from rows import Worst, chain_figures
from trim import RATIOS

T_LOW, T_HIGH = -40.0, 125.0
RATE_C_PER_MS = 10.0
WINDOW_NS = 256 * 10.0                  # one lock-detector window
STEP_C = 15.0                           # cycle-model bursts
BURST, JUDGE = 512, 256
EDGES = (5.51, 18.49)                   # read as 6 and 18: the landing window's edges
READ_LOW, READ_HIGH = 0.5, NPOS - 1.5   # read as 0 and 24: LOL at a chain end


def _temps():
    """Window temperatures of one leg (T_LOW to T_HIGH), one a window."""
    per_window = RATE_C_PER_MS * WINDOW_NS * 1e-6
    return np.arange(T_LOW, T_HIGH + per_window / 2, per_window)


def speed_span(curves, others, code, temp):
    """The corners' ring speeds over this corner's, in one code at one temperature (geometric mean
    over the chain), with this corner's own 1.0."""
    mine = np.log(curves.row(code, temp))
    ratios = [float(np.exp(np.mean(np.log(o.row(code, temp)) - mine))) for o in others]
    return min([1.0] + ratios), max([1.0] + ratios)


def edge_parts(curves, others, n, start):
    """(part, speed scale, label) at ratio N and the start temperature: parts between this corner
    and each other one whose band search lands on an edge of the landing window; the corner itself;
    its ring scaled in speed so that the band search lands on an edge in any code, kept only inside
    the corners' speed span (a ring's wiring load scales f, Kp and Ko alike). Also the scaled parts
    left out."""
    f = n * 100.0
    found, left_out = [], []
    for other in others:
        def land(w):
            part = blend(curves, other, w)
            return part, band_search(Plant(part), n, start)
        ws = np.linspace(0.0, 1.0, 26)
        marks = [land(w)[1] for w in ws]
        for (w0, l0), (w1, l1) in zip(zip(ws, marks), zip(ws[1:], marks[1:])):
            if l0.fail or l1.fail or l0.band != l1.band:
                continue
            for edge in EDGES:
                if (l0.x - edge) * (l1.x - edge) > 0:
                    continue
                a, b, ga = w0, w1, l0.x - edge
                for _ in range(20):
                    mid = (a + b) / 2
                    gm = land(mid)[1].x - edge
                    if ga * gm <= 0:
                        b = mid
                    else:
                        a, ga = mid, gm
                found.append((land((a + b) / 2)[0], 1.0, f"box edge {edge:g}"))
    found.append((curves, 1.0, "corner"))
    plant = Plant(curves)
    for code in range(curves.codes):
        lo, hi = speed_span(curves, others, code, start)
        for edge in EDGES:
            scale = f / curves.f_mhz(code, edge, start)
            land = band_search(plant, n, start, scale)
            if land.fail or land.band != code or abs(land.x - edge) > 0.01:
                continue                      # the band search lands elsewhere first
            if lo <= scale <= hi:
                found.append((curves, scale, f"scaled to edge {edge:g} of code {code}"))
            else:
                left_out.append(f"N={n} from {start:g} C: scale {scale:.3f} to edge {edge:g} of code {code} "
                                f"outside the corners' span {lo:.3f} to {hi:.3f}")
    return found, left_out


class Variant:
    """One case's bias and injection signs, calibrated at the start and frozen."""

    def __init__(self, case, drift_sign, inj_sign, table):
        self.case, self.inj_sign = case, inj_sign
        self.plant = plant = Plant(case.curves, drift_sign=drift_sign)
        land = band_search(plant, case.n, case.start, case.scale)
        cal = calibrate(plant.dt_ns(CAL_RCT, case.start), plant.dt_ns(table.cal_rct_slow, case.start))
        self.failed = land.fail or cal.fail
        self.code = land.band
        self.cpt = table.cpt(case.n - 4, cal.slow, cal.moved, land.band, land.pos)
        self.rct = table.rct(case.n - 4, cal.slow, cal.moved, land.band, land.pos)


class Case:
    """A distinct case: part, ratio, start, window edge."""

    def __init__(self, part, scale, label, n, start):
        self.curves, self.scale, self.label, self.n, self.start = part, scale, label, n, start
        self.flags, self.margin, self.phase_ps = [], math.inf, 0.0

    def name(self):
        return f"N={self.n} from {self.start:g} C, {self.label} ({self.curves.corner})"


def _rest_grid(curves, code, scale, f_mhz, temps):
    out = np.empty(len(temps))
    for j, t in enumerate(temps):
        f = curves.row(code, t) * scale
        out[j] = np.interp(math.log(f_mhz), np.log(f), np.arange(NPOS))   # held at the ends
    return out


def lock_path(case, code, grid):
    """The rest position through both legs, window by window, and what the lock detector says."""
    rest = _rest_grid(case.curves, code, case.scale, case.n * 100.0, grid)
    leg = _temps() if case.start == T_LOW else _temps()[::-1]
    x = np.interp(np.concatenate([leg, leg[::-1][1:]]), grid, rest)
    ld, lol = LockDetector(), False
    reads = [read_position(v) for v in x]
    for a, b in zip(reads, reads[1:]):
        _, lol = ld.window(min(a, b), max(a, b))
        if lol:
            break
    margin = min(float(x.min()) - READ_LOW, READ_HIGH - float(x.max()))
    return rest, ("LOL" if lol else "no LOCK" if not ld.lock else None), margin, (x.min(), x.max())


def pump_offset_ns(figures):
    """The input phase at which PROP's step is zero (e = t_FB - t_REF, FB late positive)."""
    if "pump_offset_sys_ps" not in figures:
        raise KeyError("no figure pump_offset_sys_ps: the pump group did not measure its offset")
    value = figures["pump_offset_sys_ps"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"figure pump_offset_sys_ps = {value!r} is not a finite number")
    return value / 1000.0


def burst(variants, t, direction, grid, chain, drift_cells, t_off):
    """The cycle model at temperature t, every variant from its rest: the largest |e| (ps) over the
    judged cycles, and whether the chain reached an end. A part pinned at a chain end keeps the
    error PROP holds, (N/f - T)/Gp, and one that outruns PROP counts a whole reference period."""
    f = [v.case.curves.row(v.code, t) * v.case.scale for v in variants]
    kp = [v.case.curves.kp_row(v.code) for v in variants]
    slope = np.array([np.interp(t, grid, np.gradient(v.rest, grid)) for v in variants])
    ramp = direction * slope * RATE_C_PER_MS * 1e-5                  # cells a reference cycle
    model = CycleModel(f, kp, [v.case.n for v in variants], [v.plant.icp_over_cp(v.cpt, t) for v in variants],
                       [v.plant.dt_ns(v.rct, t) for v in variants], chain, t_hold_ns=T_HOLD_NS,
                       pump_offset_ns=t_off,
                       drift_cells=np.array([v.inj_sign for v in variants]) * drift_cells - ramp)
    e, xs = model.run(np.zeros(BURST), model.rest(np.array([v.case.n * 100.0 for v in variants])), keep_x=True)
    if not np.isfinite(e).all():
        raise ValueError(f"the cycle model's phase error is not finite at {t:g} C")
    worst = np.minimum(np.abs(e[-JUDGE:]).max(axis=0) * 1000.0, T_REF_PS)   # a slip: one period
    reads = np.floor(xs[-JUDGE:] + 0.5)
    return worst, ((reads <= 0) | (reads >= NPOS - 1)).any(axis=0)


def ramp_rows(curves, table, others, chain=None, ratios=RATIOS):
    """ramp_lol_flags (distinct cases flagged), ramp_phase_err_ps, the margin in cells and the
    frozen-tap bandwidths at one corner; others: the other corners' curves."""
    fig = curves.figures
    chain = ChainGain.from_figures(fig) if chain is None else chain
    _, dfs = chain_figures(chain)
    drift_cells = fig["inj_mv_per_cycle"] * 1e-3 / curves.vdd        # chain drift at zero error, a cycle
    t_off = pump_offset_ns(fig)
    grid = np.arange(T_LOW, T_HIGH + 0.01, 1.0)
    notes, cases, variants, left_out = [], [], [], []
    for r in ratios:
        for start in (T_LOW, T_HIGH):
            found, outside = edge_parts(curves, others, r + 4, start)
            left_out += outside
            cases += [Case(part, scale, label, r + 4, start) for part, scale, label in found]
    if left_out:
        notes.append(f"{len(left_out)} scaled parts outside the corners' speed span are not cases, "
                     f"for example {left_out[0]}")
    for case in cases:
        for drift in (+1.0, -1.0):
            for inj in (+1.0, -1.0):
                v = Variant(case, drift, inj, table)
                if v.failed:
                    case.flags.append("band search or calibration failed")
                    continue
                variants.append(v)
        paths = {}
        for v in (v for v in variants if v.case is case):
            if v.code not in paths:
                paths[v.code] = lock_path(case, v.code, grid)
                _, flag, margin, (x_lo, x_hi) = paths[v.code]
                case.margin = min(case.margin, margin)
                if flag:
                    case.flags.append(f"{flag}, position {x_lo:.1f} to {x_hi:.1f}")
            v.rest = paths[v.code][0]
    if not variants:
        raise RuntimeError("ramp: no part judged (every band search or calibration failed)")
    # phase error: cycle-model bursts at every STEP_C, both directions of travel, every part
    worst_e, worst_at, gains = -math.inf, None, []
    for t in np.arange(T_LOW, T_HIGH + 0.01, STEP_C):
        for direction in (+1.0, -1.0):
            errors, ends = burst(variants, t, direction, grid, chain, drift_cells, t_off)
            for v, err, end in zip(variants, errors, ends):
                v.case.phase_ps = max(v.case.phase_ps, float(err))
                if end:
                    v.case.flags.append(f"at {t:g} C the chain reaches its end in the cycle model")
            k = int(np.argmax(errors))
            if errors[k] > worst_e:
                worst_e, worst_at = float(errors[k]), (variants[k].case, t, "heating" if direction > 0 else "cooling")
        for v in variants:
            x = float(np.interp(t, grid, v.rest))
            if READ_LOW <= x <= READ_HIGH:                               # H(z) needs the chain
                gains.append((v.plant.gp(v.code, x, v.cpt, t), v.plant.gi(v.code, x, v.rct, 1.0, t)))
    # C1: the loop with the taps frozen at the start, through the ramp
    worst = Worst(points=4000)
    for gp, gi in {(round(a, 3), round(b, 4)) for a, b in gains}:
        for df in dfs:
            worst.add(gp, df * gi)
    flagged = [c for c in cases if c.flags]
    notes += [f"{c.name()}: {c.flags[0]} (margin {c.margin:.2f} cells, phase error up to {c.phase_ps:.0f} ps)"
              for c in flagged]
    notes.append(f"largest phase error {worst_e:.1f} ps: {worst_at[0].name()}, {worst_at[2]} at {worst_at[1]:g} C")
    margins = [c.margin for c in cases if math.isfinite(c.margin)]
    out = {"ramp_lol_flags": float(len(flagged)), "ramp_cases": float(len(cases)),
           "ramp_phase_err_ps": worst_e, "ramp_margin_cells": min(margins, default=-math.inf),
           "ramp_left_out": float(len(left_out)),
           "ramp_bw_min_mhz": worst.bw_min, "ramp_bw_max_mhz": worst.bw_max,
           "ramp_peaking_max_db": worst.peaking, "ramp_gp_min": worst.gp_min, "ramp_gp_max": worst.gp_max,
           "ramp_gi_min": worst.gi_min, "ramp_gi_max": worst.gi_max, "ramp_unstable": float(worst.unstable)}
    return out, notes
