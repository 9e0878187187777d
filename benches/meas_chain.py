"""Measurements of the integral path: intpath (refcur and the 24-cell chain) behind the real pfd.

Fixture: an ideal 10 uA into a unit VBN device (nfet_01v8 W=2 L=2); REF and FB from pulse sources,
each through a kit inverter (sky130_fd_sc_hd__inv_2), into the pfd; UP, UPB, DN, DNB carry 20 fF
each for the pump's gates and wire; the chain is preset by INIT (and starts from the preset levels
with .ic). Cycles of 10 ns. Position p: p ones in A, the active pair is cells p-1 (below VDD/2) and
p. A deck for position p presets p-1 cells passed and holds FUP for 1.3 nominal dt, which takes the
pair through one handover to about a third of the way into its cell (the pair then sits inside its
window, as at lock). KLU: these decks run no .noise.
Decks:
  chain_held_up   FUP from a preset at cell 1, RCT stepped 0, 4, 8, 12, 15 (about 3.6 cells each).
  chain_held_dn   REF stopped, one FB edge: DN held from a preset at cell 20 (RCT = 8); the idle
                  supply current before the edge.
  chain_train_pP  position P (1, 6, 12, 18, 23): 4 cycles of dT = 0, then for each width w (20, 200,
                  1000 ps; at 12 also 5, 10, 50, 100, 500) n cycles with REF leading by w (UP)
                  and n with FB leading by w (DN), n = 6 at 20 ps and less, 1 at 500 ps and more.
  chain_offset    from position 12: 18 stops of 2 cycles at dT = 0, each followed by one cycle with
                  REF (9 stops) or FB (9 stops) leading by dt/8: 8 stops inside a cell and a
                  handover, up and then down.
Figures and their rules: the position is the sum over cells of (VHI - B)/(VHI - VLO), each term
clipped to 0..1, read 1 ns before a group's first REF edge (dV_cell = VHI - VLO, from the rails in
the same deck); the summed B of the active pair moves by -dV_cell for each cell moved.
  dt_rctK_ns            held UP: mean time between successive A crossings of VDD/2 inside the
                        segment at RCT = K (intervals that straddle a tap change are left out).
  dt_ns, dt_dn_ns       held UP and DN at RCT = 8; dt_tap_min_ns, dt_tap_max_ns at RCT 0 and 15.
  inj_mv_per_cycle      largest |change of the active pair's summed B| per cycle over the dT = 0
                        groups and stops (UP and DN pulsing together through the overlap).
  chain_offset_ps       at each dT = 0 stop: the input phase difference that nulls the chain's net
                        charge, -(cells moved per cycle) * dt; min and max over the stops
                        (chain_offset_min_ps, chain_offset_max_ps).
  train gain            cells moved per cycle at dT = s*w, less the dT = 0 rate of the same deck,
                        over s*w/dt (dt_ns for UP, dt_dn_ns for DN); the dT = 0 rate is the chain
                        offset, which has its own figures. dt_train_ratio = 1/gain, min and max
                        over widths 20 ps to 1 ns, both signs, all positions, and per position
                        (dt_train_ratio_min_pP); dt_train_gain_raw_min/max without the subtraction.
  dead_zone_ps          at position 12: the smallest tested width (5 ps to 1 ns) from which every
                        tested width, both signs, has gain within 0.5 to 1.5; 1e4 when none.
  vbf_kick_mv, vbs_kick_mv   largest peak-to-peak of VBF, VBS within one dT = 0 cycle.
  pfd_overlap_ps        UP's width (VDD/2 to VDD/2) in the dT = 0 cycles (the reset overlap), mean.
  i_chain_ua            refcur and chain supply, UP and DN idle (the 10 uA reference excluded).
  b_passed_v, b_resting_v    the rails VLO and VHI that hold passed and resting cells (B's range).
"""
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
DT_NOM = 19e-9                     # nominal dt at RCT = 8, for the settle and the offset moves
SETTLE = 1.3                       # FUP after the preset, in DT_NOM: one handover, then 0.3 cell
RCT_STEPS = [0, 4, 8, 12, 15]
POSITIONS = [1, 6, 12, 18, 23]
WIDTHS_P12 = [5, 10, 20, 50, 100, 200, 500, 1000]
WIDTHS = [20, 200, 1000]
TRAIN_SPAN = (20, 1000)
CYCLES = {5: 6, 10: 6, 20: 6, 50: 3, 100: 2, 200: 2, 500: 1, 1000: 1}


def dt_est(rct):
    """Rough dt at a tap (8 % steps), only to time the held deck's segments."""
    return DT_NOM * 1.088 ** (rct - 8)


