#!/usr/bin/env python3
"""Bench `step`: the transistor loop's answer to reference phase steps, against the model.

At ratio 4 (400 MHz: half the time points of 800 MHz; design review R19, R24; ratio 5 with
STEP_RATIO=1, R9). First the gains at the landing point, from short block decks with the real
bias (meas_landing), fixed before the loop runs (C2):
  Gp = (Kp/f)(Icp/Cp)T_hold, Gi = (Ko/f)T/dt   Kp from PROP +-0.1 V, Icp/Cp from the pump driven
  by the pfd, T_hold = REF's high time (5 ns), Ko (the landing cell's step) and dt (UP held from a
  preset at the landing cell) from the VCO curves and intpath.
Then the loop, started in lock: the operating point with INIT high (the ring stopped, the divider
cleared, the chain preset to the cells below the landing; kit's default options, R18), then the
active pair at the landing's voltages and PROP at VDD/2 by initial conditions; INIT falls over the
first 10 ps (the ring starts, the chain keeps its initial conditions), HOLD stays high until the
first reference edge, which comes at a feedback edge (no phase error); a first pass with HOLD
always high finds that edge. Then 20 settling cycles, 50 steady cycles, REF's edges 300 ps later
(+300 ps step), and 40 cycles later back (-300 ps step), each judged over its next 40 cycles.
Figures:
  step_error_pct    largest |(e - mean of the 50 steady cycles) - model| over the 80 judged cycles,
                    as a share of the step (specification, How the rows are read)
  transient_ps      largest |e - its steady mean| over the 50 steady cycles, 20 cycles after release
  gp, gi            the gains the model ran with; gp_fit, gi_fit: fitted to the transistor sequence
                    (a diagnostic only, R10)
  wall_s            the bench's own wall time
"""
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.append(str(Path(__file__).resolve().parent.parent / "model"))
import ngs  # noqa: E402
import loop  # noqa: E402
import meas_landing  # noqa: E402

T_REF = 10e-9
STEP = 300e-12
N_SETTLE, N_STEADY, N_BETWEEN, N_AFTER = 20, 50, 40, 40
T_PASS1 = 40e-9
T_INIT = 10e-12      # INIT's fall at the start: the preset acts on the chain for a few ps only


def ref_pwl(vdd, t_first, n, shift):
    """The bench's pulse into the kit inverter: edge k falls at t_first + k T + shift(k), so REF
    rises one gate delay later; REF high for 5 ns."""
    pts = [(0.0, vdd)]
    for k in range(n):
        t = t_first + k * T_REF + shift(k)
        pts += [(t - 25e-12, vdd), (t + 25e-12, 0.0), (t + 4.975e-9, 0.0), (t + 5.025e-9, vdd)]
    return ["Vrefin REFIN 0 PWL(" + " ".join(f"{t:.9e} {v:.4f}" for t, v in pts) + ")",
            "Xrefinv REFIN VSS VSS VDDD VDDD REF sky130_fd_sc_hd__inv_2"]


def lock_ics(vdd, land):
    """Initial conditions of the chain at position land (the VCO bench's B pattern) and PROP."""
    b = meas_landing.bvals(land, vdd)
    ics = [f"v(xs.b{k})={v:.4f}" for k, v in enumerate(b)]
    ics += [f"v(a{k})={vdd if v < vdd / 2 else 0.0:.4f}" for k, v in enumerate(b)]
    ics.append(f"v(xs.prop)={vdd / 2:.4f}")
    return ics


def step_deck(c, band, land, ratio, name, t_stop, hold_until, ref_lines):
    vdd = c["vdd"]
    # INIT high at the operating point only (the ring stopped, the chain preset to the cells below
    # the active pair's upper cell); HOLD until the first edge.
    preset = int(math.floor(min(max(land, 0.0), 24.0) + 0.5))
    return loop.deck(c, False, band, preset, 1.0, ref_lines, t_stop, name, T_REF, ratio=ratio,
                     step=1 / (50 * 100e6 * (4 + ratio)), init=f"Vinit INIT 0 PWL(0 {vdd} {T_INIT:.3g} 0)",
                     hold=f"Vhold HOLD 0 PWL(0 {vdd} {hold_until:.9e} {vdd} {hold_until + 50e-12:.9e} 0)")


def fit(dev, seq):
    """Gp and Gi of the linear model that best fit the transistor deviations (least squares)."""
    from scipy.optimize import minimize
    cost = lambda g: float(np.sum((dev - seq(g[0], g[1])) ** 2))
    best = min(((gp, gi) for gp in np.linspace(0.05, 0.8, 16) for gi in np.linspace(0.002, 0.06, 16)), key=cost)
    r = minimize(cost, best, method="Nelder-Mead", options=dict(xatol=1e-4, fatol=1e-3, maxiter=400))
    return r.x


