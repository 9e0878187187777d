#!/usr/bin/env python3
import argparse
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngs  # noqa: E402
import meas_landing  # noqa: E402
import preset  # noqa: E402

MODEL = Path(__file__).resolve().parent.parent / "model"


def model_module(name):
    """A module of model/. Its folder goes first on the path for the import only: it holds a loop.py
    and this one a logic.py of their own."""
    import importlib
    saved = list(sys.path)
    sys.path.insert(0, str(MODEL))
    try:
        return importlib.import_module(name)
    finally:
        sys.path[:] = saved


logic = model_module("logic")

N = int(os.environ.get("LOOP_N", "8"))   # divide ratio: 8, or LOOP_N in the whole loop
F_OUT = 100.0 * N    # MHz
RATIO = N - 4        # N = 4 + RATIO
TAP = 8              # middle tap of CPT and RCT (LOOP_TAPS=middle, the stand-ins)
T_REL = 2e-9         # INIT's fall (the release) in both passes
T_PASS1 = 30e-9      # the first pass after the release, which finds the feedback's first edges
T_RUN = float(os.environ.get("LOOP_US", "1")) * 1e-6   # after the release: lock, then the 500 ns window
ERROR_WINDOW = 150e-12
T_SETTLE = 0.8e-6    # settling run after the release: locks took 44 to 124 ns, then the 500 ns window
SETTLE_STEP = 200e-12  # longest step: edges set shorter ones
SETTLE_LEVELS = ["chain", "intpath", "refdiv4"]
PROP_POINTS = (-0.5, -0.2, 0.0, 0.2, 0.5)   # PROP from VDD/2 for the fit (V)
N_TRANSISTOR = 30    # transistor run: reference cycles from the first edge
N_JUDGED = 16        # its last cycles, judged
EARLY = 100e-12      # its first reference edge ahead of a feedback edge
T_PASS1_TRANS = 12e-9  # its first pass (and the settling run's): the first feedback edge, 6 to 8 ns
T_PROBE = 10.5e-9    # a reference edge in that pass, after that edge: the REF inverter's delay
LEVELS = ["chain", "intpath", "vco", "divider", "refdiv4", "sielto"]
PORTS = ("REF EN INIT HOLD FUP LOCK " + " ".join(f"PRE{k}" for k in range(24)) +
         " BAND0 BAND1 CPT0 CPT1 CPT2 CPT3 RCT0 RCT1 RCT2 RCT3 RATIO0 RATIO1 RATIO2 CLK_OUT FB CLK_CTRL CLK_WD " +
         " ".join(f"A{k}" for k in range(24)) + " VDDA VDDD VSS")


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def ref_source(vdd, t_first, t_ref):
    """The bench's pulse into the kit inverter: it falls at t_first, so REF rises one gate delay
    later; REF high for half a period (REF's duty cycle 50 %)."""
    return [f"Vrefin REFIN 0 PULSE({vdd} 0 {t_first - 25e-12:.6g} 50p 50p {t_ref / 2 - 50e-12:.6g} {t_ref:.6g})",
            "Xrefinv REFIN VSS VSS VDDD VDDD REF sky130_fd_sc_hd__inv_2"]


