#!/usr/bin/env python3
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngs  # noqa: E402
import loop  # noqa: E402
import meas_chain  # noqa: E402
import meas_landing  # noqa: E402

# the model's logic, trim and cycle; `loop` above stays the bench's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import cycle  # noqa: E402
import logic  # noqa: E402
import trim  # noqa: E402
from chain import WIDTHS_PS, ChainGain  # noqa: E402

T_REF = 10e-9
STEP = 300e-12
N_SETTLE, N_STEADY, N_BETWEEN, N_AFTER = 10, 50, 40, 40
TAIL = (3, 40)          # cycles 4 to 40 of each step
T_PASS = 40e-9          # each held pass
T_REF_EDGE = 3e-9       # its reference edge, before the end
T_INIT = 10e-12         # INIT's fall: the preset acts for a few ps only
N_PASSES = 3            # held passes that place the chain
GAP_CELLS = 0.003       # accepted start gap: about 1 ps a cycle at 2.9 % a cell


def ref_pwl(vdd, t_first, n, shift):
    """Edge k of the pulse into the kit inverter falls at t_first + k T + shift(k); REF rises one
    gate delay later and stays high 5 ns."""
    pts = [(0.0, vdd)]
    for k in range(n):
        t = t_first + k * T_REF + shift(k)
        pts += [(t - 25e-12, vdd), (t + 25e-12, 0.0), (t + 4.975e-9, 0.0), (t + 5.025e-9, vdd)]
    return ["Vrefin REFIN 0 PWL(" + " ".join(f"{t:.9e} {v:.4f}" for t, v in pts) + ")",
            "Xrefinv REFIN VSS VSS VDDD VDDD REF sky130_fd_sc_hd__inv_2"]


def lock_ics(vdd, x):
    """The chain at position x as it holds it at lock (meas_landing.bvals), and PROP at VDD/2."""
    b = meas_landing.bvals(x, vdd)
    ics = [f"v(xs.b{k})={v:.4f}" for k, v in enumerate(b)]
    ics += [f"v(a{k})={vdd if v < vdd / 2 else 0.0:.4f}" for k, v in enumerate(b)]
    ics.append(f"v(xs.prop)={vdd / 2:.4f}")
    return ics


def preset_of(x):
    return int(math.floor(min(max(x, 0.0), 24.0) + 0.5))


def step_deck(c, taps, preset, name, t_stop, hold_until, ref_lines):
    band, ratio, cpt, rct = taps
    vdd = c["vdd"]
    return loop.deck(c, False, band, preset, 1.0, ref_lines, t_stop, name, T_REF, ratio=ratio,
                     step=1 / (50 * 100e6 * (4 + ratio)), cpt=cpt, rct=rct,
                     init=f"Vinit INIT 0 PWL(0 {vdd} {T_INIT:.3g} 0)",
                     hold=f"Vhold HOLD 0 PWL(0 {vdd} {hold_until:.9e} {vdd} {hold_until + 50e-12:.9e} 0)")


class MeasuredCurves:
    """The bench's VCO curves as the logic's band search reads them; measure(code) gives a code's
    curve when the search first reads it."""

    def __init__(self, cur, measure=None):
        self.cur, self.measure = cur, measure

    def landing(self, band, f_mhz, temp=None):
        if band not in self.cur and self.measure:
            self.cur[band] = self.measure(band)
        pos, f = self.cur[band]
        if not np.all(np.diff(f) > 0):
            raise ngs.BenchError(f"code {band}'s curve is not monotonic: {f}")
        return float(np.interp(math.log(f_mhz), np.log(f), pos))


def log_slope(cur, band, x):
    """d ln f / dx of the measured curve at x (per cell)."""
    pos, f = cur[band]
    n = min(max(int(math.floor(x)), pos[0]), pos[-1] - 1)
    return float(np.interp(n + 1, pos, np.log(f)) - np.interp(n, pos, np.log(f)))


def wander(steady):
    """Peak-to-peak and rms about the mean of the steady errors."""
    s = np.asarray(steady, dtype=float)
    if s.ndim != 1 or s.size < 2 or not np.all(np.isfinite(s)):
        raise ValueError(f"wander: {s.size} steady values, finite: {bool(np.all(np.isfinite(s)))}")
    return float(s.max() - s.min()), float(np.sqrt(np.mean((s - s.mean()) ** 2)))