def _src(name, pts, vdd):
    return f"V{name} {name} 0 PWL(" + " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in pts) + ")"


def _pulses(rises, high, init_low=True):
    """0/1 points of a clock with the given rising edges, high for `high` seconds."""
    pts = [(0.0, 0)]
    for t in rises:
        pts += [(t, 0), (t + EDGE, 1), (t + high, 1), (t + high + EDGE, 0)]
    return pts


def _fixture(c, pre_k, ref_rises, fb_rises, rct=8, fup=None):
    """rct: a number, or [(time, code)] steps. fup: (start, stop) of FUP or None."""
    vdd = c["vdd"]
    kit = Path(ngs.env("PDK_ROOT")) / ngs.KIT_CELLS
    lines = [ngs.preamble(levels=["chain", "intpath"]), f'.include "{kit}"',
             "VDD VDDA 0 {vdd}", "VDDD VDDD 0 {vdd}", "VDDR VDDR 0 {vdd}", "IREF VDDR VBN 10u",
             "XMREF VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2"]
    steps = [(0.0, rct)] if isinstance(rct, int) else rct
    for b in range(4):
        pts = [(0.0, (steps[0][1] >> b) & 1)]
        for t, k in steps[1:]:
            pts += [(t, pts[-1][1]), (t + EDGE, (k >> b) & 1)]
        lines.append(_src(f"R{b}", pts, vdd).replace(f"VR{b} R{b}", f"VR{b} RCT{b}"))
    lines.append(f"VINIT INIT 0 PWL(0 {{vdd}} {T_INIT:.4e} {{vdd}} {T_INIT + 1e-10:.4e} 0)")
    lines += [f"VP{k} PRE{k} 0 {{{1 if k < pre_k else 0}*vdd}}" for k in range(N)]
    # REF and FB through kit inverters: the sources carry the complement
    for name, rises in (("REFS", ref_rises), ("FBS", fb_rises)):
        pts = [(t, 1 - v) for t, v in _pulses(rises, T_REF / 2)]
        lines.append(_src(name, pts, vdd))
    lines += ["XIR REFS 0 0 VDDD VDDD REF sky130_fd_sc_hd__inv_2",
              "XIF FBS 0 0 VDDD VDDD FB sky130_fd_sc_hd__inv_2"]
    fpts = [(0.0, 0)] + ([(fup[0], 0), (fup[0] + EDGE, 1), (fup[1], 1), (fup[1] + EDGE, 0)] if fup else [])
    lines += [_src("FUP", fpts, vdd), "VHOLD HOLD 0 0",
              "VLOCK LOCK 0 0",   # the logic's LOCK not simulated: slip flop held clear
              "XP REF FB INIT HOLD FUP LOCK UP UPB DN DNB VDDD 0 pfd",
              "CLU UP 0 20f", "CLUB UPB 0 20f", "CLD DN 0 20f", "CLDB DNB 0 20f"]
    pre = " ".join(f"PRE{k}" for k in range(N))
    lines.append(f"XI UP UPB DN DNB VBN RCT0 RCT1 RCT2 RCT3 INIT {pre}\n+ " + " ".join(f"B{k}" for k in range(N))
                 + "\n+ " + " ".join(f"A{k}" for k in range(N)) + " VDDA 0 intpath")
    lines.append(".ic " + " ".join(f"v(B{k})={(0.222 if k < pre_k else 0.778) * vdd:.4f}" for k in range(N)))
    return lines


def _run(name, lines, tstop, vectors, maxstep):
    data = ngs.workdir() / f"{name}.dat"
    deck = lines + [".options klu", ".control", "set num_threads=1", f"tran 5p {tstop:.4e} 0 {maxstep}",
                    f"wrdata {data} " + " ".join(vectors), "echo done = 1", ".endc", ".end"]
    ngs.run(name, "\n".join(deck), minutes=30, expect=["done"])
    return ngs.read_wrdata(data, len(vectors))


def _crossings(t, a, level, after):
    """Times where a crosses level, interpolated, after a given time."""
    hi = a > level
    idx = [i for i in np.nonzero(hi[1:] != hi[:-1])[0] if t[i] > after]
    return [t[i] + (level - a[i]) / (a[i + 1] - a[i]) * (t[i + 1] - t[i]) for i in idx]