def main():
    try:
        import cycle   # the cycle model's step_sequence (model/cycle.py)
    except ImportError as error:
        raise ngs.BenchError(f"the model's cycle module is missing ({error}): no sequence to compare with")
    c = ngs.corner()
    vdd = c["vdd"]
    start = time.time()
    ratio = int(os.environ.get("STEP_RATIO", "0"))
    n_div = 4 + ratio
    f_mhz = 100.0 * n_div
    # Gains at the landing point, fixed before the loop runs.
    cur, band, land = meas_landing.curves(c, f_mhz, name="stepvco")
    kp = meas_landing.kp_mhz_per_v(c, band, land, f_mhz)
    ko = meas_landing.cell_step_mhz(cur, band, land)
    prop = meas_landing.prop_v_per_ns(c)
    dt = meas_landing.dt_ns(c, land)
    gp, gi = meas_landing.gains(kp, f_mhz, prop, ko, dt)
    t_blocks = time.time() - start
    print(f"* band {band}, {f_mhz:.0f} MHz lands at {land:.2f}; Kp {kp:.1f} MHz/V, Ko {ko:.2f} MHz, "
          f"Icp/Cp {prop:.4f} V/ns, dt {dt:.2f} ns: Gp {gp:.4f}, Gi {gi:.5f} ({t_blocks:.0f} s)", file=sys.stderr)
    # Pass 0: the operating point with INIT high (loop.start_state), then the chain and PROP at the
    # landing. Pass 1: HOLD high throughout, to find the feedback's edges.
    d = step_deck(c, band, land, ratio, "step_pass1", T_PASS1, 1.0, ref_pwl(vdd, 1e-3, 1, lambda k: 0.0))
    ics = loop.start_state("step_op", d)
    held = {i.split("=")[0] for i in lock_ics(vdd, land)}
    ics = [i for i in ics if i.split("=")[0] not in held] + lock_ics(vdd, land)
    p1 = loop.simulate(c, "step_pass1", loop.with_state(d, ics), T_PASS1)
    fb = loop.rising(p1["t"], p1["fb"], vdd / 2)
    fb = fb[fb > 10e-9]
    if len(fb) < 2:
        raise ngs.BenchError("step: the feedback does not run with the loop held")
    period = float(np.mean(np.diff(fb)))
    # the first reference edge on a feedback edge after pass 1's window ends: no phase error
    k = int(np.ceil((T_PASS1 + 2e-9 - fb[-1]) / period))
    t_first = fb[-1] + k * period
    hold_until = t_first - 2e-9
    n_edges = N_SETTLE + N_STEADY + N_BETWEEN + N_AFTER + 1
    k1 = N_SETTLE + N_STEADY
    shift = lambda k: STEP if k1 <= k < k1 + N_BETWEEN else 0.0
    t_stop = t_first + (n_edges - 1) * T_REF + 2e-9
    d = step_deck(c, band, land, ratio, "step", t_stop, hold_until, ref_pwl(vdd, t_first, n_edges, shift))
    w = loop.simulate(c, "step", loop.with_state(d, ics), t_stop, minutes=95)
    ref, e = loop.errors(w, vdd, t_first - 1e-9, T_REF)
    if len(ref) < n_edges or not np.all(np.isfinite(e[:n_edges])):
        raise ngs.BenchError(f"step: {len(ref)} reference edges, {np.sum(~np.isfinite(e))} without a feedback edge")
    e = e[:n_edges - 1] * 1e12
    steady = e[N_SETTLE:k1]
    dev = e[k1:k1 + N_BETWEEN + N_AFTER] - steady.mean()
    seq = lambda a, b: cycle.step_sequence(a, b, step_ps=STEP * 1e12, n_steady=N_STEADY, n_between=N_BETWEEN,
                                           n_after=N_AFTER)
    model = seq(gp, gi)
    fig = dict(step_error_pct=float(np.max(np.abs(dev - model)) / (STEP * 1e12) * 100),
               transient_ps=float(np.max(np.abs(steady - steady.mean()))),
               steady_phase_ps=float(steady.mean()), gp=gp, gi=gi, kp_mhz_per_v=kp, ko_mhz=ko,
               prop_v_per_ns=prop, dt_ns=dt, band=band, landing_cell=land, ratio_n=n_div,
               first_error_ps=float(e[0]), blocks_s=t_blocks)
    gp_fit, gi_fit = fit(dev, seq)
    fig.update(gp_fit=gp_fit, gi_fit=gi_fit)
    plot(e, steady.mean(), model, k1, ngs.workdir() / f"step_{c['name']}_n{n_div}.png",
         f"Sielto transistors, {c['name']}, {f_mhz:.0f} MHz: steps of +-300 ps; model Gp {gp:.3f}, Gi {gi:.4f}")
    np.savetxt(ngs.workdir() / "step_errors_ps.txt", e)
    fig["wall_s"] = time.time() - start
    for key in sorted(fig):
        print(f"{key} = {fig[key]:.6g}")
    print(f"* step at {c['name']}: {fig['wall_s']:.0f} s", file=sys.stderr)


def plot(e, mean, model, k1, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, ax = plt.subplots(figsize=(6.4, 3.4))
    n = np.arange(len(e)) - k1
    ax.plot(n, e - mean, ".", ms=3, label="transistors")
    ax.plot(np.arange(len(model)), model, "-", lw=1, label="model, bench gains")
    ax.set_xlabel("reference cycle from the first step")
    ax.set_ylabel("phase error less steady mean (ps)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=8)
    f.tight_layout()
    f.savefig(path, dpi=80)
    plt.close(f)


if __name__ == "__main__":
    try:
        main()
    except ngs.BenchError as error:
        sys.exit(f"step: {error}")
