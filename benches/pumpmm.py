#!/usr/bin/env python3
"""Bench `pumpmm`: the pump and chain offsets of one mismatch sample, untrimmed (docs/pumpmm.md)."""
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngs  # noqa: E402

N = 24
PRESET = 11                  # mid-chain: cells 0 to 10 passed
TAP = 8                      # untrimmed: middle taps
T_REF = 10e-9
T_EDGE = 40e-12              # bench pulse into REF's kit inverter
T_INIT = 3e-9                # INIT released: B starts on its preset rails
T_CLEAR = 4e-9               # first clock edge: FB low before the hold
T_FUP = (5e-9, 29.7e-9)      # settling hold: 1.3 nominal dt (19 ns), one handover and 0.3 cell
T_START = 35e-9              # first REF edge of the measured cycles
RAILS = (0.222, 0.778)       # passed and resting B over VDD, as preset
DTS_PS = [0, -50, -100]      # FB leads at rest: DN is a runt while FB is the later edge
CYCLES = 3                   # a group: one to settle, two read (refdiv4's load alternates)
READ = 0.5e-9                # read B before a cycle's earlier edge
MAX_STEP = "200p"            # with trtol 1: within 2.3 ps of a 10 ps step, with 27 % of its time points
CLOCK_EDGE = 312e-12         # 250 ps 10-90 %, the settling run's clock
D_EDGE = 100e-12
# bench edge to the node's vdd/2 crossing at tt, nominal sample (aim only; dT is measured)
REF_DELAY = 134e-12          # pulse's fall to REF's rise: inv_2 into pfd, cp and refdiv4
FB_DELAY = 530e-12           # OUTP's fall to FB's rise: outbuf_f and the flop
AIM_TOLERANCE = 40e-12       # 5 sigma of the aim's mismatch (7.9 ps, 30 samples)
KIT_CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfxbp_1", "sky130_fd_sc_hd__o21a_1")
LEAVES = ("bias", "pfd", "cp", "refcur", "stcell", "outbuf", "tspc_dff")


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def _edges(high, vdd):
    """(rise, fall) pairs of a 0/1 signal into PWL points with T_EDGE edges."""
    pts = [(0.0, 0.0)]
    for r, f in high:
        pts += [(r - T_EDGE / 2, 0.0), (r + T_EDGE / 2, vdd), (f - T_EDGE / 2, vdd), (f + T_EDGE / 2, 0.0)]
    return pts


def _inverted(points, vdd):
    return [(t, vdd - v) for t, v in points]


def plan():
    """Cycle start times and their dT (s), group by group."""
    cycles = []
    t = T_START
    for dt in DTS_PS:
        for _ in range(CYCLES):
            cycles.append((t, dt * 1e-12))
            t += T_REF
    return cycles, t


def clock_plan(cycles, t_stop):
    """The flop's clock edges and FB after each: one edge that clears FB before the hold, then FB
    high for half of each measured cycle from REF's rise plus dT."""
    edges, levels = [T_CLEAR], [0]
    for t, dt in cycles:
        rise = t + REF_DELAY + dt - FB_DELAY
        edges += [rise, rise + T_REF / 2]
        levels += [1, 0]
    if edges[-1] > t_stop or np.any(np.diff(edges) < 2e-9):
        raise ngs.BenchError("the flop's clock edges overlap or run past the deck's end")
    return np.array(edges), levels


