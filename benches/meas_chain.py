import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import ngs

N = 24
T_REF = 10e-9
EDGE = 40e-12
T_INIT = 20e-9
T0 = 25e-9                         # first FUP or REF edge
DT_NOM = 19e-9                     # nominal dt at RCT = 8: times the preset moves
SETTLE = 1.3                       # FUP after the preset, in DT_NOM: one handover, then 0.3 cell
RCT_STEPS = [0, 4, 8, 12, 15]
POSITION = 12.0                    # the blocks bench's gain position: mid-cell
WIDTHS_PS = [5, 10, 20, 50, 100, 200, 500, 1000]
STEP_FIT_PS = (20, 200)            # odd step: line through these widths, at w = 0
VM_CYCLES = 12                     # dT = 0 after FUP: VM's 30 ns settles to 2 %
ZERO_CYCLES = 4                    # dT = 0 groups before and after the trains
OFFSET_STOPS = 18                  # review: 9 up, 9 down, dt/8 each


def cycles(w_ps):
    """Cycles of each +w or -w group: at least 20 ps of odd charge a group."""
    return 4 if w_ps <= 20 else 2 if w_ps <= 200 else 1


def dt_est(rct):
    """Rough dt at a tap (8 % steps), only to time the decks' segments."""
    return DT_NOM * 1.088 ** (rct - 8)


def _src(name, pts, vdd):
    return f"V{name} {name} 0 PWL(" + " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in pts) + ")"


def _pulses(rises, high):
    pts = [(0.0, 0)]
    for t in rises:
        pts += [(t, 0), (t + EDGE, 1), (t + high, 1), (t + high + EDGE, 0)]
    return pts


def _fixture(c, pre_k, ref_rises, fb_rises, rct=8, fup=None):
    """rct: a tap, or [(time, tap)] steps. fup: (start, stop) of FUP or None."""
    vdd = c["vdd"]
    kit = Path(ngs.env("PDK_ROOT")) / ngs.KIT_CELLS
    lines = [ngs.preamble(levels=["chain", "intpath"]), f'.include "{kit}"',
             "VDD VDDA 0 {vdd}", "VDDD VDDD 0 {vdd}", "VDDR VDDR 0 {vdd}",
             "IREF VDDR VBN 10u",                                            # ideal VBN
             "XMREF VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2"]            # unit diode
    steps = [(0.0, rct)] if isinstance(rct, int) else rct
    for b in range(4):
        pts = [(0.0, (steps[0][1] >> b) & 1)]
        for t, k in steps[1:]:
            pts += [(t, pts[-1][1]), (t + EDGE, (k >> b) & 1)]
        lines.append(_src(f"R{b}", pts, vdd).replace(f"VR{b} R{b}", f"VR{b} RCT{b}"))
    lines.append(f"VINIT INIT 0 PWL(0 {{vdd}} {T_INIT:.4e} {{vdd}} {T_INIT + 1e-10:.4e} 0)")
    lines += [f"VP{k} PRE{k} 0 {{{1 if k < pre_k else 0}*vdd}}" for k in range(N)]
    for name, rises in (("REFS", ref_rises), ("FBS", fb_rises)):           # complements
        pts = [(t, 1 - v) for t, v in _pulses(rises, T_REF / 2)]
        lines.append(_src(name, pts, vdd))
    lines += ["XIR REFS 0 0 VDDD VDDD REF sky130_fd_sc_hd__inv_2",             # REF's driver
              "XIF FBS 0 0 VDDD VDDD FB sky130_fd_sc_hd__inv_2"]
    fpts = [(0.0, 0)] + ([(fup[0], 0), (fup[0] + EDGE, 1), (fup[1], 1), (fup[1] + EDGE, 0)] if fup else [])
    lines += [_src("FUP", fpts, vdd), "VHOLD HOLD 0 0",
              "VLOCK LOCK 0 0",                                              # slip flop clear
              "XP REF FB INIT HOLD FUP LOCK UP UPB DN DNB VDDD 0 pfd",
              "CLU UP 0 20f", "CLUB UPB 0 20f", "CLD DN 0 20f", "CLDB DNB 0 20f"]   # pump's gates
    pre = " ".join(f"PRE{k}" for k in range(N))
    lines.append(f"XI UP UPB DN DNB VBN RCT0 RCT1 RCT2 RCT3 INIT {pre}\n+ " + " ".join(f"B{k}" for k in range(N))
                 + "\n+ " + " ".join(f"A{k}" for k in range(N)) + " VDDA 0 intpath")
    lines.append(".ic " + " ".join(f"v(B{k})={(0.222 if k < pre_k else 0.778) * vdd:.4f}" for k in range(N)))
    return lines