def transient(e, first, last):
    """Largest |e - mean of e[first:last]| over every cycle before last."""
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or not 0 <= first < last <= e.size or not np.all(np.isfinite(e[:last])):
        raise ValueError(f"transient: window {first}:{last} of {e.size} values, or a value missing")
    return float(np.max(np.abs(e[:last] - e[first:last].mean())))


def tail_gi(dev, seq, first, last, lo=1e-4, hi=0.2):
    """The Gi whose model sequence seq(gi) best fits dev[first:last] (least squares): a log grid,
    then a bounded refinement about its best point."""
    from scipy.optimize import minimize_scalar
    dev = np.asarray(dev, dtype=float)
    if dev.ndim != 1 or not 0 <= first < last <= dev.size or not np.all(np.isfinite(dev[first:last])):
        raise ValueError(f"tail_gi: window {first}:{last} of {dev.size} values, or a value missing")
    cost = lambda gi: float(np.sum((dev[first:last] - np.asarray(seq(gi))[first:last]) ** 2))
    grid = np.geomspace(lo, hi, 120)
    k = int(np.argmin([cost(g) for g in grid]))
    r = minimize_scalar(cost, bounds=(grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]), method="bounded",
                        options=dict(xatol=1e-6, maxiter=200))
    return float(r.x)


def fit(dev, seq):
    """Gp and Gi of the linear model that best fit the transistor deviations (least squares)."""
    from scipy.optimize import minimize
    cost = lambda g: float(np.sum((dev - seq(g[0], g[1])) ** 2))
    best = min(((gp, gi) for gp in np.linspace(0.05, 0.8, 16) for gi in np.linspace(0.002, 0.06, 16)), key=cost)
    r = minimize(cost, best, method="Nelder-Mead", options=dict(xatol=1e-4, fatol=1e-3, maxiter=400))
    return r.x


def held_pass(c, taps, state, x, k, f_mhz):
    """HOLD high for T_PASS from the chain at x: the output frequency from T_PASS/3, the feedback's
    rising edges, and REF's delay from the bench's edge, all before one reference edge at the end."""
    vdd = c["vdd"]
    name = f"step_pass{k}"
    t_edge = T_PASS - T_REF_EDGE
    d = step_deck(c, taps, preset_of(x), name, T_PASS, 1.0, ref_pwl(vdd, t_edge, 1, lambda n: 0.0))
    held = {i.split("=")[0] for i in lock_ics(vdd, x)}
    ics = [i for i in state if i.split("=")[0] not in held] + lock_ics(vdd, x)
    w = loop.simulate(c, name, loop.with_state(d, ics), T_PASS)
    out = loop.rising(w["t"], w["out"], vdd / 2)
    out = out[(out > T_PASS / 3) & (out < t_edge)]
    fb = loop.rising(w["t"], w["fb"], vdd / 2)
    fb = fb[(fb > 10e-9) & (fb < t_edge)]
    ref = loop.rising(w["t"], w["ref"], vdd / 2)
    if len(out) < 8 or len(fb) < 2 or len(ref) != 1:
        raise ngs.BenchError(f"{name}: {len(out)} output, {len(fb)} feedback and {len(ref)} reference edges")
    return (len(out) - 1) / (out[-1] - out[0]) / 1e6, fb, ics, float(ref[0] - t_edge)


