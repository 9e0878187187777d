#!/usr/bin/env python3
"""Bench `loop`: the whole transistor loop locking at 800 MHz (ratio 8) at one corner.

Benches share nothing, so this one measures the VCO curves again at the corner's temperature, picks
the range code where 800 MHz lands nearest mid-chain, presets the chain one cell below the landing
cell, and releases INIT so that the first reference edge leads the feedback edge by 2 ns (both
errors push the same way). Taps stay at the middle (CPT = RCT = 8): the rows are untrimmed.
Figures, as the specification reads them:
  locked          1 when, over the last 500 ns, |phase error| <= 150 ps and the chain moves < 1 cell
  lock_time_ns    from release to the first reference edge after which |error| stays <= 150 ps
  static_phase_ps mean phase error (t_FB - t_REF) over the last 50 reference cycles
  spur_dbc        phase modulation at 100 MHz from CLK_OUT's edge times over the last 64 cycles
  power_mw        mean supply power over the last 64 cycles, CLK_OUT into 100 fF
Not built yet (a later issue): the +-300 ps reference phase steps against the model (model_step).
Their rule, from the second review of the plan (case 2): the model takes Gp and Gi from the block
benches, fixed before this run; Gp and Gi fitted from the transistor sequence are printed only as
a diagnostic, never used for the row.
`--standin` runs the behavioural loop of benches/standins.spice instead (a bench aid).
"""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngs  # noqa: E402

T_REF = 10e-9
RATIO = 4            # N = 4 + RATIO = 8: 800 MHz from 100 MHz
TAP = 8              # middle tap of CPT and RCT: untrimmed
T_PRE = 60e-9        # INIT (preset) time of the first pass, which finds the feedback's phase
T_RUN = 1.0e-6       # after the release, within the plan's 3 us: lock (0.2 to 0.5 us expected) and the 500 ns window
ERROR_WINDOW = 150e-12
LEVELS = ["chain", "intpath", "vco", "divider", "refdiv4", "sielto"]


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def operating_point(c, standin):
    """(band, landing cell) for 800 MHz at PROP = VDD/2, from fresh VCO curves at the corner."""
    if standin:
        return 0, 24 * np.log2(800 / 560.0), {0: [560 * 2 ** (p / 24) for p in range(25)]}
    import meas_vco
    curves = meas_vco.curves_at(c, c["temp"])  # {code: [f(p) in MHz for p = 0..24]}
    best = None
    for code, f in curves.items():
        f = np.asarray(f)
        if not (f[0] <= 800 <= f[-1]):
            continue
        land = float(np.interp(800, f, np.arange(len(f))))
        if best is None or abs(land - 12) < abs(best[1] - 12):
            best = (code, land)
    if best is None:
        raise ngs.BenchError(f"800 MHz lies in no range code at {c['name']}: {curves}")
    return best[0], best[1], curves