def _run(name, lines, tstop, vectors, maxstep):
    data = ngs.workdir() / f"{name}.dat"
    deck = lines + [".options klu", ".control", "set num_threads=1", f"tran 5p {tstop:.4e} 0 {maxstep}",
                    f"wrdata {data} " + " ".join(vectors), "echo done = 1", ".endc", ".end"]
    ngs.run(name, "\n".join(deck), expect=["done"])
    return ngs.read_wrdata(data, len(vectors))


def _crossings(t, a, level, after):
    """Times where a crosses level, interpolated, after a given time."""
    hi = a > level
    idx = [i for i in np.nonzero(hi[1:] != hi[:-1])[0] if t[i] > after]
    return [t[i] + (level - a[i]) / (a[i + 1] - a[i]) * (t[i + 1] - t[i]) for i in idx]


def held_intervals(cross, bounds, first_short=True):
    """Mean interval between successive crossings inside each segment [bounds[i], bounds[i+1]];
    the first segment's first interval (after the preset) left out."""
    cross = np.sort(np.asarray(cross, dtype=float))
    out = []
    for i in range(len(bounds) - 1):
        inside = cross[(cross > bounds[i]) & (cross < bounds[i + 1])]
        gaps = np.diff(inside)[1 if (i == 0 and first_short) else 0:]
        if len(gaps) < 1 or not np.all(np.isfinite(gaps)) or np.any(gaps <= 0):
            raise ngs.BenchError(f"held segment {i}: fewer than two crossings")
        out.append(float(np.mean(gaps)))
    return out


def _held_up(c):
    steps, t = [], T0
    for k in RCT_STEPS:
        steps.append((t, k))
        t += 3.6 * dt_est(k)
    tstop = t
    lines = _fixture(c, 1, [], [], rct=[(0.0, RCT_STEPS[0])] + steps[1:], fup=(T0, tstop))
    tt, v = _run("chain_held_up", lines, tstop, [f"v(A{k})" for k in range(N)], "0.2n")
    cross = sum((_crossings(tt, v[k], c["vdd"] / 2, T0) for k in range(N)), [])
    dts = held_intervals(cross, [s for s, _ in steps] + [tstop])
    return dict(zip(RCT_STEPS, dts))


def _held_dn(c):
    lines = _fixture(c, 20, [], [T0])
    tstop = T0 + 4.6 * dt_est(8)
    tt, v = _run("chain_held_dn", lines, tstop, [f"v(A{k})" for k in range(N)] + ["i(VDD)"], "0.2n")
    cross = sum((_crossings(tt, v[k], c["vdd"] / 2, T0) for k in range(N)), [])
    if len(cross) < 3:
        raise ngs.BenchError(f"held DN: only {len(cross)} cells moved")
    idle = (tt > T_INIT + 3e-9) & (tt < T0 - 0.5e-9)
    return held_intervals(cross, [T0, tstop])[0], float(-np.mean(v[N][idle]))


def schedule(groups, t):
    """groups: [(dT in s, cycles[, recovery])], dT > 0 with REF leading (UP), then `recovery`
    cycles of dT = 0 inside the same group; REF and FB rises, group marks 1 ns before each group's
    first edge (and after the last), end time."""
    ref, fb, marks = [], [], []
    for dtp, n, *rest in groups:
        marks.append(t - 1e-9)
        for k in range(n + (rest[0] if rest else 0)):
            d = dtp if k < n else 0.0
            ref.append(t + max(0.0, -d))
            fb.append(t + max(0.0, d))
            t += T_REF
    marks.append(t - 1e-9)
    return ref, fb, marks, t