def _held_up(c):
    steps, t = [], T0
    for k in RCT_STEPS:
        steps.append((t, k))
        t += 3.6 * dt_est(k)
    tstop = t
    lines = _fixture(c, 1, [], [], rct=[(0.0, RCT_STEPS[0])] + steps[1:], fup=(T0, tstop))
    tt, v = _run("chain_held_up", lines, tstop, [f"v(A{k})" for k in range(N)], "0.2n")
    cross = np.sort(sum((_crossings(tt, v[k], c["vdd"] / 2, T0) for k in range(N)), []))
    bounds = [s for s, _ in steps] + [tstop]
    out = {}
    for i, (s, k) in enumerate(steps):
        inside = [x for x in cross if bounds[i] < x < bounds[i + 1]]
        gaps = np.diff(inside)[1 if i == 0 else 0:]   # the first interval after the preset is short
        if len(gaps) < 1:
            raise ngs.BenchError(f"held UP at RCT={k}: fewer than two crossings in its segment")
        out[k] = float(np.mean(gaps))
    return out


def _held_dn(c):
    lines = _fixture(c, 20, [], [T0])
    tstop = T0 + 4.6 * dt_est(8)
    tt, v = _run("chain_held_dn", lines, tstop, [f"v(A{k})" for k in range(N)] + ["i(VDD)"], "0.2n")
    cross = np.sort(sum((_crossings(tt, v[k], c["vdd"] / 2, T0) for k in range(N)), []))
    if len(cross) < 3:
        raise ngs.BenchError(f"held DN: only {len(cross)} cells moved")
    idle = (tt > T_INIT + 3e-9) & (tt < T0 - 0.5e-9)
    return float(np.mean(np.diff(cross)[1:])), float(-np.mean(v[N][idle]))


def _schedule(groups, t):
    """groups: [(dT in s, cycles)]; returns REF and FB rises, group marks, end time."""
    ref, fb, marks = [], [], []
    for dtp, cycles in groups:
        marks.append(t - 1e-9)
        for _ in range(cycles):
            ref.append(t + max(0.0, -dtp))
            fb.append(t + max(0.0, dtp))
            t += T_REF
    marks.append(t - 1e-9)
    return ref, fb, marks, t


def _levels(tt, v, t_at):
    """Position and dV_cell = VHI - VLO (vectors N and N + 1) at a time. Each cell counts
    (VHI - B)/(VHI - VLO), clipped to 0..1, so the rails' own settling moves no position."""
    lo, hi = np.interp(t_at, tt, v[N]), np.interp(t_at, tt, v[N + 1])
    b = np.array([np.interp(t_at, tt, v[k]) for k in range(N)])
    return float(np.clip((hi - b) / (hi - lo), 0.0, 1.0).sum()), hi - lo


def _train(c, p, widths):
    t_fup = (T0, T0 + SETTLE * DT_NOM)
    start = T0 + SETTLE * DT_NOM + 12e-9
    groups = [(0.0, 4)] + [(s * w * 1e-12, CYCLES[w]) for w in widths for s in (+1, -1)]
    ref, fb, marks, tstop = _schedule(groups, start)
    lines = _fixture(c, p - 1, ref, fb, fup=t_fup)
    vec = [f"v(B{k})" for k in range(N)] + ["v(xi.VLO)", "v(xi.VHI)"]
    tt, v = _run(f"chain_train_p{p}", lines, tstop, vec, "0.5n")
    sums = [_levels(tt, v, m) for m in marks]
    dv = float(np.median([d for _, d in sums]))
    moved = {}
    for i, (dtp, cycles) in enumerate(groups):
        moved[dtp] = (cycles, sums[i + 1][0] - sums[i][0], -(sums[i + 1][0] - sums[i][0]) * dv)
    rails = (float(np.interp(marks[0], tt, v[N])), float(np.interp(marks[0], tt, v[N + 1])))
    return moved, dv, rails


def _offset(c):
    p = 12
    t_fup = (T0, T0 + SETTLE * DT_NOM)
    start = T0 + SETTLE * DT_NOM + 12e-9
    move = DT_NOM / 8
    groups = []
    for s in [+1] * 9 + [-1] * 9:
        groups += [(0.0, 2), (s * move, 1)]
    ref, fb, marks, tstop = _schedule(groups, start)
    lines = _fixture(c, p - 1, ref, fb, fup=t_fup)
    vec = [f"v(B{k})" for k in range(N)] + ["v(xi.VLO)", "v(xi.VHI)", "v(xi.xrefcur.VBF)", "v(xi.xrefcur.VBS)", "v(UP)"]
    tt, v = _run("chain_offset", lines, tstop, vec, "0.5n")
    stops, kicks_f, kicks_s, widths = [], [], [], []
    for i, (dtp, cycles) in enumerate(groups):
        if dtp != 0.0:
            continue
        s0, dv = _levels(tt, v, marks[i])
        s1, _ = _levels(tt, v, marks[i + 1])
        stops.append((cycles, s1 - s0, -(s1 - s0) * dv))
        for n in range(cycles):
            a, b = marks[i] + 1e-9 + n * T_REF, marks[i] + 1e-9 + (n + 1) * T_REF
            w = (tt >= a) & (tt < b)
            kicks_f.append(np.ptp(v[N + 2][w]))
            kicks_s.append(np.ptp(v[N + 3][w]))
            up = _crossings(tt[w], v[N + 4][w], c["vdd"] / 2, a)
            if len(up) >= 2:
                widths.append(up[1] - up[0])
    if not widths:
        raise ngs.BenchError("offset deck: no UP pulse found in the dT = 0 cycles")
    return stops, max(kicks_f), max(kicks_s), float(np.mean(widths))