def clock_sources(edges, levels, vdd):
    """OUTP, OUTN and D as PWL points. OUTP falls at each edge (outbuf_f inverts, so the flop's
    clock rises there) and rises at most a quarter cycle before the next; D changes as it rises."""
    def ramp(tc, up):
        return [(tc - CLOCK_EDGE / 2, 0.0 if up else vdd), (tc + CLOCK_EDGE / 2, vdd if up else 0.0)]

    outp, d = [(0.0, vdd)], [(0.0, 0.0)]
    last = 0
    for k, (t, level) in enumerate(zip(edges, levels)):
        if k:
            low = max((edges[k - 1] + t) / 2, t - T_REF / 4)
            outp += ramp(low, True)
            if level != last:
                d += [(low - D_EDGE / 2, vdd * last), (low + D_EDGE / 2, vdd * level)]
        elif level:
            raise ngs.BenchError("the first clock edge must clear FB")
        last = level
        outp += ramp(t, False)
    outp += ramp(edges[-1] + T_REF / 4, True)
    return outp, _inverted(outp, vdd), d


def kit_cells(names=KIT_CELLS):
    """The kit cells the deck uses, alone, copied into the run folder: the whole library costs a
    minute to expand."""
    text = (Path(ngs.env("PDK_ROOT")) / ngs.KIT_CELLS).read_text()
    parts = []
    for name in names:
        start = text.find(f".subckt {name} ")
        if start < 0:
            raise ngs.BenchError(f"{name} is not in the kit's cell library")
        parts.append(text[start:text.index(".ends", start) + 5])
    path = ngs.workdir() / "kit_cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def check_leaves(netlist, leaves=LEAVES):
    """Every leaf the deck instantiates must be in signoff's netlist of this bench."""
    text = Path(netlist).read_text().lower()
    missing = [leaf for leaf in leaves if f".subckt {leaf} " not in text]
    if missing:
        raise ngs.BenchError(f"{', '.join(missing)} not in $SIGNOFF_NETLIST: the bench's cell list in "
                             f"signoff/sielto.toml needs {', '.join(LEAVES)}")


def deck(vdd):
    cycles, t_stop = plan()
    ref = [(t, t + T_REF / 2) for t, _ in cycles]
    outp, outn, d = clock_sources(*clock_plan(cycles, t_stop), vdd)
    cells = kit_cells()
    pre = " ".join(f"PRE{k}" for k in range(N))
    b = " ".join(f"B{k}" for k in range(N))
    a = " ".join(f"A{k}" for k in range(N))
    lines = [
        "* pumpmm: pfd, cp and intpath of one mismatch sample; FB from the divider's flop, VBN from bias",
        ngs.preamble(levels=["chain", "intpath"]),
        f'.include "{cells}"',
        f'.include "{ngs.ROOT / "spice" / "refdiv4.spice"}"',
        f"VDDA VDDA 0 {vdd}", f"VDDD VDDD 0 {vdd}", f"VEN EN 0 {vdd}",
        "XBIAS EN VBN VBP VRN VRP VDDA 0 bias",
        # REF: the bench's pulse, inverted, into a kit inverter
        "VREFN REFN 0 " + _pwl(_inverted(_edges(ref, vdd), vdd)),
        "XIR REFN 0 0 VDDD VDDD REF sky130_fd_sc_hd__inv_2",
        # FB: the ring's pair into outbuf_f, the divider's flop 0 on its input D
        "VOUTP OUTP 0 " + _pwl(outp),
        "VOUTN OUTN 0 " + _pwl(outn),
        "VD D 0 " + _pwl(d),
        "XBUF OUTP OUTN CKF VDDD 0 outbuf",
        "XF0 D CKF INIT FB QB0 VDDD 0 tspc_dff",
        # FB's loads inside the divider: flop 1's D and the start-up gate
        "XF1 FB CKF INIT Q1 QB1 VDDD 0 tspc_dff",
        "XG2 FB 0 0 0 0 VDDD VDDD D2 sky130_fd_sc_hd__o21a_1",
        "XREFDIV REF FB CLK_CTRL CLK_WD VDDD 0 refdiv4",
        "CWFB FB 0 10f", "CWCKF CKF 0 10f",   # divider's and sielto's wire loads
        f"VINIT INIT 0 PWL(0 {vdd} {T_INIT:.4e} {vdd} {T_INIT + 50e-12:.4e} 0)",
        "VHOLD HOLD 0 0",
        f"VFUP FUP 0 PWL(0 0 {T_FUP[0]:.4e} 0 {T_FUP[0] + 50e-12:.4e} {vdd} {T_FUP[1]:.4e} {vdd} "
        f"{T_FUP[1] + 50e-12:.4e} 0)",
    ]
    lines += [f"VCPT{k} CPT{k} 0 {vdd * ((TAP >> k) & 1)}" for k in range(4)]
    lines += [f"VRCT{k} RCT{k} 0 {vdd * ((TAP >> k) & 1)}" for k in range(4)]
    lines += [f"VPRE{k} PRE{k} 0 {vdd if k < PRESET else 0}" for k in range(N)]
    lines += [
        "VLOCK LOCK 0 0",   # the logic's LOCK not simulated: slip flop held clear
        "XP REF FB INIT HOLD FUP LOCK UP UPB DN DNB VDDD 0 pfd",
        "XC UP UPB DN DNB REF FB VBN CPT0 CPT1 CPT2 CPT3 PROP VDDA 0 cp",
        f"XI UP UPB DN DNB VBN RCT0 RCT1 RCT2 RCT3 INIT {pre}\n+ {b}\n+ {a} VDDA 0 intpath",
        ".ic " + " ".join(f"v(B{k})={RAILS[0 if k < PRESET else 1] * vdd:.4f}" for k in range(N)),
        ".save v(prop) v(ref) v(fb) " + " ".join(f"v(B{k})" for k in range(N)),
        ".options klu trtol=1",
        f".tran 5p {t_stop:.6e} 0 {MAX_STEP}",
        ".control",
        "set num_threads=1",
        "run",
        "rusage all",
        "set wr_singlescale",
        "wrdata pumpmm.dat v(prop) v(ref) v(fb) " + " ".join(f"v(B{k})" for k in range(N)),
        "echo done = 1",
        ".endc", ".end"]
    return "\n".join(lines)


