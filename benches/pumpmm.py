#!/usr/bin/env python3
"""Bench `pumpmm`: the pump offsets of one mismatch sample, untrimmed.

signoff runs it once for each sample at tt (samples = 30); its header carries the kit's mismatch
switch and the sample's seed, so the deck sets no seed of its own. One deck: the bench's pulses
drive REF and FB each through a kit inverter (sky130_fd_sc_hd__inv_2) into the real pfd, whose
UP/UPB/DN/DNB drive both the proportional pump (cp) and the integral path (intpath: refcur and the
24-cell chain), as in the loop. Taps CPT = RCT = 8 (untrimmed), VBN from an ideal 10 uA into its
unit device.

Sequence: INIT presets the chain with cells 0 to 10 passed (the deck starts from the preset rails
with .ic, so INIT is released after 3 ns); FUP then holds UP for 1.3 nominal dt with REF and FB low
(the pump's reset holds PROP), so that the chain hands over once and the active pair settles inside
its window, as at lock. Then groups of CYCLES reference cycles, each at one input phase dT (FB's
rising edge minus REF's; positive: REF leads, UP), in the order of DTS_PS: 95 ns in all.

Figures:
  cp_offset_ps       the dT at which PROP's step per cycle is zero (the pump's net charge per cycle):
                     PROP's step from before the earlier edge to 4.5 ns after REF rises (both
                     high, reset off) in the last cycle of each group, interpolated between the
                     two dT that bracket zero nearest to dT = 0.
  chain_offset_ps    the dT at which the active pair's net charge per cycle is zero: the change of
                     the pair's summed B (the two cells that moved most in the settling hold) over
                     the last cycle of each group, zero found as for the pump.
  Where dT = 0 and +-50 ps bracket no zero, the root of a straight line through the three groups
  is printed (an offset beyond 50 ps, extrapolated on the pump's linear range).
  cp_gain_mv_per_ps, chain_gain_uv_per_ps   slopes of those lines (per cycle), as diagnostics.
  chain_pair_lo, chain_pair_hi   the cells of the active pair.
"""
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
T_EDGE = 40e-12              # bench pulses into the kit inverters
T_INIT = 3e-9                # INIT released: B starts on its preset rails
T_FUP = (5e-9, 29.7e-9)      # settling hold: 1.3 nominal dt (19 ns), one handover and 0.3 cell
T_START = 35e-9              # first REF edge of the measured cycles
RAILS = (0.222, 0.778)       # passed and resting B over VDD, as preset
DTS_PS = [0, 50, -50]
CYCLES = 2                   # a group: one to settle, one read
READ = 0.5e-9                # read B before a cycle's earlier edge
MAX_STEP = "50p"             # within 0.5 ps of 20 ps in 0.6 of its time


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


def kit_inverter():
    """The kit's inv_2 alone, copied into the run folder: the whole library costs a minute to expand."""
    text = (Path(ngs.env("PDK_ROOT")) / ngs.KIT_CELLS).read_text()
    start = text.find(".subckt sky130_fd_sc_hd__inv_2 ")
    if start < 0:
        raise ngs.BenchError("sky130_fd_sc_hd__inv_2 is not in the kit's cell library")
    path = ngs.workdir() / "kit_inv_2.spice"
    path.write_text(text[start:text.index(".ends", start) + 5] + "\n")
    return path


