"""Measurements of the integral path: refcur driving the 24-cell chain (spice/chain.spice).

Fixture: an ideal 10 uA into a unit VBN device (nfet_01v8 W=2 L=2), ideal PFD-like pulses on
UP/UPB/DN/DNB (complementary pairs with the same 40 ps edges; the reset overlap is 200 ps, so a
phase error dT gives the leading signal high for 200 ps + dT and the lagging one for 200 ps, both
falling together), the chain preset by INIT (the deck also starts from the preset state with .ic,
so that the bias settles in the operating point). Cycles of 10 ns (the reference).
Decks:
  chain_held_up_RCT (RCT 0, 8, 15), chain_held_dn_8: UP (or DN) held from a preset at cell 4 (or 20).
  chain_train_small, chain_train_large: from a preset at cell 12, UP held for 21 ns so that the
    active pair settles (cell 12 past VDD/2 near 0.45 V, cell 13 near 1.35 V, as at lock after any net
    move of half a cell; straight from the preset one cell of the pair sits at its rail and takes
    no charge, which halves the gain in one direction); then 20 cycles of dT = 0 (small deck only),
    then for each width w: n cycles with UP leading by w, then n cycles with DN leading by w
    (n = 1000 ps / w, 2 to 20: the pair stays inside the 0.2 V where both of its cells take charge), each group after a 10 ns quiet gap. Position = sum over cells of
    (VDD - B)/VDD, read 2 ns before each group.
Figures and their rules:
  dt_ns, dt_dn_ns        held UP (DN) at RCT = 8: mean time between successive A crossings of VDD/2
                         of all cells, the first two skipped (goal about 18 ns).
  dt_tap_min_ns, dt_tap_max_ns   the same at RCT = 0 and RCT = 15 (goal ratio >= 3).
  train_gain_pW, train_gain_mW   moved/expected for UP (p) or DN (m) leading by W ps: position moved
                         over cycles * W / held dt (dt_ns for UP, dt_dn_ns for DN), signed so that
                         1 is right; measured whatever its value (negative or near 0 when dead).
  dead_zone_ps           the smallest tested width (5, 10, 20, 50, 100, 200, 500, 1000 ps) from which
                         on every tested width, both signs, has moved/expected within 0.5 to 1.5;
                         1e4 when even 1 ns fails (goal <= 20).
  dt_train_ratio_min, dt_train_ratio_max   pulse-train dt over held dt (1 / moved/expected) over the
                         widths 20 ps to 1 ns at or above dead_zone_ps, both signs (goal 0.85 to 1.15);
                         0 and 1e3 when no width passes (no pulse-train dt exists).
  dt_train_dead_widths   widths of 20 ps to 1 ns (both signs, 12 in all) that move the chain by less
                         than 5 % of expected; dt_train_gain_min/max: extremes of moved/expected there.
  inj_mv_per_cycle       |change of the summed B of the chain| per cycle over the 20 cycles of dT = 0,
                         from the settled pair (goal < 0.1).
  i_chain_ua             supply current of refcur and chain, UP and DN idle, in the quiet gap after the
                         settling hold (the 10 uA reference excluded); i_chain_held_ua during held UP.
  dt_up_over_dn          dt_ns / dt_dn_ns.
"""
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import ngs

N = 24
TR = 40e-12
T_REF = 10e-9
T_OVL = 200e-12
DT_PS = [5, 10, 20, 50, 100, 200, 500, 1000]
TRAIN_PS = [20, 50, 100, 200, 500, 1000]


def _pwl(name, edges, init):
    """edges: sorted (time, level) transitions of a 0/1 signal with TR edges."""
    pts, lvl = [(0.0, init)], init
    for t, v in edges:
        if v != lvl:
            pts += [(t, lvl), (t + TR, v)]
            lvl = v
    return f"V{name} {name} 0 PWL(" + " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in pts) + ")"


def _pfd(up, dn):
    return [_pwl("UP", up, 0), _pwl("UPB", [(t, 1 - v) for t, v in up], 1),
            _pwl("DN", dn, 0), _pwl("DNB", [(t, 1 - v) for t, v in dn], 1)]