def main():
    c = ngs.corner()
    vdd = c["vdd"]
    start = time.time()
    ratio = int(os.environ.get("STEP_RATIO", "0"))
    n_div = 4 + ratio
    f_mhz = 100.0 * n_div

    # LANDING AND TAPS
    coarse = list(range(0, meas_landing.NPOS, 4))
    cur = {}
    measure = lambda code: (coarse, meas_landing.curve(c, code, coarse, f_mhz, f"stepvco_c{code}"))
    found = logic.band_search(MeasuredCurves(cur, measure), n_div)
    if found.fail:
        raise ngs.BenchError(f"the band search finds no code for {f_mhz:.0f} MHz on the measured curves")
    band = found.band
    land = meas_landing.refine(c, cur, band, found.x, f_mhz, name="stepvco")
    pos = logic.read_position(land)
    table = trim.read_sv()
    dt_cal = meas_landing.dt_ns(c, land, rct=logic.CAL_RCT)
    if logic.read_position(logic.CAL_PRESET + logic.CAL_CYCLES * logic.T_REF_NS / dt_cal) < logic.TOP:
        cal = logic.calibrate(dt_cal, dt_cal)
    else:
        cal = logic.calibrate(dt_cal, meas_landing.dt_ns(c, land, rct=table.cal_rct_slow))
    if cal.fail:
        raise ngs.BenchError(f"calibration runs out of chain (dt {dt_cal:.2f} ns at RCT {logic.CAL_RCT})")
    cpt = table.cpt(ratio, cal.slow, cal.moved, band, pos)
    rct = table.rct(ratio, cal.slow, cal.moved, band, pos)
    taps = (band, ratio, cpt, rct)

    # GAINS AT THE TAPS
    # the model's gains and g(dt) beside the transistor run, in the bench's second slot
    def block_gains():
        kp = meas_landing.kp_mhz_per_v(c, band, land, f_mhz)
        ko = meas_landing.cell_step_mhz(cur, band, land)
        prop = meas_landing.prop_v_per_ns(c, cpt=cpt)
        dt = meas_landing.dt_ns(c, land, rct=rct)
        gp, gi = meas_landing.gains(kp, f_mhz, prop, ko, dt)
        chain = meas_chain.gain_curve(c, land, dt_up_ns=dt, rct=rct, name="step_chain_gain")
        try:
            g = ChainGain.from_figures(chain)
        except (KeyError, ValueError) as error:
            raise ngs.BenchError(f"the chain's g(dt) at {land:.2f}: {error}")
        print(f"* Kp {kp:.1f} MHz/V, Ko {ko:.2f} MHz, Icp/Cp {prop:.4f} V/ns, dt {dt:.2f} ns: Gp {gp:.4f}, "
              f"Gi {gi:.5f}; g(dt) " + ", ".join(f"{chain[f'chain_gain_w{w}']:.2f}" for w in WIDTHS_PS) +
              f" at 5 .. 1000 ps, odd step {chain['chain_odd_step_ps']:.1f} ps ({time.time() - start:.0f} s)",
              file=sys.stderr)
        return kp, ko, prop, dt, gp, gi, chain, g

    pool = ThreadPoolExecutor(max_workers=1)
    gains_job = pool.submit(block_gains)
    t_blocks = time.time() - start
    print(f"* code {band}, {f_mhz:.0f} MHz lands at {land:.2f}; calibration moved {cal.moved} (dt {dt_cal:.2f} ns): "
          f"CPT {cpt}, RCT {rct} ({t_blocks:.0f} s)", file=sys.stderr)

    # START POSITION
    # The curves put the pair within 0.1 to 0.2 cell of where the loop rests, a phase ramp of 30 to
    # 60 ps a cycle; held passes measure the ring's frequency there and move the pair by the secant.
    d = step_deck(c, taps, preset_of(land), "step_op", T_PASS, 1.0, ref_pwl(vdd, 1e-3, 1, lambda n: 0.0))
    state = loop.start_state("step_op", d)
    slope = log_slope(cur, band, land)
    x, tried = land, []
    for k in range(N_PASSES):
        f, fb, ics, ref_delay = held_pass(c, taps, state, x, k, f_mhz)
        tried.append((x, math.log(f / f_mhz)))
        gap = -tried[-1][1] / slope
        print(f"* pass {k}: chain at {x:.4f}, {f:.3f} MHz, gap {gap:+.4f} cell", file=sys.stderr)
        if abs(gap) < GAP_CELLS or k == N_PASSES - 1:
            break
        if len(tried) > 1 and abs(tried[-1][0] - tried[-2][0]) > 1e-4:
            measured = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            slope = measured if measured > 0 else slope
        x = min(max(x - tried[-1][1] / slope, 0.0), 24.0)
    period = float(np.mean(np.diff(fb)))

    # STEPS
    # REF's first rising edge on a feedback edge after the held pass's window: no phase error
    t_first = fb[-1] + math.ceil((T_PASS + 2e-9 - fb[-1]) / period) * period
    n_edges = N_SETTLE + N_STEADY + N_BETWEEN + N_AFTER + 1
    k1 = N_SETTLE + N_STEADY
    shift = lambda k: STEP if k1 <= k < k1 + N_BETWEEN else 0.0
    t_stop = t_first + (n_edges - 1) * T_REF + 2e-9
    d = step_deck(c, taps, preset_of(x), "step", t_stop, t_first - 2e-9,
                  ref_pwl(vdd, t_first - ref_delay, n_edges, shift))
    w = loop.simulate(c, "step", loop.with_state(d, ics), t_stop)
    kp, ko, prop, dt, gp, gi, chain, g = gains_job.result()
    pool.shutdown()
    ref, e = loop.errors(w, vdd, t_first - 1e-9, T_REF)
    if len(ref) < n_edges or not np.all(np.isfinite(e[:n_edges])):
        raise ngs.BenchError(f"step: {len(ref)} reference edges, {np.sum(~np.isfinite(e))} without a feedback edge")
    e = e[:n_edges - 1] * 1e12

    # FIGURES
    steady = e[N_SETTLE:k1]
    dev = e[k1:k1 + N_BETWEEN + N_AFTER] - steady.mean()
    seq = lambda a, b, chain=None: cycle.step_sequence(a, b, step_ps=STEP * 1e12, n_steady=N_STEADY,
                                                       n_between=N_BETWEEN, n_after=N_AFTER, chain=chain)
    model = seq(gp, gi, g)
    linear = seq(gp, gi)
    pp, rms = wander(steady)
    gp_fit, gi_fit = fit(dev, seq)
    fig = dict(step_error_pct=float(np.max(np.abs(dev - model)) / (STEP * 1e12) * 100),
               step_error_linear_pct=float(np.max(np.abs(dev - linear)) / (STEP * 1e12) * 100),
               transient_ps=transient(e, N_SETTLE, k1), wander_pp_ps=pp, wander_rms_ps=rms,
               gi_tail_up=tail_gi(dev, lambda g: seq(gp, g), TAIL[0], TAIL[1]),
               gi_tail_down=tail_gi(dev, lambda g: seq(gp, g), N_BETWEEN + TAIL[0], N_BETWEEN + TAIL[1]),
               steady_phase_ps=float(steady.mean()), first_error_ps=float(e[0]),
               gp=gp, gi=gi, gp_fit=gp_fit, gi_fit=gi_fit, cpt=cpt, rct=rct, dt_ns=dt, dt_cal_ns=dt_cal,
               moved=cal.moved, band=band, landing_cell=land, ref_delay_ps=ref_delay * 1e12, start_cell=x, start_gap_cell=gap, passes=len(tried),
               kp_mhz_per_v=kp, ko_mhz=ko, prop_v_per_ns=prop, ratio_n=n_div, blocks_s=t_blocks)
    fig.update(chain)
    plot(e, steady.mean(), model, linear, k1, ngs.workdir() / f"step_{c['name']}_n{n_div}.png",
         f"Sielto transistors, {c['name']}, {f_mhz:.0f} MHz, CPT {cpt}, RCT {rct}: steps of +-300 ps; "
         f"model Gp {gp:.3f}, Gi {gi:.4f}, g(dt) at {land:.2f}")
    np.savetxt(ngs.workdir() / "step_errors_ps.txt", e)
    fig["wall_s"] = time.time() - start
    fig["cpu_s"] = sum(ngs.CPU.values())
    for key in sorted(fig):
        print(f"{key} = {fig[key]:.6g}")
    print(f"* step at {c['name']}: {fig['wall_s']:.0f} s ({fig['cpu_s']:.0f} s of ngspice CPU)", file=sys.stderr)


def plot(e, mean, model, linear, k1, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, ax = plt.subplots(figsize=(6.4, 3.4))
    n = np.arange(len(e)) - k1
    ax.plot(n, e - mean, ".", ms=3, label="transistors")
    ax.plot(np.arange(len(model)), model, "-", lw=1, label="model, bench gains and g(dt)")
    ax.plot(np.arange(len(linear)), linear, ":", lw=1, label="model, g = 1")
    ax.set_xlabel("reference cycle from the first step")
    ax.set_ylabel("phase error less steady mean (ps)")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=8)
    f.tight_layout()
    f.savefig(path, dpi=80)
    plt.close(f)


if __name__ == "__main__":
    try:
        main()
    except ngs.BenchError as error:
        sys.exit(f"step: {error}")