def deck(c, standin, band, preset, t_rel, t_ref0, t_stop, name, t_ref, ratio=RATIO, ics=(), step=25e-12,
         init=None, hold=None, osc=None, *, cpt, rct, reads=False):
    """The loop's deck. t_ref0: the first reference edge of a 100 MHz pulse, or the REF source's lines;
    init, hold: the INIT and HOLD sources in place of the preset's release and HOLD low; osc: the
    fitted oscillator's subcircuit, which makes it the settling run's deck (sielto_settle); reads:
    CLK_CTRL and A0..A23 written too, after the other columns."""
    vdd = c["vdd"]
    levels = SETTLE_LEVELS if osc else [] if standin else LEVELS
    lines = [f"* Sielto loop, ratio {4 + ratio}, {c['name']}", ngs.preamble(levels)]
    if osc:
        lines += [f'.include "{ngs.ROOT / "benches" / "settle.spice"}"', osc]
    elif standin:
        lines.append(f'.include "{ngs.ROOT / "benches" / "standins.spice"}"')
        lines.append(f'.include "{Path(os.environ["PDK_ROOT"]) / ngs.KIT_CELLS}"')
    lines += [f"Vdda VDDA 0 {vdd}", f"Vddd VDDD 0 {vdd}", "Vss VSS 0 0", f"Ven EN 0 {vdd}",
              hold or "Vhold HOLD 0 0", "Vfup FUP 0 0",
              "Vlock LOCK 0 0",   # the logic's LOCK not simulated: slip flop held clear
              init or f"Vinit INIT 0 PWL(0 {vdd} {t_rel:.9e} {vdd} {t_rel + 50e-12:.9e} 0)"]
    lines += ref_source(vdd, t_ref0, t_ref) if isinstance(t_ref0, float) else t_ref0
    for k in range(24):
        lines.append(f"Vpre{k} PRE{k} 0 {vdd if k < preset else 0}")
    for name_, value, n in (("BAND", band, 2), ("CPT", cpt, 4), ("RCT", rct, 4), ("RATIO", ratio, 3)):
        lines += [f"V{name_.lower()}{k} {name_}{k} 0 {vdd * b}" for k, b in enumerate(bits(value, n))]
    top = "sielto_settle" if osc else "sielto_bhv" if standin else "sielto"
    lines += [f"xs {PORTS} {top}", "Cload CLK_OUT 0 100f"]
    pos = "v(xs.pos)" if standin and not osc else meas_landing.position(vdd)
    out = "v(xs.ph)" if osc else "v(clk_out)"   # the settling run's output: its phase in cycles
    # Keep only what the analysis reads: the loop has about a thousand nodes.
    kept = ["v(ref)", "v(fb)", out, "v(xs.prop)", "i(vdda)", "i(vddd)"]
    kept += ["v(xs.pos)"] if standin and not osc else [f"v(xs.b{k})" for k in range(24)]
    logic_in = "".join([" v(clk_ctrl)"] + [f" v(a{k})" for k in range(24)]) if reads else ""
    lines.append(".save " + " ".join(kept) + logic_in)
    if ics:
        lines.append(".ic " + " ".join(ics))
    # KLU is the solver, not a tolerance: the kit's default options otherwise.
    # The fitted oscillator's edges come from B sources, which set no breakpoint: trtol 1 (the value
    # ngspice itself takes beside XSPICE models) lets the truncation error find them.
    options = ".options klu trtol=1" if osc else ".options klu"
    lines += [options, f".tran {step:.3g} {t_stop:.6g} 0 {step:.3g}", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              f"let pos = {pos}", f"wrdata {name}.dat v(ref) v(fb) {out} v(xs.prop) pos i(vdda) i(vddd){logic_in}",
              "echo done = 1", ".endc", ".end"]
    return "\n".join(lines)


# The starting state is the preset's operating point with the kit's default options: while INIT is
# high the ring is held stopped and the divider cleared (docs/failures/loop-operating-point.md,
# attempt 7). It is solved once, and every transient starts from it (uic, every node by .ic).


def start_state(name, text, least=500, guess=()):
    """The deck's operating point (INIT high at time 0), as .ic entries of every node."""
    lines = [l for l in text.splitlines() if not l.startswith(".save")]
    head = lines[:next(i for i, l in enumerate(lines) if l.startswith(".options"))]
    return ngs.operating_point(name, head, least, guess)


# the blocks that the settling deck shares with sielto, by instance
SHARED = ("xs.xbias.", "xs.xpfd.", "xs.xcp.", "xs.xint.", "xs.xrefdiv.")


def shared_guess(state):
    """The entries of a whole-loop state on the blocks the settling deck shares with it."""
    return [i for i in state if i.startswith(tuple(f"v({p}" for p in SHARED))]


def with_state(text, ics):
    """The deck started from a given state: uic, with every node's voltage by .ic."""
    out = []
    for l in text.splitlines():
        if l.startswith(".tran"):
            out += [".ic " + " ".join(ics[i:i + 8]) for i in range(0, len(ics), 8)]
            l += " uic"
        out.append(l)
    return "\n".join(out)


def simulate(c, name, text, t_stop, reads=False):
    ngs.run(name, text, expect=["done"])
    data = np.loadtxt(ngs.workdir() / f"{name}.dat", skiprows=1)
    if data.ndim != 2 or data.shape[1] != (33 if reads else 8) or data[-1, 0] < t_stop * 0.999:
        raise ngs.BenchError(f"{name}: the transient stopped early or wrote no data")
    w = {k: data[:, i] for i, k in enumerate(["t", "ref", "fb", "out", "prop", "pos", "idda", "iddd"])}
    if reads:
        w["clk_ctrl"], w["a"] = data[:, 8], data[:, 9:]
    return w


def rising(t, v, level):
    """Times at which v rises through level, interpolated."""
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def errors(w, vdd, t_from, t_ref):
    """REF's rising edges from t_from and the phase error t_FB - t_REF at each (nan: no FB edge
    within half a cycle)."""
    ref = rising(w["t"], w["ref"], vdd / 2)
    fb = rising(w["t"], w["fb"], vdd / 2)
    ref = ref[ref >= t_from]
    e = []
    for t in ref:
        near = fb[np.abs(fb - t) < t_ref / 2]
        e.append(near[np.argmin(np.abs(near - t))] - t if len(near) else np.nan)
    return ref, np.asarray(e)


def largest_spur(out, phase, t_ref, cycles):
    """Largest phase-modulation tone of the output, in dBc, at offsets k/(cycles*t_ref) up to the
    reference frequency, and its offset in MHz."""
    tones = []
    for k in range(1, cycles + 1):
        f = k / (cycles * t_ref)
        tone = 2 * np.abs(np.sum(phase * np.exp(-2j * np.pi * f * out))) / len(out)
        tones.append((20 * np.log10(max(tone / 2, 1e-12)), f * 1e-6))
    return max(tones)