def measure(c):
    r = {}
    with ThreadPoolExecutor(max_workers=int(os.environ.get("SIELTO_JOBS", "2"))) as pool:
        f_off = pool.submit(_offset, c)
        f_p12 = pool.submit(_train, c, 12, WIDTHS_P12)
        f_trains = {p: pool.submit(_train, c, p, WIDTHS) for p in POSITIONS if p != 12}
        f_up = pool.submit(_held_up, c)
        f_dn = pool.submit(_held_dn, c)
        held = f_up.result()
        dt_dn, i_idle = f_dn.result()
        trains = {12: f_p12.result(), **{p: f.result() for p, f in f_trains.items()}}
        stops, kick_f, kick_s, overlap = f_off.result()
    dt_up = held[8]
    for k, dt in held.items():
        r[f"dt_rct{k}_ns"] = dt * 1e9
    r["dt_ns"], r["dt_dn_ns"] = dt_up * 1e9, dt_dn * 1e9
    r["dt_tap_min_ns"], r["dt_tap_max_ns"] = held[0] * 1e9, held[15] * 1e9
    r["dt_up_over_dn"] = dt_up / dt_dn
    r["i_chain_ua"] = i_idle * 1e6
    r["vbf_kick_mv"], r["vbs_kick_mv"] = kick_f * 1e3, kick_s * 1e3
    r["pfd_overlap_ps"] = overlap * 1e12
    offsets = [-(cells / cycles) * dt_up * 1e12 for cycles, cells, _ in stops]
    r["chain_offset_min_ps"], r["chain_offset_max_ps"] = min(offsets), max(offsets)
    inj = [abs(db) / cycles for cycles, _, db in stops]
    ratios_all, raw_all = [], []
    for p, (moved, dv, rails) in sorted(trains.items()):
        cycles0, cells0, db0 = moved[0.0]
        inj.append(abs(db0) / cycles0)
        rate0 = cells0 / cycles0
        gains, ratios = {}, []
        for dtp, (cycles, cells, _) in moved.items():
            if dtp == 0.0:
                continue
            s, w = (1 if dtp > 0 else -1), abs(dtp)
            expect = w / (dt_up if s > 0 else dt_dn)       # cells a cycle at the held rate
            gains[(s, round(w * 1e12))] = s * (cells / cycles - rate0) / expect
            raw = s * (cells / cycles) / expect
            if TRAIN_SPAN[0] <= round(w * 1e12) <= TRAIN_SPAN[1]:
                ratios.append(1.0 / gains[(s, round(w * 1e12))] if gains[(s, round(w * 1e12))] > 0 else 1e3)
                raw_all.append(raw)
        r[f"dt_train_ratio_min_p{p}"], r[f"dt_train_ratio_max_p{p}"] = min(ratios), max(ratios)
        ratios_all += ratios
        r[f"dv_cell_p{p}_v"] = dv
        if p == 12:
            r["b_passed_v"], r["b_resting_v"] = rails
            ws = sorted({w for _, w in gains})
            ok = {w: all(0.5 <= gains[(s, w)] <= 1.5 for s in (1, -1)) for w in ws}
            passing = [w for i, w in enumerate(ws) if all(ok[x] for x in ws[i:])]
            r["dead_zone_ps"] = float(passing[0]) if passing else 1e4
            for (s, w), g in gains.items():
                r[f"train_gain_{'p' if s > 0 else 'm'}{w}"] = g
    r["dt_train_ratio_min"], r["dt_train_ratio_max"] = min(ratios_all), max(ratios_all)
    r["dt_train_gain_raw_min"], r["dt_train_gain_raw_max"] = min(raw_all), max(raw_all)
    r["inj_mv_per_cycle"] = max(inj) * 1e3
    return r


if __name__ == "__main__":
    for key, value in sorted(measure(ngs.corner()).items()):
        print(f"{key} = {value:.6g}")
