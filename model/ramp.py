"""The temperature ramp at one corner: -40 to 125 C at 10 C/ms and back (specification; R11, C1).

Cases: every ratio; starting at -40 C (heat, then cool) and at 125 C (cool, then heat); every part
whose process lies between this corner and another (curves.blend, 0 to 1 of the way: every curve
and figure interpolated geometrically, as the tap table assumes) and whose band search at the start
lands on an edge of the landing window (read position 6 or 18); the corner itself; the corner's
ring scaled in speed so that it lands on either edge in its own code (a ring's wiring load scales
f, Kp and Ko alike, and within the box few parts reach an edge); taps calibrated at the start and
frozen; the pump and chain bias drifting either way (plant.py); the chain's drift at zero error
either sign.

Two time scales. The lock detector sees the chain's position once a window (64 CLK_CTRL cycles,
256 reference cycles, 0.0256 C): the loop's own settling (tens of cycles) is far shorter, so the
position is the rest position x*(T) of the code at that temperature, and a window reads from
x*(T) at its start to x*(T) at its end. The phase error comes from the cycle model (cycle.py),
run for BURST cycles from x*(T) at every STEP_C of the ramp with the curves, gains and drift at
that temperature and the ramp's own motion of x* added as a drift; the last JUDGE cycles count.
"""
import math

import numpy as np

from curves import NPOS, blend
from cycle import CycleModel, train_gain
from loop import response, stable
from logic import CAL_RCT, LockDetector, band_search, calibrate, read_position
from plant import T_HOLD_NS, Plant
from trim import RATIOS

T_LOW, T_HIGH = -40.0, 125.0
RATE_C_PER_MS = 10.0
WINDOW_NS = 256 * 10.0
STEP_C = 15.0
BURST, JUDGE = 512, 256
EDGES = (5.51, 18.49)                     # read as 6 and 18: the landing window's edges


def _temps():
    """Window temperatures of one leg (T_LOW to T_HIGH), one a window."""
    per_window = RATE_C_PER_MS * WINDOW_NS * 1e-6
    return np.arange(T_LOW, T_HIGH + per_window / 2, per_window)


def edge_parts(curves, others, n, start):
    """(part, speed scale, label): parts inside the process box (blends w = 0..1 from this corner
    toward each other corner) whose band search at ratio N and the start temperature lands on an
    edge of the landing window; the corner itself; the corner's ring scaled to each edge."""
    f = n * 100.0
    found = []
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
    # the corner itself, and its ring scaled in speed to land on each edge in its own code (a
    # ring's wiring load scales f, Kp and Ko alike, so Kp/f and Ko/f stay the corner's)
    found.append((curves, 1.0, "corner"))
    code = band_search(Plant(curves), n, start).band
    for edge in EDGES:
        found.append((curves, f / curves.f_mhz(code, edge, start), f"scaled to edge {edge:g}"))
    return found


class Case:
    def __init__(self, part, scale, label, drift_sign, n, start, inj_sign, table):
        self.n, self.start, self.label, self.inj_sign = n, start, label, inj_sign
        self.curves, self.scale = part, scale
        self.plant = plant = Plant(part, drift_sign=drift_sign)
        self.land = band_search(plant, n, start, self.scale)
        self.cal = calibrate(plant.dt_ns(CAL_RCT, start), plant.dt_ns(table.cal_rct_slow, start))
        self.failed = self.land.fail or self.cal.fail
        self.code = self.land.band
        self.cpt = table.cpt(n - 4, self.cal.slow, self.cal.moved, self.land.band, self.land.pos)
        self.rct = table.rct(n - 4, self.cal.slow, self.cal.moved, self.land.band, self.land.pos)


def _rest_grid(curves, code, scale, f_mhz, temps):
    out = np.empty(len(temps))
    for j, t in enumerate(temps):
        f = curves.row(code, t) * scale
        out[j] = np.interp(math.log(f_mhz), np.log(f), np.arange(NPOS))   # held at the ends
        if f_mhz <= f[0]:
            out[j] = 0.0
        elif f_mhz >= f[-1]:
            out[j] = NPOS - 1.0
    return out


