#!/usr/bin/env python3
"""Bench `blocks`: every block bench at one corner, then the phase-domain model on their figures.

signoff runs it once a corner (a command bench): it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST
through benches/ngs.py and prints 'name = number' lines. The specification's rows read f_low_mhz,
f_high_mhz, overlap_min_pct, step_over_prop, kp_mhz_per_v, ko_mhz, dt_ns and icp_ua; the rest feed
the model (its gains, bandwidth, peaking and ramp rows) or come free from the same decks. The
design review's own decks are benches/review.py (`make review`). A group whose simulation fails
prints nothing of its own, says why on stderr, and the bench exits non-zero.
"""
import json
import os
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import ngs  # noqa: E402
import meas_chain  # noqa: E402
import meas_pump  # noqa: E402
import meas_vco  # noqa: E402
import curves as model_curves  # noqa: E402
import trim as model_trim  # noqa: E402
from loop import gains, response, stable  # noqa: E402
from plant import Plant  # noqa: E402
from ramp import ramp_rows  # noqa: E402
from rows import bandwidth_rows  # noqa: E402

GROUPS = {"vco": meas_vco, "chain": meas_chain, "pump": meas_pump}
F_OP_MHZ = 800.0  # kp and ko are measured at the 800 MHz operating point
T_HOLD_NS = 5.0  # REF's high time: FB is high floor(N/2) VCO cycles, so it falls no later than REF