def phase_edges(t, cycles, t_from):
    """Times at which the oscillator's phase (cycles) passes each whole cycle after t_from."""
    sel = t > t_from
    t, cycles = t[sel], cycles[sel]
    if len(t) < 2 or not np.all(np.diff(cycles) > 0):
        raise ngs.BenchError("the oscillator's phase does not rise steadily after the release")
    k = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    return np.interp(k, cycles, t)


def output_phase(out):
    """Phase deviation (rad) of the output's edges from a straight line, and the mean period."""
    if len(out) < 16:
        raise ngs.BenchError(f"only {len(out)} output edges to judge")
    k = np.arange(len(out))
    line = np.polyfit(k, out, 1)
    return 2 * np.pi * (out - np.polyval(line, k)) / line[0], float(line[0])


def tone_dbc(out, phase, f):
    """The phase modulation of edges `out` at frequency f, as the sideband in dBc."""
    return float(20 * np.log10(max(np.abs(np.sum(phase * np.exp(-2j * np.pi * f * out))) / len(out), 1e-12)))


def wander(e):
    """Peak-to-peak and rms of the phase error (s); any missing edge fails."""
    e = np.asarray(e, dtype=float)
    if len(e) < 2 or not np.all(np.isfinite(e)):
        raise ngs.BenchError("the phase error has missing edges where the wander is judged")
    return float(np.ptp(e)), float(np.std(e))


def transition_ps(t, v, vdd):
    """Median 10-90 % rise and fall times (ps) of a logic signal."""
    def crossing(level, up):
        k = np.nonzero((v[:-1] < level) & (v[1:] >= level) if up else (v[:-1] > level) & (v[1:] <= level))[0]
        return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    times = []
    for start, stop, up in ((0.1, 0.9, True), (0.9, 0.1, False)):
        a, b = crossing(start * vdd, up), crossing(stop * vdd, up)
        pairs = [y - x for x in a for y in b[(b > x)][:1] if y - x < 2e-9]
        if not pairs:
            raise ngs.BenchError("no whole edge to time")
        times.append(float(np.median(pairs) * 1e12))
    return tuple(times)


def edges_per_reference(ref, out):
    """Output edges in each reference cycle [ref[k], ref[k+1])."""
    if len(ref) < 2:
        raise ngs.BenchError("fewer than two reference edges to count output edges between")
    return np.diff(np.searchsorted(np.sort(out), ref))


def spurs(out, t_ref, cycles):
    """Reference spur, largest spur and its offset (MHz) over output edges `out`."""
    phase, period = output_phase(out)
    worst, offset = largest_spur(out, phase, t_ref, cycles)
    return dict(spur_dbc=tone_dbc(out, phase, 1 / t_ref), f_out_mhz=1e-6 / period, spur_max_dbc=worst,
                spur_max_offset_mhz=offset)


def analyse(w, vdd, t_rel, t_ref0, t_ref, out=None, least=90):
    """The rows' figures of a run from the preset. out: the output's edges (default CLK_OUT's);
    least: the reference edges it must have."""
    ref, e = errors(w, vdd, t_ref0 - 1e-9, t_ref)
    if len(ref) < least:
        raise ngs.BenchError(f"too few reference edges: {len(ref)}")
    t_end = w["t"][-1]
    last = ref > t_end - 500e-9 - 1e-12
    win = w["t"] >= t_end - 500e-9
    chain_move = float(w["pos"][win].max() - w["pos"][win].min())
    locked = bool(np.all(np.isfinite(e[last])) and np.all(np.abs(e[last]) <= ERROR_WINDOW) and chain_move < 1)
    bad = np.nonzero(~(np.abs(e) <= ERROR_WINDOW))[0]
    lock_index = 0 if len(bad) == 0 else bad[-1] + 1
    fig = dict(locked=1.0 if locked else 0.0, chain_move_cells=chain_move,
               final_position=float(np.mean(w["pos"][win])),
               max_abs_error_last500_ps=float(np.nanmax(np.abs(e[last])) * 1e12) if np.any(np.isfinite(e[last])) else 1e4)
    if locked and lock_index < len(ref):
        fig["lock_time_ns"] = (ref[lock_index] - t_rel) * 1e9
    if np.all(np.isfinite(e[-50:])):
        fig["static_phase_ps"] = float(np.mean(e[-50:]) * 1e12)
    # Spur: the output's edge times over the last 64 reference cycles, less a straight line.
    t0 = ref[-64]
    out = rising(w["t"], w["out"], vdd / 2) if out is None else out
    fig.update(spurs(out[out >= t0], t_ref, 64))
    # Wander: the noiseless loop's phase error over its last 50 cycles
    if np.all(np.isfinite(e[-50:])):
        pp, rms = wander(e[-50:])
        fig["wander_pp_ps"], fig["wander_rms_ps"] = pp * 1e12, rms * 1e12
    fig["power_mw"] = power_mw(w, vdd, t0)
    return fig, ref, e