def _fixture(rct, pre_k, t_init=20e-9):
    lines = [ngs.preamble(levels=["chain"]),
             "VDD VDDA 0 {vdd}", "VDDR VDDR 0 {vdd}", "IREF VDDR VBN 10u",
             "XMREF VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2"]
    lines += [f"VR{b} RCT{b} 0 {{{(rct >> b) & 1}*vdd}}" for b in range(4)]
    lines.append(f"VINIT INIT 0 PWL(0 {{vdd}} {t_init:.4e} {{vdd}} {t_init + 1e-10:.4e} 0)")
    lines += [f"VP{k} PRE{k} 0 {{{1 if k < pre_k else 0}*vdd}}" for k in range(N)]
    lines.append("XRC UP UPB DN DNB VBN RCT0 RCT1 RCT2 RCT3 UPX UPXB DNX DNXB VBF VBS VDDA 0 refcur")
    pre = " ".join(f"PRE{k}" for k in range(N))
    lines.append(f"XCH UPX UPXB DNX DNXB VBF VBS INIT {pre}\n+ " + " ".join(f"B{k}" for k in range(N))
                 + "\n+ " + " ".join(f"A{k}" for k in range(N)) + " VDDA 0 chain")
    lines.append(".ic " + " ".join(f"v(B{k})={{{0 if k < pre_k else 1}*vdd}} v(A{k})={{{1 if k < pre_k else 0}*vdd}}"
                                   for k in range(N)))
    return lines


def _run(name, lines, tstop, vectors, maxstep="0.1n"):
    folder = ngs.workdir()
    data = folder / f"{name}.dat"
    deck = lines + [".control", f"tran 0.01n {tstop:.4e} 0 {maxstep}",
                    f"wrdata {data} " + " ".join(vectors), "echo done = 1", ".endc", ".end"]
    ngs.run(name, "\n".join(deck), expect=["done"])
    return ngs.read_wrdata(data, len(vectors))


def _held(c, direction, rct):
    t0 = 25e-9
    pre_k = 4 if direction == "up" else 20
    lines = _fixture(rct, pre_k)
    lines += _pfd([(t0, 1)], []) if direction == "up" else _pfd([], [(t0, 1)])
    tstop = t0 + {0: 120e-9, 8: 170e-9, 15: 300e-9}[rct]
    t, v = _run(f"chain_held_{direction}_{rct}", lines, tstop,
                [f"v(A{k})" for k in range(N)] + ["i(VDD)"], maxstep="0.2n")
    crossings = []
    for k in range(N):
        a = v[k] > c["vdd"] / 2
        idx = [i for i in np.nonzero(a[1:] != a[:-1])[0] if t[i] > t0]
        crossings += [t[i] + (c["vdd"] / 2 - v[k][i]) / (v[k][i + 1] - v[k][i]) * (t[i + 1] - t[i]) for i in idx]
    crossings = np.sort(crossings)
    if len(crossings) < 5:
        raise ngs.BenchError(f"held {direction} RCT={rct}: only {len(crossings)} cells moved")
    dt = float(np.mean(np.diff(crossings)[2:]))
    i_held = float(-np.mean(v[N][(t > t0 + 20e-9)]))
    return dt, i_held


def _train(c, widths, tag, inj_cycles=0):
    """From a preset at cell 12, UP is held for 21 ns so that the active pair settles (cell 12 past
    VDD/2 near 0.45 V, cell 13 near 1.35 V: both cells inside their windows, as at lock after any net move
    of half a cell or more). Then inj_cycles cycles of dT = 0 and, for each width w, n cycles with UP
    leading by w followed by n cycles with DN leading by w (so the pair returns to where it was), each
    group after a quiet gap. Returns {(sign, w): (cycles, position moved, summed B moved)}, idle current."""
    pre_k = 12
    t_settle = 25e-9
    up, dn, marks, groups = [(t_settle, 1), (t_settle + 21e-9, 0)], [], [], []
    t = t_settle + 40e-9
    plan = ([(0, 0, inj_cycles)] if inj_cycles else []) + [
        (s, w, int(min(20, max(2, round(1000 / w))))) for w in widths for s in (+1, -1)]
    for s, w, cycles in plan:
        marks.append(t - 2e-9)
        for _ in range(cycles):
            lead, lag = (up, dn) if s > 0 else (dn, up)
            lead += [(t, 1), (t + w * 1e-12 + T_OVL, 0)]
            lag += [(t + w * 1e-12, 1), (t + w * 1e-12 + T_OVL, 0)]
            t += T_REF
        groups.append((s, w, cycles))
        t += 10e-9
    marks.append(t - 2e-9)
    lines = _fixture(8, pre_k) + _pfd(up, dn)
    tt, v = _run(f"chain_train_{tag}", lines, t, [f"v(B{k})" for k in range(N)] + ["i(VDD)"], maxstep="0.5n")
    vdd = c["vdd"]
    pos = [sum((vdd - np.interp(m, tt, v[k])) / vdd for k in range(N)) for m in marks]
    bsum = [sum(np.interp(m, tt, v[k]) for k in range(N)) for m in marks]
    moved = {(s, w): (cyc, pos[i + 1] - pos[i], bsum[i + 1] - bsum[i]) for i, (s, w, cyc) in enumerate(groups)}
    i_idle = float(-np.mean(v[N][(tt > t_settle + 28e-9) & (tt < t_settle + 38e-9)]))  # quiet, after the settling hold
    return moved, i_idle