def plot_curves(curves, c, path):
    """Tuning curves: f against chain position for each range code, at the corner's temperature
    (solid, every position) and at the other two (dashed, every fourth position)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for code, f in enumerate(curves["f_mhz"]):
        line, = ax.plot(range(len(f)), f, label=f"code {code}")
        for temp, other in curves["by_temp"].items():
            if float(temp) != float(curves["temp"]):
                ax.plot(other["positions"], other["f_mhz"][code], "--", color=line.get_color(), lw=0.7)
    ax.axhline(400, color="grey", lw=0.5)
    ax.axhline(800, color="grey", lw=0.5)
    ax.set_xlabel("chain position (cells of charge)")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title(f"Sielto VCO, {c['name']}: {curves['temp']:g} C solid; -40/27/125 C dashed", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def plot_gain(figures, c, path):
    """The chain's g(dt): odd response in ps of UP time a cycle against the width, with the line
    that gives the odd step, and the ideal response (gain 1)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    w = np.array(meas_chain.WIDTHS_PS, dtype=float)
    g = np.array([figures[f"chain_gain_w{x}"] for x in meas_chain.WIDTHS_PS])
    fig, (a, b) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    a.plot(w, g * w, "o-", label="odd response")
    a.plot(w, figures["chain_odd_step_ps"] + figures["chain_odd_slope"] * w, "--", lw=0.8, label="line at w = 0")
    a.plot(w, w, ":", color="grey", label="as held UP")
    a.set_xlabel("width w (ps)")
    a.set_ylabel("ps of UP time a cycle")
    a.legend(fontsize=7)
    b.semilogx(w, g, "o-")
    b.axhline(1.0, color="grey", lw=0.5)
    b.set_xlabel("width w (ps)")
    b.set_ylabel("gain (1.0 = as held UP)")
    fig.suptitle(f"Sielto chain g(dt), {c['name']}, position {figures['chain_gain_position']:.2f}: "
                 f"odd step {figures['chain_odd_step_ps']:.0f} ps", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def model_rows(record):
    """The model on this run's figures: untrimmed gains at the 800 MHz operating point, then
    bandwidth and peaking after trim with the committed table (rtl/sielto_trim_pkg.sv) at every
    ratio and both DAC slope extremes, and the temperature ramp (model/rows.py, model/ramp.py)."""
    t0 = time.time()
    figures = record["figures"]
    out = {}
    kp_share = figures["kp_mhz_per_v"] / F_OP_MHZ
    ko_share = figures["ko_mhz"] / F_OP_MHZ
    gp, gi = gains(kp_share, figures["prop_gain_v_per_ns"], T_HOLD_NS, ko_share, figures["dt_ns"])
    out["gp_untrimmed"], out["gi_untrimmed"] = gp, gi
    out["loop_stable_untrimmed"] = 1.0 if stable(gp, gi) else 0.0
    if stable(gp, gi):
        r = response(gp, gi)
        out["bw_untrimmed_mhz"], out["peaking_untrimmed_db"] = r.bandwidth_mhz, r.peaking_db
    curves = model_curves.Curves(record)
    table = model_trim.read_sv()
    # the other corners' committed figures set the directions of process for the blends and the ramp
    others = [model_curves.load(o) for o in model_curves.CORNERS if o != record["corner"]]
    bw, problems = bandwidth_rows(Plant(curves), table, others=others)
    if problems:
        raise RuntimeError("bandwidth rows: " + "; ".join(problems))
    ramp, notes = ramp_rows(curves, table, others)
    for note in notes:
        print(f"blocks: ramp: {note}", file=sys.stderr)
    out.update(bw)
    out.update(ramp)
    print(f"* model at {record['corner']}: {time.time() - t0:.0f} s", file=sys.stderr)
    return out


def main():
    c = ngs.corner()
    start = time.time()
    failed, figures, curves, shapes = [], {}, None, {}

    def one(name):
        t0 = time.time()
        try:
            return name, GROUPS[name].measure(c), None, time.time() - t0
        except Exception as error:  # a group that can't simulate is reported, never guessed
            return name, None, f"{type(error).__name__}: {error}\n{traceback.format_exc()}", time.time() - t0

    # SIELTO_GROUPS=chain,vco runs only those groups (design-time aid; CI leaves it unset and runs all)
    chosen = [g for g in os.environ.get("SIELTO_GROUPS", ",".join(GROUPS)).split(",") if g]
    if unknown := [g for g in chosen if g not in GROUPS]:
        sys.exit(f"blocks: no group {', '.join(unknown)}")
    # every group at once; ngs.SLOTS keeps SIELTO_JOBS ngspice runs going (two by default)
    with ThreadPoolExecutor(max_workers=len(GROUPS)) as pool:
        for name, values, error, seconds in pool.map(one, chosen):
            print(f"* group {name}: {seconds:.0f} s", file=sys.stderr)
            if error:
                failed.append(name)
                print(f"blocks: group {name} failed: {error}", file=sys.stderr)
            else:
                figures.update({k: v for k, v in values.items() if isinstance(v, (int, float))})
                if name == "chain":
                    plot_gain(values, c, ngs.workdir() / f"chain_gain_{c['name']}.png")
                if name == "vco":
                    curves = values["curves"]
                    shapes = {k: values[k] for k in ("dac_curve", "prop_curve") if k in values}
                    plot_curves(values["curves"], c, ngs.workdir() / f"tuning_{c['name']}.png")

    record = {"corner": c["name"], "vdd": c["vdd"], "temp": c["temp"], "figures": dict(figures), "curves": curves, **shapes}
    if {"vco", "chain", "pump"} <= set(chosen) and not {"vco", "chain", "pump"} & set(failed):
        try:
            figures.update(model_rows(record))
        except Exception as error:  # the model could not run: its rows are not printed
            failed.append("model")
            print(f"blocks: the model failed: {type(error).__name__}: {error}\n{traceback.format_exc()}", file=sys.stderr)

    for key in sorted(figures):
        print(f"{key} = {figures[key]:.6g}")
    # the bench's figures (not the model's rows) and the VCO curves, for the model (make figures copies it)
    (ngs.workdir() / f"figures_{c['name']}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"* blocks at {c['name']}: {time.time() - start:.0f} s", file=sys.stderr)
    print(f"* blocks ngspice cpu at {c['name']}: {sum(ngs.CPU.values()):.0f} s in {len(ngs.CPU)} decks, "
          f"longest {max(ngs.CPU.values(), default=0):.0f} s", file=sys.stderr)
    if failed:
        sys.exit(f"blocks: {', '.join(failed)} could not be measured")


if __name__ == "__main__":
    main()