def deck(vdd):
    cycles, t_stop = plan()
    ref = [(t, t + T_REF / 2) for t, _ in cycles]
    fb = [(t + dt, t + dt + T_REF / 2) for t, dt in cycles]
    inv = kit_inverter()
    pre = " ".join(f"PRE{k}" for k in range(N))
    b = " ".join(f"B{k}" for k in range(N))
    a = " ".join(f"A{k}" for k in range(N))
    lines = [
        "* pumpmm: pfd, cp and intpath of one mismatch sample; REF and FB through kit inverters",
        ngs.preamble(levels=["chain", "intpath"]),
        f'.include "{inv}"',
        f"VDDA VDDA 0 {vdd}", f"VDDD VDDD 0 {vdd}", f"VDDR VDDR 0 {vdd}",
        "IBN VDDR VBN 10u", "XNB VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2",   # ideal 10 uA, unit VBN device
        # the bench's pulses, inverted, into the kit inverters: REF and FB at their outputs
        "VREFN REFN 0 " + _pwl(_inverted(_edges(ref, vdd), vdd)),
        "VFBN FBN 0 " + _pwl(_inverted(_edges(fb, vdd), vdd)),
        "XIR REFN 0 0 VDDD VDDD REF sky130_fd_sc_hd__inv_2",
        "XIF FBN 0 0 VDDD VDDD FB sky130_fd_sc_hd__inv_2",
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
        # refcur's gates and the wire to the chain are inside intpath; REF and FB also reach refdiv4
        "CREF REF 0 5f", "CFB FB 0 5f",
        ".ic " + " ".join(f"v(B{k})={RAILS[0 if k < PRESET else 1] * vdd:.4f}" for k in range(N)),
        ".save v(prop) " + " ".join(f"v(B{k})" for k in range(N)),
        ".options klu",
        f".tran 5p {t_stop:.6e} 0 {MAX_STEP}",
        ".control",
        "set num_threads=1",
        "run",
        "rusage all",
        "set wr_singlescale",
        "wrdata pumpmm.dat v(prop) " + " ".join(f"v(B{k})" for k in range(N)),
        "echo done = 1",
        ".endc", ".end"]
    return "\n".join(lines)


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


def measure(vdd):
    folder = ngs.workdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    ngs.run("pumpmm", deck(vdd), expect=["done"])
    data = np.loadtxt(folder / "pumpmm.dat")
    if data.ndim != 2 or data.shape[1] != 2 + N:
        raise ngs.BenchError(f"pumpmm.dat: expected time and {1 + N} vectors, found shape {data.shape}")
    t, prop, cells = data[:, 0], data[:, 1], data[:, 2:].T
    cycles, _ = plan()
    # the active pair: the two cells that moved most while FUP held UP
    moved = np.abs(np.array([np.interp(T_FUP[1] + 4e-9, t, c) - np.interp(T_FUP[0], t, c) for c in cells]))
    pair = sorted(np.argsort(moved)[-2:])
    pair_b = cells[pair].sum(axis=0)
    dts, dprop, dpair = [], [], []
    for g, dt_ps in enumerate(DTS_PS):
        group = cycles[g * CYCLES:(g + 1) * CYCLES]
        steps = []
        for t0, dt in group[1:]:
            before = t0 + min(dt, 0.0) - 0.1e-9
            steps.append(np.interp(t0 + 4.5e-9, t, prop) - np.interp(before, t, prop))
        t_first = group[1][0] - READ
        t_next = group[-1][0] + T_REF - READ
        dts.append(dt_ps)
        dprop.append(np.mean(steps))
        dpair.append((np.interp(t_next, t, pair_b) - np.interp(t_first, t, pair_b)) / (CYCLES - 1))
    dts, dprop, dpair = np.array(dts, float), np.array(dprop), np.array(dpair)
    g, _ = np.polyfit(dts, dprop, 1)
    if g <= 0:
        raise ngs.BenchError(f"PROP does not rise with dT (slope {g:.3g} V/ps): the pump or the pfd is wrong")
    out = {"cp_offset_ps": zero_crossing(dts, dprop), "cp_gain_mv_per_ps": 1e3 * g}
    gc, _ = np.polyfit(dts, dpair, 1)
    out["chain_offset_ps"] = zero_crossing(dts, dpair)
    out["chain_gain_uv_per_ps"] = 1e6 * gc
    out["chain_pair_lo"], out["chain_pair_hi"] = float(pair[0]), float(pair[1])
    for dt_ps, p, q in zip(dts, dprop, dpair):
        tag = f"{'p' if dt_ps >= 0 else 'm'}{abs(int(dt_ps))}"
        out[f"cp_step_{tag}_mv"] = 1e3 * p
        out[f"chain_step_{tag}_mv"] = 1e3 * q
    return out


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