def rising(t, v, level):
    """Times at which v rises through level, interpolated."""
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def input_phase(t, ref, fb, vdd, starts):
    """REF's rising edge in each cycle from `starts` and FB's rising edge time less it (s)."""
    t, ref, fb = (np.asarray(x, float) for x in (t, ref, fb))
    if not (t.shape == ref.shape == fb.shape) or len(t) < 2 or not np.all(np.isfinite(np.c_[t, ref, fb])):
        raise ngs.BenchError("REF or FB missing or garbled")
    ref_edges, fb_edges = rising(t, ref, vdd / 2), rising(t, fb, vdd / 2)
    out = []
    for start in starts:
        r = ref_edges[np.abs(ref_edges - start) < T_REF / 4]
        if len(r) != 1:
            raise ngs.BenchError(f"{len(r)} REF edges near {start * 1e9:.2f} ns")
        f = fb_edges[np.abs(fb_edges - r[0]) < T_REF / 4]
        if len(f) != 1:
            raise ngs.BenchError(f"{len(f)} FB edges near REF's at {r[0] * 1e9:.2f} ns")
        out.append((r[0], f[0] - r[0]))
    return out


def zero_crossing(x, y):
    """The x where y crosses zero: between the bracketing pair nearest x = 0, else a line's root."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or len(x) < 2 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ngs.BenchError(f"no zero crossing of {y} over {x}")
    order = np.argsort(x)
    x, y = x[order], y[order]
    brackets = [i for i in range(len(x) - 1) if y[i] == 0 or y[i] * y[i + 1] < 0]
    if brackets:
        i = min(brackets, key=lambda i: abs(x[i] + x[i + 1]))
        if y[i] == 0:
            return x[i]
        return x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
    g, c = np.polyfit(x, y, 1)
    return -c / g


def offsets(t, prop, ref, fb, cells, vdd):
    """The figures of one run from its waveforms (time, PROP, REF, FB and B of each cell)."""
    cycles, _ = plan()
    # the active pair: the two cells that moved most while FUP held UP
    moved = np.abs(np.array([np.interp(T_FUP[1] + 4e-9, t, c) - np.interp(T_FUP[0], t, c) for c in cells]))
    pair = sorted(np.argsort(moved)[-2:])
    pair_b = cells[pair].sum(axis=0)
    edges = input_phase(t, ref, fb, vdd, [s for s, _ in cycles])
    starts, aims = np.array(cycles).T
    ref_at, phase = np.array(edges).T
    aim_error = phase - aims
    clock = starts + REF_DELAY + aims - FB_DELAY
    if np.max(np.abs(aim_error)) > AIM_TOLERANCE:
        raise ngs.BenchError(f"FB's edges miss their aim by up to {np.max(np.abs(aim_error)) * 1e12:.0f} ps")
    dts, dprop, dpair = [], [], []
    for g in range(len(DTS_PS)):
        read = range(g * CYCLES + 1, (g + 1) * CYCLES)
        steps = []
        for k in read:
            t_ref, dt = edges[k]
            steps.append(np.interp(t_ref + 4.5e-9, t, prop) - np.interp(t_ref + min(dt, 0.0) - 0.1e-9, t, prop))
        t_first = cycles[read[0]][0] - READ
        t_next = cycles[read[-1]][0] + T_REF - READ
        dts.append(1e12 * np.mean([edges[k][1] for k in read]))
        dprop.append(np.mean(steps))
        dpair.append((np.interp(t_next, t, pair_b) - np.interp(t_first, t, pair_b)) / (CYCLES - 1))
    dts, dprop, dpair = np.array(dts), np.array(dprop), np.array(dpair)
    g, _ = np.polyfit(dts, dprop, 1)
    if g <= 0:
        raise ngs.BenchError(f"PROP does not rise with dT (slope {g:.3g} V/ps): the pump or the pfd is wrong")
    out = {"cp_offset_ps": zero_crossing(dts, dprop), "cp_gain_mv_per_ps": 1e3 * g}
    gc, _ = np.polyfit(dts, dpair, 1)
    out["chain_offset_ps"] = zero_crossing(dts, dpair)
    out["chain_gain_uv_per_ps"] = 1e6 * gc
    out["chain_pair_lo"], out["chain_pair_hi"] = float(pair[0]), float(pair[1])
    for dt_ps, group_dt, p, q in zip(DTS_PS, dts, dprop, dpair):
        tag = f"{'p' if dt_ps >= 0 else 'm'}{abs(dt_ps)}"
        out[f"dt_{tag}_ps"] = group_dt
        out[f"cp_step_{tag}_mv"] = 1e3 * p
        out[f"chain_step_{tag}_mv"] = 1e3 * q
    out["fb_aim_error_max_ps"] = 1e12 * float(aim_error[np.argmax(np.abs(aim_error))])
    out["ref_delay_ps"] = 1e12 * float(np.mean(ref_at - starts))
    out["fb_delay_ps"] = 1e12 * float(np.mean(ref_at + phase - clock))
    return out


def measure(vdd):
    folder = ngs.workdir()
    check_leaves(ngs.env("SIGNOFF_NETLIST"))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    ngs.run("pumpmm", deck(vdd), expect=["done"])
    data = np.loadtxt(folder / "pumpmm.dat")
    if data.ndim != 2 or data.shape[1] != 4 + N:
        raise ngs.BenchError(f"pumpmm.dat: expected time and {3 + N} vectors, found shape {data.shape}")
    return offsets(data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4:].T, vdd)


def main():
    c = ngs.corner()
    start = time.time()
    try:
        out = measure(c["vdd"])
    except ngs.BenchError as error:
        sys.exit(f"pumpmm: {error}")
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    print(f"* pumpmm at {c['name']} seed {os.environ.get('SIGNOFF_SEED', '-')}: {time.time() - start:.0f} s",
          file=sys.stderr)


if __name__ == "__main__":
    main()