def deck(c, standin, band, preset, t_rel, t_ref0, t_stop, name, options):
    vdd = c["vdd"]
    lines = [f"* Sielto loop at 800 MHz, {c['name']}", ngs.preamble([] if standin else LEVELS)]
    if standin:
        lines.append(f'.include "{ngs.ROOT / "benches" / "standins.spice"}"')
    lines += [f"Vdda VDDA 0 {vdd}", f"Vddd VDDD 0 {vdd}", "Vss VSS 0 0", f"Ven EN 0 {vdd}", "Vhold HOLD 0 0",
              "Vfup FUP 0 0",
              f"Vinit INIT 0 PWL(0 {vdd} {t_rel:.9e} {vdd} {t_rel + 50e-12:.9e} 0)",
              f"Vref REF 0 PULSE(0 {vdd} {t_ref0 - 25e-12:.6g} 50p 50p 4.95n 10n)"]
    for k in range(24):
        lines.append(f"Vpre{k} PRE{k} 0 {vdd if k < preset else 0}")
    for name_, value, n in (("BAND", band, 2), ("CPT", TAP, 4), ("RCT", TAP, 4), ("RATIO", RATIO, 3)):
        lines += [f"V{name_.lower()}{k} {name_}{k} 0 {vdd * b}" for k, b in enumerate(bits(value, n))]
    ports = ("REF EN INIT HOLD FUP " + " ".join(f"PRE{k}" for k in range(24)) +
             " BAND0 BAND1 CPT0 CPT1 CPT2 CPT3 RCT0 RCT1 RCT2 RCT3 RATIO0 RATIO1 RATIO2 CLK_OUT FB CLK_CTRL CLK_WD " +
             " ".join(f"A{k}" for k in range(24)) + " VDDA VDDD VSS")
    lines += [f"xs {ports} {'sielto_bhv' if standin else 'sielto'}", "Cload CLK_OUT 0 100f"]
    pos = "v(xs.pos)" if standin else "24-(" + "+".join(f"v(xs.b{k})" for k in range(24)) + f")/{vdd}"
    # Keep only what the analysis reads: the loop has about a thousand nodes.
    kept = ["v(ref)", "v(fb)", "v(clk_out)", "v(xs.prop)", "i(vdda)", "i(vddd)"]
    kept += ["v(xs.pos)"] if standin else [f"v(xs.b{k})" for k in range(24)]
    lines.append(".save " + " ".join(kept))
    lines += [f".options klu {options}", f".tran 25p {t_stop:.6g} 0 25p", ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              f"let pos = {pos}", f"wrdata {name}.dat v(ref) v(fb) v(clk_out) v(xs.prop) pos i(vdda) i(vddd)",
              "echo done = 1", ".endc", ".end"]
    return "\n".join(lines)


# The whole loop's operating point (latches, a ring, a bias with start-up, high-gain replica loops)
# defeats ngspice's stepping methods with its default options at tt and ss_hot
# (docs/failures/loop-operating-point.md). Each corner takes the convergence aid shown to work
# there, fixed in advance so that a run never depends on wall time: a larger gmin (1 nS across each
# junction: about 5 nA more leakage on a storage node, some 7 ps of equivalent phase error a cycle),
# or looser absolute tolerances with reltol 2e-3, or both (tt, where each alone failed and both
# together converge through ngspice's transient fallback in about 3 minutes). A corner not named
# here fails at once, plainly.
CONVERGENCE = {"tt": "gmin=1e-9 abstol=1e-10 vntol=1e-4 reltol=2e-3", "ff_cold": "gmin=1e-9",
               "ss_hot": "abstol=1e-10 vntol=1e-4 reltol=2e-3"}