def ramp_rows(curves, table, others):
    """ramp_lol_flags, ramp_phase_err_ps and diagnostics at one corner; others: the other corners'
    curves, which set the directions of process for the parts at the window's edges."""
    fig = curves.figures
    vdd = curves.vdd
    drift_cells = fig["inj_mv_per_cycle"] * 1e-3 / vdd          # chain drift at zero error, cells a cycle
    gain_up, gain_dn = train_gain(fig, +1), train_gain(fig, -1)
    t_off = fig.get("cp_offset_ps", 0.0) / 1000.0
    grid = np.arange(T_LOW, T_HIGH + 0.01, 1.0)
    leg = _temps()
    bursts = np.arange(T_LOW, T_HIGH + 0.01, STEP_C)
    flags, cases, worst_e = 0, 0, 0.0
    pos_lo, pos_hi, gains = NPOS, 0.0, []
    notes = []
    parts = {(r + 4, start): edge_parts(curves, others, r + 4, start) for r in RATIOS for start in (T_LOW, T_HIGH)}
    for sign in (+1.0, -1.0):
        group = []
        for (n, start), found in parts.items():
            for part, scale, label in found:
                for inj in (+1.0, -1.0):
                        case = Case(part, scale, label, sign, n, start, inj, table)
                        cases += 1
                        if case.failed:
                            flags += 1
                            notes.append(f"N={n} from {start:g} C, {label} ({part.corner}): band search or calibration failed")
                            continue
                        group.append(case)
        # the lock detector, window by window, for every case of this bias sign
        for case in group:
            rest = _rest_grid(case.curves, case.code, case.scale, case.n * 100.0, grid)
            path = leg if case.start == T_LOW else leg[::-1]
            path = np.concatenate([path, path[::-1][1:]])
            x = np.interp(path, grid, rest)
            pos_lo, pos_hi = min(pos_lo, x.min()), max(pos_hi, x.max())
            ld = LockDetector()
            reads = [read_position(v) for v in x]
            lol = False
            for a, b in zip(reads, reads[1:]):
                _, lol = ld.window(min(a, b), max(a, b))
                if lol:
                    break
            case.rest = rest
            case.flagged = lol or not ld.lock
            if case.flagged:
                flags += 1
                notes.append(f"N={case.n} from {case.start:g} C, {case.label} ({case.curves.corner}), bias {sign:+g}: "
                             f"{'LOL' if lol else 'no LOCK'}, position {x.min():.1f} to {x.max():.1f}")
        # phase error: cycle-model bursts at every STEP_C, both directions of travel
        for t in bursts:
            for direction in (+1.0, -1.0):
                # cases still tracking here: a rest position at a chain end has raised LOL already
                live = [cs for cs in group if 0.5 <= np.interp(t, grid, cs.rest) <= NPOS - 1.5]
                if not live:
                    continue
                f = [cs.curves.row(cs.code, t) * cs.scale for cs in live]
                kp = [cs.curves.kp_row(cs.code) for cs in live]
                slope = np.array([np.interp(t, grid, np.gradient(cs.rest, grid)) for cs in live])
                ramp = direction * slope * RATE_C_PER_MS * 1e-5     # cells a reference cycle (10 ns)
                model = CycleModel(f, kp, [cs.n for cs in live],
                                   [cs.plant.icp_over_cp(cs.cpt, t) for cs in live],
                                   [cs.plant.dt_ns(cs.rct, t) for cs in live], gain_up, gain_dn,
                                   t_hold_ns=T_HOLD_NS, pump_offset_ns=t_off,
                                   drift_cells=np.array([cs.inj_sign for cs in live]) * drift_cells - ramp)
                e, xs = model.run(np.zeros(BURST), model.rest(np.array([cs.n * 100.0 for cs in live])), keep_x=True)
                judged = np.abs(e[-JUDGE:]) * 1000.0
                worst_e = max(worst_e, float(np.nanmax(judged)))
                ends = (np.floor(xs[-JUDGE:] + 0.5) <= 0) | (np.floor(xs[-JUDGE:] + 0.5) >= NPOS - 1)
                for k in np.nonzero(ends.any(axis=0))[0]:
                    if not getattr(live[k], "flagged", False):
                        live[k].flagged = True
                        flags += 1
                        notes.append(f"N={live[k].n} from {live[k].start:g} C, {live[k].label}, at {t:g} C: "
                                     "the chain reaches its end in the cycle model")
                for cs in live:
                    band, x = cs.code, float(np.interp(t, grid, cs.rest))
                    gains.append((cs.plant.gp(band, x, cs.cpt, t), cs.plant.gi(band, x, cs.rct, 1.0, t)))
    g = np.array(gains) if gains else np.full((1, 2), math.nan)
    # C1: the loop's bandwidth and peaking with the taps frozen at the start, through the ramp
    bws, peak, unstable = [], 0.0, 0
    for gp, gi in {(round(a, 3), round(b, 4)) for a, b in gains}:
        if not stable(gp, gi):
            unstable += 1
            continue
        resp = response(gp, gi, points=4000)
        bws.append(resp.bandwidth_mhz)
        peak = max(peak, resp.peaking_db)
    out = {"ramp_lol_flags": float(flags), "ramp_phase_err_ps": worst_e, "ramp_cases": float(cases),
           "ramp_pos_min": float(pos_lo), "ramp_pos_max": float(pos_hi),
           "ramp_gp_min": float(g[:, 0].min()), "ramp_gp_max": float(g[:, 0].max()),
           "ramp_gi_min": float(g[:, 1].min()), "ramp_gi_max": float(g[:, 1].max()),
           "ramp_bw_min_mhz": min(bws, default=math.nan), "ramp_bw_max_mhz": max(bws, default=math.nan),
           "ramp_peaking_max_db": peak, "ramp_unstable": float(unstable)}
    return out, notes