def train_groups(widths_ps):
    """+w, -w, -w, +w for each width (a drifting offset cancels in the odd part), between dT = 0
    groups; each group ends with one dT = 0 cycle that takes its own slow tail, so no group reads
    the tail of the one before."""
    groups = [(0.0, ZERO_CYCLES)]
    for w in widths_ps:
        n = cycles(w)
        groups += [(s * w * 1e-12, n, 1) for s in (+1, -1, -1, +1)]
    return groups + [(0.0, ZERO_CYCLES)]


def levels(tt, v, t_at):
    """Position and VHI - VLO at a time. Each cell counts (VHI - B)/(VHI - VLO), clipped to 0..1."""
    lo, hi = np.interp(t_at, tt, v[N]), np.interp(t_at, tt, v[N + 1])
    b = np.array([np.interp(t_at, tt, v[k]) for k in range(N)])
    return float(np.clip((hi - b) / (hi - lo), 0.0, 1.0).sum()), hi - lo


def odd_even(groups, positions):
    """Per width: the odd and even response (cells a cycle) of its +w and -w groups, from the
    position before each group and after the last. {w_ps: (odd, even)}, and the dT = 0 rates."""
    if len(positions) != len(groups) + 1 or not np.all(np.isfinite(positions)):
        raise ngs.BenchError(f"{len(groups)} groups but {len(positions)} positions, or a position missing")
    sums, zeros = {}, []
    for (dtp, n, *rest), a, b in zip(groups, positions[:-1], positions[1:]):
        if n < 1:
            raise ngs.BenchError(f"a group of {n} cycles")
        if dtp == 0.0:
            zeros.append((b - a) / n)
            continue
        w = round(abs(dtp) * 1e12, 3)
        s = sums.setdefault(w, {+1: [0.0, 0, 0], -1: [0.0, 0, 0]})[1 if dtp > 0 else -1]
        s[0] += b - a
        s[1] += n
        s[2] += rest[0] if rest else 0
    if not zeros:
        raise ngs.BenchError("no dT = 0 group")
    rate0 = float(np.mean(zeros))
    out = {}
    for w, s in sums.items():
        if s[+1][1:] != s[-1][1:] or s[+1][1] == 0:
            raise ngs.BenchError(f"width {w} ps: {s[+1][1:]} cycles leading and {s[-1][1:]} lagging")
        up, dn = ((x[0] - x[2] * rate0) / x[1] for x in (s[+1], s[-1]))   # recovery cycles' offset off
        out[w] = ((up - dn) / 2, (up + dn) / 2)
    return out, zeros


def gain_figures(odd, dt_up_ns, fit_ps=STEP_FIT_PS):
    """Gains (odd response over the held-UP rate, 1.0 = as held UP) and the odd step: the line
    through the odd response in ps of UP time at widths fit_ps[0] .. fit_ps[1], at w = 0."""
    if not (dt_up_ns > 0 and math.isfinite(dt_up_ns)):
        raise ngs.BenchError(f"held-UP dt {dt_up_ns} ns")
    resp = {w: o * dt_up_ns * 1e3 for w, (o, _) in odd.items()}          # ps of UP time a cycle
    out = {f"chain_gain_w{w:g}": r / w for w, r in sorted(resp.items())}
    ws = sorted(w for w in resp if fit_ps[0] <= w <= fit_ps[1])
    if len(ws) < 2:
        raise ngs.BenchError(f"odd step: {len(ws)} widths between {fit_ps[0]} and {fit_ps[1]} ps")
    slope, step = np.polyfit(ws, [resp[w] for w in ws], 1)
    out["chain_odd_step_ps"] = float(step)
    out["chain_odd_slope"] = float(slope)
    return out