def measure(c):
    results = {}
    # one ngspice at a time by default: the blocks bench already runs two groups at once
    with ThreadPoolExecutor(max_workers=int(os.environ.get("CHAIN_JOBS", "1"))) as pool:
        held = {job: pool.submit(_held, c, *job) for job in [("up", 8), ("dn", 8), ("up", 0), ("up", 15)]}
        trains = [pool.submit(_train, c, [5, 10, 20, 50], "small", inj_cycles=20),
                  pool.submit(_train, c, [100, 200, 500, 1000], "large")]
        held = {job: f.result() for job, f in held.items()}
        trains = [f.result() for f in trains]
    dt_up, i_held = held[("up", 8)]
    dt_dn, _ = held[("dn", 8)]
    results["dt_ns"] = dt_up * 1e9
    results["dt_dn_ns"] = dt_dn * 1e9
    results["dt_tap_min_ns"] = held[("up", 0)][0] * 1e9
    results["dt_tap_max_ns"] = held[("up", 15)][0] * 1e9
    moved = {**trains[0][0], **trains[1][0]}
    results["i_chain_ua"] = trains[0][1] * 1e6
    results["i_chain_held_ua"] = i_held * 1e6
    results["dt_up_over_dn"] = dt_up / dt_dn
    cycles0, _, dbsum0 = moved.pop((0, 0))
    results["inj_mv_per_cycle"] = abs(dbsum0) / cycles0 * 1e3
    gains = {}
    for (s, w), (cycles, dpos, _) in moved.items():
        expect = cycles * w * 1e-12 / (dt_up if s > 0 else dt_dn)  # positions the held rate would move
        gains[(s, w)] = s * dpos / expect  # moved/expected, measured whatever its value
        results[f"train_gain_{'p' if s > 0 else 'm'}{w}"] = gains[(s, w)]
    widths = sorted({w for _, w in gains})
    ok = {w: all(0.5 <= gains[(s, w)] <= 1.5 for s in (1, -1)) for w in widths}
    passing = [w for i, w in enumerate(widths) if all(ok[x] for x in widths[i:])]
    # no width passes: a dead zone above every tested width, printed as plainly failing
    results["dead_zone_ps"] = float(passing[0]) if passing else 1e4
    results["dt_train_dead_widths"] = float(sum(1 for s in (1, -1) for w in TRAIN_PS if gains[(s, w)] <= 0.05))
    results["dt_train_gain_min"] = min(gains[(s, w)] for s in (1, -1) for w in TRAIN_PS)
    results["dt_train_gain_max"] = max(gains[(s, w)] for s in (1, -1) for w in TRAIN_PS)
    span = [w for w in TRAIN_PS if passing and w >= passing[0]]
    if span:
        ratios = [1.0 / gains[(s, w)] for s in (1, -1) for w in span]
        results["dt_train_ratio_min"] = min(ratios)
        results["dt_train_ratio_max"] = max(ratios)
    else:  # nothing from 20 ps to 1 ns passes: no pulse-train dt exists; print a plainly failing pair
        results["dt_train_ratio_min"] = 0.0
        results["dt_train_ratio_max"] = 1e3
    return results


if __name__ == "__main__":
    for key, value in sorted(measure(ngs.corner()).items()):
        print(f"{key} = {value:.6g}")