def band_reads(w, vdd, reads=16):
    """Ones in A at the last `reads` rising edges of CLK_CTRL, and their rounded mean, as the band
    search reads and averages them (AVG_CYCLES in rtl/sielto_band.sv)."""
    edges = rising(w["t"], w["clk_ctrl"], vdd / 2)[-reads:]
    if len(edges) < reads:
        raise ngs.BenchError(f"{len(edges)} CLK_CTRL edges to read A at, of {reads}")
    ones = np.array([preset.count_at(w["t"], list(w["a"].T), t, vdd) for t in edges])
    return ones, int((ones.sum() + reads // 2) // reads)


def power_mw(w, vdd, t0):
    """Mean power of both supplies from t0 (the bench's REF inverter included)."""
    sel = w["t"] >= t0
    p = -vdd * (w["idda"][sel] + w["iddd"][sel])
    return float(np.trapezoid(p, w["t"][sel]) / (w["t"][sel][-1] - w["t"][sel][0]) * 1e3)


def plot(w, ref, e, t_rel, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, ax = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    ax[0].plot((ref - t_rel) * 1e9, e * 1e12, ".", ms=2)
    ax[0].axhline(150, color="grey", lw=0.5)
    ax[0].axhline(-150, color="grey", lw=0.5)
    ax[0].set_ylabel("t_FB - t_REF (ps)")
    ax[0].set_ylim(-2500, 2500)
    ax[1].plot((w["t"] - t_rel) * 1e9, w["pos"], lw=0.8)
    ax[1].set_ylabel("chain position (cells)")
    ax[2].plot((w["t"] - t_rel) * 1e9, w["prop"], lw=0.3)
    ax[2].set_ylabel("PROP (V)")
    ax[2].set_xlabel("time from release (ns)")
    ax[0].set_title(title, fontsize=9)
    f.tight_layout()
    f.savefig(path, dpi=80)
    plt.close(f)


# ---- TAPS: as the logic picks them for ratio 8 from what the bench measures ----

def tap_table():
    """The committed tap table (rtl/sielto_trim_pkg.sv, read by model/trim.py)."""
    return model_module("trim").read_sv()


def calibration(c, cal_rct_slow, dt=meas_landing.dt_ns):
    """The sequencer's calibration on held-UP dt from its own preset: dt at CAL_RCT, and at the slow
    tap only when the chain runs out at CAL_RCT. Returns dt_cal, dt_slow (None when not run) and
    the logic's Calibration."""
    cell = logic.CAL_PRESET + 1      # dt_ns presets one cell below: from cell CAL_PRESET
    dt_cal = dt(c, cell, rct=logic.CAL_RCT, name="loop_cal")
    if not (math.isfinite(dt_cal) and dt_cal > 0):
        raise ngs.BenchError(f"calibration: held-UP dt {dt_cal} ns at RCT {logic.CAL_RCT}")
    dt_slow = None
    if logic.read_position(logic.CAL_PRESET + logic.CAL_CYCLES * logic.T_REF_NS / dt_cal) >= logic.TOP:
        dt_slow = dt(c, cell, rct=cal_rct_slow, name="loop_cal_slow")
        if not (math.isfinite(dt_slow) and dt_slow > 0):
            raise ngs.BenchError(f"calibration: held-UP dt {dt_slow} ns at the slow tap RCT {cal_rct_slow}")
    cal = logic.calibrate(dt_cal, dt_cal if dt_slow is None else dt_slow)
    if cal.fail:
        raise ngs.BenchError(f"calibration runs out of chain at both taps: dt {dt_cal:.2f}, {dt_slow:.2f} ns")
    return dt_cal, dt_slow, cal


def pick_taps(table, cal, band, land):
    """CPT and RCT for ratio 8 from the landed code, the position the logic reads there and the
    cells calibration moved."""
    pos = logic.read_position(land)
    return table.cpt(RATIO, cal.slow, cal.moved, band, pos), table.rct(RATIO, cal.slow, cal.moved, band, pos)


class Landings:
    """The measured curves as the logic's band search reads them (log interpolation)."""

    def __init__(self, curves):
        self.curves = curves

    def landing(self, band, f_mhz, temp=None):
        pos, f = self.curves[band]
        if not np.all(np.diff(f) > 0):
            raise ngs.BenchError(f"code {band}'s curve is not monotonic: {f}")
        return float(np.interp(math.log(f_mhz), np.log(f), pos))


def taps_mode():
    mode = os.environ.get("LOOP_TAPS", "product")
    if mode not in ("product", "middle"):
        raise ngs.BenchError(f"LOOP_TAPS is '{mode}': 'product' (the default) or 'middle'")
    return mode


def start_calibration(c, pool):
    """The calibration's decks, submitted to run beside the curves' (None at the middle taps)."""
    if taps_mode() == "middle":
        return None
    table = tap_table()
    return table, pool.submit(calibration, c, table.cal_rct_slow)


def taps(curves, band, land, job, f_ref=100.0):
    """CPT, RCT and their figures: the product's from the calibration job, or the middle taps. The
    bench's code must be the one the logic's band search picks on the same curves."""
    if job is None:
        return TAP, TAP, dict(cpt=TAP, rct=TAP, taps_middle=1.0)
    found = logic.band_search(Landings(curves), RATIO + 4, scale=100.0 / f_ref)
    if found.fail or found.band != band:
        raise ngs.BenchError(f"the logic's band search ends in code {found.band} (fail {found.fail}), "
                             f"the bench's landing is in code {band}")
    table, cal_job = job
    dt_cal, dt_slow, cal = cal_job.result()
    cpt, rct = pick_taps(table, cal, band, land)
    fig = dict(cpt=cpt, rct=rct, taps_middle=0.0, dt_cal_ns=dt_cal, cal_moved=cal.moved,
               cal_slow=1.0 if cal.slow else 0.0, landing_read=logic.read_position(land))
    if dt_slow is not None:
        fig["dt_cal_slow_ns"] = dt_slow
    return cpt, rct, fig


# ---- THE SETTLING RUN: fitted oscillator and divider, every other block transistors ----

def osc_fit(vdd, pos, f_mhz, props, gains, shift=0.0):
    """The settling run's oscillator and divider count, fitted at this corner: f = F(position)
    G(PROP), F interpolated in log between the measured positions, G the frequency at each PROP
    over the frequency at VDD/2. F is held at zero while INIT is high. PH integrates f - F_OUT
    (cycles, so it stays small): the output's cycle count is n = PH + F_OUT t. C4P and C4N are
    the count divided by 4, as the ring's OUTP and OUTN: C4P high while INIT holds the phase and
    falling at n = 1, 5, 9, ..., where outbuf_f's output, the flop's clock, rises. D is the
    divider flop's input, changing halfway between those edges: FB comes from the flop itself
    (settle.spice), falling at n = 1 and rising at n = 5 as from the cleared divider."""
    lo, hi = meas_landing.RAILS[0] * vdd, meas_landing.RAILS[1] * vdd
    order = np.argsort(pos)
    pos, lnf = np.asarray(pos, float)[order] + shift, np.log(np.asarray(f_mhz, float)[order] * 1e6)
    table = ", ".join(f"{x:.4f},{y:.6f}" for x, y in zip(pos, lnf))
    gtable = ", ".join(f"{x:.4f},{y:.6f}" for x, y in zip(props, gains))
    f0 = F_OUT * 1e6
    b = " ".join(f"B{k}" for k in range(24))
    total = "+".join(f"v(B{k})" for k in range(24))
    return "\n".join([
        f".subckt osc_fit {b} PROP INIT PH C4P C4N D VSS",
        f"Bpos POS VSS V=({24 * hi:.5f}-({total}))/{hi - lo:.5f}",
        f"Bf F VSS V=v(INIT) > {vdd / 2:.4f} ? 0 : "
        f"1e-9*exp(pwl(v(POS), {table}))*max(pwl(v(PROP), {gtable}), 0.2)",
        "Bph VSS PH I=time > 0 ? v(F) - " + f"{f0 * 1e-9:.6g} : 0",
        "Cph PH VSS 1n",
        "Rph PH VSS 1e12",
        "Rpos POS VSS 1G",   # a diagonal entry for .ic under KLU
        "Rf F VSS 1G",
        # clock edges of about 250 ps, 10 to 90 %, as the ring's
        f"Bcp C4P VSS V={vdd / 2:.4f}*(1-tanh(7*sin(6.283185307*((v(PH)+{f0:.6g}*time)/4+0.75))))",
        f"Bcn C4N VSS V={vdd / 2:.4f}*(1+tanh(7*sin(6.283185307*((v(PH)+{f0:.6g}*time)/4+0.75))))",
        f"Bd D VSS V={vdd / 2:.4f}*(1+tanh(20*sin(6.283185307*(v(PH)+{f0:.6g}*time-3)/8)))",
        ".ends osc_fit"])


def settling_run(c, band, land, f_ref, fit, cpt, rct, guess=()):
    """The preset one cell below the landing, the first reference edge 2 ns before a feedback edge.
    guess: where the operating point's Newton starts (at ff_cold ngspice otherwise falls back to
    a transient operating point of about 13 minutes)."""
    vdd, t_ref, t_rel = c["vdd"], 1e-6 / f_ref, T_REL
    preset = int(round(land)) - 1
    d = deck(c, False, band, preset, t_rel, 1e-3, t_rel + T_PASS1_TRANS, "settle_preset", t_ref, osc=fit,
             step=SETTLE_STEP, cpt=cpt, rct=rct)
    ics = start_state("settle_op", d, least=200, guess=guess)
    pre = simulate(c, "settle_preset", with_state(d, ics), t_rel + T_PASS1_TRANS)
    fb = rising(pre["t"], pre["fb"], vdd / 2)
    later = fb[fb >= t_rel + 3e-9]
    if not len(later):
        raise ngs.BenchError("settle: no feedback edge 3 ns or more after the release")
    t_ref0 = float(later[0]) - 2e-9
    t_stop = t_rel + T_SETTLE
    w = simulate(c, "settle", with_state(deck(c, False, band, preset, t_rel, t_ref0, t_stop, "settle", t_ref, osc=fit,
                                              step=SETTLE_STEP, cpt=cpt, rct=rct), ics), t_stop)
    out = phase_edges(w["t"], w["out"] + F_OUT * 1e6 * w["t"], t_rel + 1e-9)
    fig, ref, e = analyse(w, vdd, t_rel, t_ref0, t_ref, out=out, least=int(T_SETTLE / t_ref) - 4)
    fig.pop("power_mw")
    fig["first_error_ps"] = e[0] * 1e12
    fig["fb_rise_ps"], fig["fb_fall_ps"] = transition_ps(w["t"], w["fb"], vdd)
    plot(w, ref, e, t_rel, ngs.workdir() / f"lock_settle_{c['name']}.png",
         f"Sielto settling run (fitted oscillator and divider), {c['name']}\nband {band}, predicted {land:.2f}, "
         f"preset {preset}, CPT {cpt}, RCT {rct}")
    return fig


# ---- THE TRANSISTOR RUN: every block transistors, started in lock ----

def transistor_decks(c, band, land, f_ref, cpt, rct):
    """The transistor run's decks: chain, active pair and PROP at the transistor curves' landing;
    HOLD until 2 ns before the first reference edge."""
    vdd, t_ref = c["vdd"], 1e-6 / f_ref
    preset = int(math.floor(min(max(land, 0.0), 24.0) + 0.5))
    init = f"Vinit INIT 0 PWL(0 {vdd} 10p 0)"

    def tdeck(name, t_stop, hold_until, t_first):
        hold = f"Vhold HOLD 0 PWL(0 {vdd} {hold_until:.9e} {vdd} {hold_until + 50e-12:.9e} 0)"
        return deck(c, False, band, preset, 1.0, t_first, t_stop, name, t_ref, init=init, hold=hold, cpt=cpt,
                    rct=rct)
    return tdeck


def transistor_run(c, land, f_ref, tdeck, ics):
    """From the operating point ics of tdeck's first pass; the first reference edge comes 100 ps
    before a feedback edge of that pass."""
    from step import lock_ics
    vdd, t_ref = c["vdd"], 1e-6 / f_ref
    d = tdeck("trans_pass1", T_PASS1_TRANS, 1.0, T_PROBE)
    held = {i.split("=")[0] for i in lock_ics(vdd, land)}
    ics = [i for i in ics if i.split("=")[0] not in held] + lock_ics(vdd, land)
    p1 = simulate(c, "trans_pass1", with_state(d, ics), T_PASS1_TRANS)
    fb = rising(p1["t"], p1["fb"], vdd / 2)
    fb = fb[(fb > 4e-9) & (fb < T_PROBE - 0.5e-9)]
    probe = rising(p1["t"], p1["ref"], vdd / 2)
    if not len(fb) or len(probe) != 1:
        raise ngs.BenchError(f"transistor run: {len(fb)} feedback edges between 4 ns and the probe, "
                             f"{len(probe)} probe edges in the first pass")
    delay = float(probe[0]) - T_PROBE
    # REF's edge 100 ps before that feedback edge: the pulse leads it by the inverter's delay
    t_first = float(fb[-1]) - EARLY - delay
    t_stop = t_first + N_TRANSISTOR * t_ref + 3e-9
    w = simulate(c, "trans", with_state(tdeck("trans", t_stop, t_first - 2e-9, t_first), ics), t_stop)
    ref, e = errors(w, vdd, t_first - 1e-9, t_ref)
    ref, e = ref[:N_TRANSISTOR + 1], e[:N_TRANSISTOR + 1]
    if len(ref) < N_TRANSISTOR + 1:
        raise ngs.BenchError(f"transistor run: {len(ref)} reference edges of {N_TRANSISTOR + 1}")
    fig = judge_short(w, vdd, ref, e, t_ref, N_JUDGED)
    fig["ref_delay_ps"] = delay * 1e12
    fig["fb_rise_ps"], fig["fb_fall_ps"] = transition_ps(w["t"], w["fb"], vdd)
    return fig, ref, e


def judge_short(w, vdd, ref, e, t_ref, judged):
    """Figures of a run started in lock: output edges per reference cycle, the first correction,
    and static phase, wander, spurs, position and power over the last `judged` cycles."""
    out = rising(w["t"], w["out"], vdd / 2)
    counts = edges_per_reference(ref, out)
    fig = dict(edges_per_ref=float(np.mean(counts)), edge_count_misses=float(np.sum(counts != RATIO + 4)),
               first_error_ps=float(e[0] * 1e12))
    before = np.interp(ref[0] - 0.2e-9, w["t"], w["prop"])
    after = np.interp(ref[0] + 3e-9, w["t"], w["prop"])
    fig["prop_step_mv"] = float((after - before) * 1e3)
    fig["error_change_ps"] = float((e[1] - e[0]) * 1e12)
    pp, rms = wander(e[-judged:])
    fig.update(static_phase_ps=float(np.mean(e[-judged:]) * 1e12), wander_pp_ps=pp * 1e12, wander_rms_ps=rms * 1e12)
    t0 = ref[-judged - 1]
    fig.update(spurs(out[(out >= t0) & (out < ref[-1])], t_ref, judged))
    sel = (w["t"] >= t0) & (w["t"] <= ref[-1])
    fig["final_position"] = float(np.mean(w["pos"][sel]))
    fig["power_mw"] = power_mw({k: v[w["t"] <= ref[-1]] for k, v in w.items()}, vdd, t0)
    return fig


def two_runs(c, start):
    """The specification's two-run form: the settling run and the transistor run."""
    props = [c["vdd"] / 2 + d for d in PROP_POINTS]
    jobs = int(os.environ.get("SIELTO_JOBS", "2"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        cal = start_calibration(c, pool)
        curves, band, land, f_prop = meas_landing.curves(c, F_OUT, props=props, coarse=6)
        cpt, rct, tap_fig = taps(curves, band, land, cal)
    f_mid = f_prop[PROP_POINTS.index(0.0)]
    gains = [f / f_mid for f in f_prop]
    pos, f = curves[band]
    shift = float(os.environ.get("LOOP_FIT_SHIFT", "0"))
    fit = osc_fit(c["vdd"], pos, f, props, gains, shift)
    (ngs.workdir() / "osc_fit.spice").write_text(fit + "\n")
    print(f"* band {band}, 800 MHz lands at cell {land:.2f}; CPT {cpt}, RCT {rct}; fitted on {len(pos)} "
          f"positions and {len(props)} PROP points, shift {shift:+.2f} cell", file=sys.stderr)
    f_ref = F_OUT / 8
    tdeck = transistor_decks(c, band, land, f_ref, cpt, rct)
    op = start_state("trans_op", tdeck("trans_pass1", T_PASS1_TRANS, 1.0, T_PROBE))
    with ThreadPoolExecutor(max_workers=min(jobs, 2)) as pool:
        settle = pool.submit(settling_run, c, band, land, f_ref, fit, cpt, rct, shared_guess(op))
        trans = pool.submit(transistor_run, c, land, f_ref, tdeck, op)
        s = settle.result()
        t, ref, e = trans.result()
    fig = combine(s, t, gains, land, shift)
    fig.update(tap_fig)
    fig["band"] = band
    return fig


def combine(s, t, gains, land, shift):
    """The bench's figures from the settling run's s and the transistor run's t: the rows' under
    their own names, every other one suffixed with its run."""
    kp_sign = np.sign(gains[PROP_POINTS.index(0.2)] - gains[PROP_POINTS.index(-0.2)])
    right = t["prop_step_mv"] * kp_sign > 0 and t["error_change_ps"] < 0 and t["first_error_ps"] > 0
    t = dict(t)
    fig = {k: s[k] for k in ("locked", "lock_time_ns", "static_phase_ps", "spur_dbc") if k in s}
    fig.update({f"{k}_settle": v for k, v in s.items()})
    fig["landing_gap_cells_settle"] = s["final_position"] - land
    fig["power_mw"] = t.pop("power_mw")
    fig.update({f"{k}_transistor": v for k, v in t.items()})
    fig.update(correction_right_transistor=1.0 if right else 0.0,
               landing_gap_cells_transistor=t["final_position"] - land,
               cell_gap_runs=t["final_position"] - s["final_position"],
               landing_cell=land, fit_shift_cells=shift, kp_rel_per_v=float(
                   (gains[PROP_POINTS.index(0.2)] - gains[PROP_POINTS.index(-0.2)]) / 0.4))
    return fig


def report(fig):
    """The figures as signoff reads them, one `name = number` a line."""
    return "\n".join(f"{key} = {fig[key]:.6g}" for key in sorted(fig))


def whole(c, args):
    """The whole transistor loop from the preset (LOOP_RUN=whole), or the stand-ins (--standin).
    LOOP_BAND holds that code from the band search's preset, with no landing, and reads A as the
    search does."""
    quarter = os.environ.get("LOOP_LANDING")
    held = os.environ.get("LOOP_BAND")
    if args.standin:
        band, land, f_ref = 0, 24 * np.log2(F_OUT / 560.0), 100.0
        cpt, rct, tap_fig = TAP, TAP, dict(cpt=TAP, rct=TAP, taps_middle=1.0)
    elif held:
        if held not in ("0", "1", "2", "3") or taps_mode() != "middle":
            raise ngs.BenchError(f"LOOP_BAND is '{held}': a code 0 to 3, at the band search's taps (LOOP_TAPS=middle)")
        band, land, f_ref = int(held), None, 100.0
        cpt, rct, tap_fig = taps(None, band, land, None)
    else:
        with ThreadPoolExecutor(max_workers=2) as pool:
            cal = start_calibration(c, pool)
            curves, band, land = meas_landing.curves(c, F_OUT)
            f_ref = 100.0
            if quarter:
                # the reference that puts the landing at the fraction `quarter` of its cell
                x = np.floor(land) + float(quarter)
                pos, f = curves[band]
                f_ref = float(np.exp(np.interp(x, pos, np.log(f)))) / N
                land = x
            cpt, rct, tap_fig = taps(curves, band, land, cal, f_ref=f_ref)
    t_ref = 1e-6 / f_ref
    preset = logic.MID if held else int(round(land)) - 1
    where = "(code held)" if held else f"lands at cell {land:.2f}"
    print(f"* band {band}, {N * f_ref:.1f} MHz {where}, preset {preset}, REF {f_ref:.3f} MHz, "
          f"CPT {cpt}, RCT {rct}", file=sys.stderr)
    # Pass 0: the preset's operating point (INIT high: the ring stopped, the divider cleared).
    # Pass 1: the release with no REF, to find the feedback's first edges from the stopped ring.
    t_rel = T_REL
    d = deck(c, args.standin, band, preset, t_rel, 1e-3, t_rel + T_PASS1, "loop_preset", t_ref, cpt=cpt, rct=rct)
    ics = start_state("loop_op", d)
    pre = simulate(c, "loop_preset", with_state(d, ics), t_rel + T_PASS1)
    fb = rising(pre["t"], pre["fb"], c["vdd"] / 2)
    fb = fb[fb > t_rel]
    if len(fb) < 2:
        raise ngs.BenchError("the feedback does not run after the release")
    period = float(np.mean(np.diff(fb)))
    # The first reference edge leads a feedback edge by 2 ns and comes at least 1 ns after the
    # release (the PFD's reset released first); pass 2 is identical to pass 1 until that edge. The
    # pulse falls one inverter delay (about 30 ps, read in pass 2) before REF rises.
    later = fb[fb >= t_rel + 3e-9]
    if not len(later):
        raise ngs.BenchError("no feedback edge 3 ns or more after the release in the first pass")
    t_ref0 = float(later[0]) - 2e-9
    # Pass 2: the whole loop; identical to pass 1 until the release.
    w = simulate(c, "loop", with_state(deck(c, args.standin, band, preset, t_rel, t_ref0, t_rel + T_RUN, "loop", t_ref,
                                            cpt=cpt, rct=rct, reads=bool(held)), ics), t_rel + T_RUN, reads=bool(held))
    fig, ref, e = analyse(w, c["vdd"], t_rel, t_ref0, t_ref, least=int(T_RUN / t_ref) - 10)
    fig.update(band=band, preset_cell=preset, f_preset_fb_mhz=1e-6 / period, first_fb_ns=(fb[0] - t_rel) * 1e9,
               f_ref_mhz=f_ref, first_error_ps=e[0] * 1e12)
    if held:
        ones, read = band_reads(w, c["vdd"])
        fig.update(ones_read=read, ones_mean=float(np.mean(ones)), ones_min=int(ones.min()), ones_max=int(ones.max()))
    else:
        fig.update(landing_cell=land, landing_gap_cells=fig["final_position"] - land)
    fig.update(tap_fig)
    tag = f"_n{N}_band{band}" if held else "_quarter" if quarter else ""
    plot(w, ref, e, t_rel, ngs.workdir() / f"lock_{c['name']}{tag}.png",
         f"Sielto {'stand-ins' if args.standin else 'transistors'}, {c['name']}, {N * f_ref:.1f} MHz\n"
         f"band {band}, {'held' if held else f'predicted {land:.2f}'}, preset {preset}, CPT {cpt}, RCT {rct}")
    return fig


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standin", action="store_true", help="the behavioural loop (a bench aid)")
    args = parser.parse_args()
    c = ngs.corner()
    start = time.time()
    # CI's loop: the two runs; make loop and loop-corners: the whole transistor loop
    mode = os.environ.get("LOOP_RUN", "two")
    if mode not in ("two", "whole"):
        raise ngs.BenchError(f"LOOP_RUN is '{mode}': 'two' (the default) or 'whole'")
    if not 4 <= N <= 8 or (N != 8 and mode == "two"):
        raise ngs.BenchError(f"LOOP_N is {N}: 4 to 8 in the whole loop, 8 in the two-run form")
    fig = whole(c, args) if mode == "whole" or args.standin else two_runs(c, start)
    fig["wall_s"] = time.time() - start
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    fig["cpu_s"] = children.ru_utime + children.ru_stime
    print(report(fig))
    print(f"* loop at {c['name']}: {fig['wall_s']:.0f} s, ngspice CPU {fig['cpu_s']:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ngs.BenchError as error:
        sys.exit(f"loop: {error}")