def preset_move(position, rct=8):
    """Preset and FUP that put the chain at a position (cells of charge): a preset moves the count
    at half rate until its first handover, so FUP lasts (position - preset + 0.5) dt, at least
    1.1 dt (past that handover)."""
    if not 0.6 <= position <= N - 0.5:
        raise ngs.BenchError(f"position {position}: the trains need 0.6 to {N - 0.5} cells")
    pre_k = int(math.floor(position - 0.6))
    return pre_k, (T0, T0 + (position - pre_k + 0.5) * dt_est(rct))


def interleaved(c, position, widths_ps=WIDTHS_PS, rct=8, name="chain_gain"):
    """Interleaved +-w trains at one position (cells of charge): preset, FUP through one
    handover to the position, VM_CYCLES of dT = 0, then the trains. Returns the deck's raw
    responses: {"odd": {w: (odd, even)}, "zeros": rates, ...}."""
    pre_k, t_fup = preset_move(position, rct)
    groups = [(0.0, VM_CYCLES)] + train_groups(widths_ps)
    ref, fb, marks, tstop = schedule(groups, t_fup[1] + 12e-9)
    lines = _fixture(c, pre_k, ref, fb, rct=rct, fup=t_fup)
    vec = [f"v(B{k})" for k in range(N)] + ["v(xi.VLO)", "v(xi.VHI)", "v(xi.xrefcur.VM)", "v(UP)"]
    tt, v = _run(name, lines, tstop, vec, "0.5n")
    read = [levels(tt, v, m) for m in marks]
    pos = [p for p, _ in read]
    odd, zeros = odd_even(groups[1:], pos[1:])
    vm_rest = float(np.interp(T0 - 1e-9, tt, v[N + 2]))      # before FUP
    dv = float(np.median([d for _, d in read]))
    widths = []
    for m in (marks[1], marks[-2]):               # UP in the dT = 0 groups: the reset overlap
        w = (tt >= m) & (tt < m + ZERO_CYCLES * T_REF)
        up = _crossings(tt[w], v[N + 3][w], c["vdd"] / 2, m)
        widths += [b - a for a, b in zip(up[::2], up[1::2])]
    if not widths:
        raise ngs.BenchError(f"{name}: no UP pulse in the dT = 0 cycles")
    rails = (float(np.interp(marks[1], tt, v[N])), float(np.interp(marks[1], tt, v[N + 1])))
    vm_start = float(np.interp(marks[1], tt, v[N + 2]))         # the trains' start
    return {"odd": odd, "zeros": zeros, "position": pos[1], "vm_mv": 1e3 * abs(vm_start - vm_rest),
            "dv_cell": dv, "overlap_ps": 1e12 * float(np.mean(widths)), "rails": rails}


def gain_curve(c, position, widths_ps=WIDTHS_PS, dt_up_ns=None, rct=8, name="chain_gain"):
    """The chain's g(dt) at one position: chain_gain_wW for each width, chain_odd_step_ps and
    chain_odd_slope. dt_up_ns: held-UP dt at this tap, measured here when not given."""
    if dt_up_ns is None:
        dt_up_ns = _held_up_at(c, rct) * 1e9
    raw = interleaved(c, position, widths_ps, rct, name)
    out = gain_figures(raw["odd"], dt_up_ns)
    out["chain_gain_position"] = raw["position"]
    out["chain_vm_settle_mv"] = raw["vm_mv"]
    return out


def _held_up_at(c, rct):
    tstop = T0 + 3.6 * dt_est(rct)
    lines = _fixture(c, 1, [], [], rct=rct, fup=(T0, tstop))
    tt, v = _run(f"chain_held_up_rct{rct}", lines, tstop, [f"v(A{k})" for k in range(N)], "0.2n")
    return held_intervals(sum((_crossings(tt, v[k], c["vdd"] / 2, T0) for k in range(N)), []), [T0, tstop])[0]