def simulate(c, standin, band, preset, t_rel, t_ref0, t_stop, name, options, minutes=80):
    ngs.run(name, deck(c, standin, band, preset, t_rel, t_ref0, t_stop, name, options), minutes=minutes, expect=["done"])
    data = np.loadtxt(ngs.workdir() / f"{name}.dat", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 8 or data[-1, 0] < t_stop * 0.999:
        raise ngs.BenchError(f"{name}: the transient stopped early or wrote no data")
    return {k: data[:, i] for i, k in enumerate(["t", "ref", "fb", "out", "prop", "pos", "idda", "iddd"])}


def rising(t, v, level):
    """Times at which v rises through level, interpolated."""
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def analyse(w, vdd, t_rel, t_ref0):
    ref = rising(w["t"], w["ref"], vdd / 2)
    fb = rising(w["t"], w["fb"], vdd / 2)
    ref = ref[ref >= t_ref0 - 1e-9]
    if len(ref) < 100 or len(fb) < 100:
        raise ngs.BenchError(f"too few edges: REF {len(ref)}, FB {len(fb)}")
    errors = []
    for t in ref:
        near = fb[np.abs(fb - t) < T_REF / 2]
        if len(near) == 0:
            errors.append(np.nan)   # no feedback edge within half a cycle: far from lock
        else:
            errors.append(near[np.argmin(np.abs(near - t))] - t)
    e = np.asarray(errors)
    t_end = w["t"][-1]
    last = ref > t_end - 500e-9 - 1e-12
    win = w["t"] >= t_end - 500e-9
    chain_move = float(w["pos"][win].max() - w["pos"][win].min())
    locked = bool(np.all(np.isfinite(e[last])) and np.all(np.abs(e[last]) <= ERROR_WINDOW) and chain_move < 1)
    bad = np.nonzero(~(np.abs(e) <= ERROR_WINDOW))[0]
    lock_index = 0 if len(bad) == 0 else bad[-1] + 1
    fig = dict(locked=1.0 if locked else 0.0, chain_move_cells=chain_move,
               final_position=float(np.mean(w["pos"][win])), max_abs_error_last500_ps=float(np.nanmax(np.abs(e[last])) * 1e12))
    if locked and lock_index < len(ref):
        fig["lock_time_ns"] = (ref[lock_index] - t_rel) * 1e9
    fig["static_phase_ps"] = float(np.mean(e[-50:]) * 1e12) if np.all(np.isfinite(e[-50:])) else float("nan")
    # Spur: the output's edge times over the last 64 reference cycles, less a straight line.
    t0 = ref[-64] if len(ref) >= 64 else ref[0]
    out = rising(w["t"], w["out"], vdd / 2)
    out = out[out >= t0]
    k = np.arange(len(out))
    period = np.polyfit(k, out, 1)[0]
    dev = out - np.polyval(np.polyfit(k, out, 1), k)
    phase = 2 * np.pi * dev / period
    tone = 2 * np.abs(np.sum(phase * np.exp(-2j * np.pi * out / T_REF))) / len(out)
    fig["spur_dbc"] = float(20 * np.log10(max(tone / 2, 1e-12)))
    fig["f_out_mhz"] = 1e-6 / period
    # Power: mean of the supplies' power over the same cycles.
    sel = w["t"] >= t0
    p = -vdd * (w["idda"][sel] + w["iddd"][sel])
    fig["power_mw"] = float(np.trapezoid(p, w["t"][sel]) / (w["t"][sel][-1] - w["t"][sel][0]) * 1e3)
    return fig, ref, e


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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standin", action="store_true", help="the behavioural loop (a bench aid)")
    args = parser.parse_args()
    c = ngs.corner()
    start = time.time()
    if not args.standin and c["name"] not in CONVERGENCE:
        raise ngs.BenchError(f"no aid is known that converges the whole loop's operating point at {c['name']} "
                             "(docs/failures/loop-operating-point.md): the loop is not simulated there")
    options = "" if args.standin else CONVERGENCE[c["name"]]
    band, land, curves = operating_point(c, args.standin)
    preset = int(round(land)) - 1
    print(f"* band {band}, 800 MHz lands at cell {land:.2f}, preset {preset}", file=sys.stderr)
    # Pass 1: the preset alone, to find the feedback's phase at release.
    print(f"* convergence options: {options}", file=sys.stderr)
    pre = simulate(c, args.standin, band, preset, 1e-3, 1e-3, T_PRE, "loop_preset", options)
    fb = rising(pre["t"], pre["fb"], c["vdd"] / 2)
    fb = fb[fb > T_PRE / 2]
    if len(fb) < 2:
        raise ngs.BenchError("the feedback does not run during the preset")
    period = float(np.mean(np.diff(fb)))
    # The first feedback edge after the release leads to the first reference edge 2 ns before it;
    # INIT falls 1 ns before that reference edge, after the feedback edge before it.
    n = int(np.ceil((T_PRE + 3e-9 - fb[-1]) / period))
    t_ref0 = fb[-1] + n * period - 2e-9
    t_rel = t_ref0 - 1e-9
    # Pass 2: the whole loop; identical to pass 1 until the release.
    w = simulate(c, args.standin, band, preset, t_rel, t_ref0, t_rel + T_RUN, "loop", options)
    fig, ref, e = analyse(w, c["vdd"], t_rel, t_ref0)
    fig.update(band=band, landing_cell=land, preset_cell=preset, f_preset_fb_mhz=1e-6 / period)
    plot(w, ref, e, t_rel, ngs.workdir() / f"lock_{c['name']}.png",
         f"Sielto {'stand-ins' if args.standin else 'transistors'}, {c['name']}, 800 MHz: band {band}, preset cell {preset}")
    for key in sorted(fig):
        print(f"{key} = {fig[key]:.6g}")
    print(f"* loop at {c['name']}: {time.time() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ngs.BenchError as error:
        sys.exit(f"loop: {error}")