def offset_stops(c, p=12.3):
    """Review: OFFSET_STOPS stops of 2 cycles at dT = 0 from position p, each followed by one cycle
    with REF (the first half) or FB (the second) leading by dt/8; returns each stop's cells moved a
    cycle, and VBF's and VBS's largest peak-to-peak within one dT = 0 cycle."""
    pre_k, t_fup = preset_move(p)
    start = t_fup[1] + 12e-9
    groups = []
    for s in [+1] * (OFFSET_STOPS // 2) + [-1] * (OFFSET_STOPS // 2):
        groups += [(0.0, 2), (s * DT_NOM / 8, 1)]
    ref, fb, marks, tstop = schedule(groups, start)
    lines = _fixture(c, pre_k, ref, fb, fup=t_fup)
    vec = [f"v(B{k})" for k in range(N)] + ["v(xi.VLO)", "v(xi.VHI)", "v(xi.xrefcur.VBF)", "v(xi.xrefcur.VBS)"]
    tt, v = _run("chain_offset", lines, tstop, vec, "0.5n")
    rates, kf, ks = [], [], []
    for i, (dtp, n) in enumerate(groups):
        if dtp != 0.0:
            continue
        s0, _ = levels(tt, v, marks[i])
        s1, _ = levels(tt, v, marks[i + 1])
        rates.append((s1 - s0) / n)
        for k in range(n):
            a = marks[i] + 1e-9 + k * T_REF
            w = (tt >= a) & (tt < a + T_REF)
            kf.append(np.ptp(v[N + 2][w]))
            ks.append(np.ptp(v[N + 3][w]))
    return rates, max(kf), max(ks)


def measure(c):
    """The blocks bench's chain group: held UP at five taps, held DN, g(dt) at POSITION."""
    with ThreadPoolExecutor(max_workers=int(os.environ.get("SIELTO_JOBS", "2"))) as pool:
        f_gain = pool.submit(interleaved, c, POSITION)
        f_up = pool.submit(_held_up, c)
        f_dn = pool.submit(_held_dn, c)
        held = f_up.result()
        dt_dn, i_idle = f_dn.result()
        raw = f_gain.result()
    return figures(held, dt_dn, i_idle, raw)


def figures(held, dt_dn, i_idle, raw):
    """The chain group's figures from its decks' results (held: {tap: dt in s})."""
    dt_up = held[8]
    r = {f"dt_rct{k}_ns": dt * 1e9 for k, dt in held.items()}
    r["dt_ns"], r["dt_dn_ns"] = dt_up * 1e9, dt_dn * 1e9
    r["dt_tap_min_ns"], r["dt_tap_max_ns"] = held[0] * 1e9, held[15] * 1e9
    r["dt_up_over_dn"] = dt_up / dt_dn
    r["i_chain_ua"] = i_idle * 1e6
    r.update(gain_figures(raw["odd"], dt_up * 1e9))
    r["chain_gain_position"] = raw["position"]
    r["chain_vm_settle_mv"] = raw["vm_mv"]
    r["pfd_overlap_ps"] = raw["overlap_ps"]
    r["b_passed_v"], r["b_resting_v"] = raw["rails"]
    r[f"dv_cell_p{POSITION:g}_v"] = raw["dv_cell"]
    # dT = 0 drift, and the per-sign gains the model's ramp reads (rate at dT = 0 taken off)
    r["inj_mv_per_cycle"] = 1e3 * raw["dv_cell"] * max(abs(z) for z in raw["zeros"])
    rate0 = float(np.mean(raw["zeros"]))
    for w, (odd, even) in raw["odd"].items():
        r[f"train_gain_p{w:g}"] = (even + odd - rate0) * dt_up / (w * 1e-12)
        r[f"train_gain_m{w:g}"] = -(even - odd - rate0) * dt_dn / (w * 1e-12)
    ok = {w: all(0.5 <= r[f"train_gain_{s}{w:g}"] <= 1.5 for s in "pm") for w in sorted(raw["odd"])}
    ws = sorted(ok)
    passing = [w for i, w in enumerate(ws) if all(ok[x] for x in ws[i:])]
    r["dead_zone_ps"] = float(passing[0]) if passing else 1e4
    return r


if __name__ == "__main__":
    for key, value in sorted(measure(ngs.corner()).items()):
        print(f"{key} = {value:.6g}")
