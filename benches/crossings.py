#!/usr/bin/env python3
"""The corner crossings: each block's shortest measurement once at corners that mix the extremes.

The signed-off corners pair slow with hot and fast with cold, and process with res and cap. The
crossings pull them apart: slow and cold; fast and hot at 1.71 V; slow transistors with res and cap
low; fast transistors with res and cap high. Each crossing gets a header written as signoff writes
a corner's (kit model files of the process, res and cap under $PDK_ROOT, no mismatch) and the leaf
netlists of build/xschem, then runs, through the block benches' own decks:
  pump   pfd and cp: Icp per tap, PROP step per cycle, reset overlap, systematic offset (meas_pump)
  bias   start-up from a supply ramp and unit currents at -40, 27, 125 C (meas_pump)
  vco    code 0 and code 3, chain empty, mid and full, PROP at VDD/2 (meas_vco)
  div    every ratio from the all-zero state at the top rate of this crossing's ring (meas_div)
  chain  held-UP dt at RCT = 8 from a preset at cell 1, the first interval left out (meas_chain's fixture)
and writes build/crossings/crossings.md and values.csv. A figure is judged only where the
specification or a locked block row bounds it; a group that can't simulate is a miss, never a skip.
Usage: python3 benches/crossings.py [NAME ...]   (make crossings)
"""
import csv
import os
import re
import sys
import time
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngs  # noqa: E402
import meas_chain  # noqa: E402
import meas_div  # noqa: E402
import meas_pump  # noqa: E402
import meas_vco  # noqa: E402

CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, rc="high"),
    "ff_hot_1v71": dict(process="ff", vdd=1.71, temp=125, rc="low"),
    "ss_rc_low": dict(process="ss", vdd=1.71, temp=125, rc="low"),
    "ff_rc_high": dict(process="ff", vdd=1.89, temp=-40, rc="high"),
}
LEAVES = ["bias", "pfd", "cp", "refcur", "stcell", "dac_bias", "dac_unit", "vco_bias", "vco_cell", "outbuf",
          "tspc_dff"]
OUT = ngs.ROOT / "build" / "crossings"
# (figure, low, high, the row that bounds it); None: no bound
LIMITS = {
    "f_low_mhz": (None, 400, "range_low, at this temperature only"),
    "f_high_mhz": (800, None, "range_high, at this temperature only"),
    "t_reset_ps": (80, 200, "pfd overlap"),
    "pump_offset_sys_ps": (-50, 50, "cp offset"),
    "div_ok": (1, None, "divider at the ring's top rate"),
    "bias_started": (1, None, "bias start-up reaches its DC currents"),
}


def header(name, x):
    kit = Path(ngs.env("PDK_ROOT")) / "sky130A" / "libs.tech" / "combined"
    p, rc = x["process"], x["rc"]
    lines = [f"* crossing {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit}/continuous/{f}.spice" for f in
              (f"parameters_fet_{p}", f"parameters_res_{rc}", f"parameters_cap_{rc}", "models_global", "models_fet",
               "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {kit}/corners/{p}.spice", f".include {kit}/corners/{p}/specialized_cells.spice",
              f".include {kit}/rescap/res_{rc}__cap_{rc}.spice", f".include {kit}/rescap/res_{rc}__cap_{rc}__lin.spice",
              f".temp {x['temp']:g}", f".param vdd={x['vdd']:g}"]
    return "\n".join(lines) + "\n"


def cells():
    """The leaves as subcircuits, from xschem's netlists (make netlists)."""
    text = ["* leaf cells from build/xschem"]
    for leaf in LEAVES:
        path = ngs.ROOT / "build" / "xschem" / f"{leaf}.spice"
        if not path.exists():
            raise ngs.BenchError(f"{path} is missing: run make netlists")
        body = path.read_text()
        body = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", body, flags=re.M)
        body = re.sub(r"^(\.subckt .*\n)((?:\*\+.*\n)+)", lambda m: m.group(1) + m.group(2).replace("*+", "+"), body,
                      flags=re.M)
        text.append("\n".join(l for l in body.splitlines() if l.strip().lower() != ".end"))
    return "\n".join(text) + "\n"


def vco(c):
    vdd = c["vdd"]
    jobs = [(f"x_vco_c{code}", code, c["temp"], [(meas_vco._bvals(p, vdd), vdd / 2) for p in (0, 12, 24)])
            for code in (0, 3)]
    res = meas_vco._run_set(c, jobs)
    f0 = [r[0] / 1e6 for r in res["x_vco_c0"]]
    f3 = [r[0] / 1e6 for r in res["x_vco_c3"]]
    return {"f_low_mhz": f0[0], "f_code0_mid_mhz": f0[1], "f_code3_mid_mhz": f3[1], "f_high_mhz": f3[2]}


def div(c, f_top):
    deck = meas_div._ratio_deck(c, f_top, [0, 0, 0, 0], None, "zero", 40)
    ngs.run("x_div", deck, expect=[f"ran_zero_r{r}" for r in meas_div.RATIOS])
    ok, delays = 1, []
    for r in meas_div.RATIOS:
        n = 4 + r
        a = meas_div._analyse(ngs.workdir() / f"zero_r{r}.dat", n, c["vdd"])
        ok &= int(a["settled"] and a["clean"] and a["high"] == n // 2 and abs(a["period"] - n) < 0.02
                  and a["start"] <= meas_div.STARTUP_MAX)
        delays.append(a["delay"])
    return {"div_ok": ok, "div_top_ghz": f_top / 1e9, "fb_delay_ps": 1e12 * max(delays)}


def pump_bias(c):
    p = {**meas_pump.measure(c), **meas_pump.review(c)}
    keep = ["icp_ua", "icp_dn_ua", "icp_range", "t_reset_ps", "prop_gain_v_per_ns", "pump_offset_sys_ps",
            "prop_lin_err_pct", "prop_reset_1p5ns_mv", "power_pfd_cp_uw", "bias_drift_pct", "i_vbn_unit_ua",
            "i_vrn_unit_ua", "bias_startup_ibn_ua", "bias_startup_irn_ua"]
    out = {k: p[k] for k in keep}
    out["bias_started"] = int(abs(p["bias_startup_ibn_ua"] / p["i_vbn_unit_ua"] - 1) < 0.05
                              and abs(p["bias_startup_irn_ua"] / p["i_vrn_unit_ua"] - 1) < 0.05)
    return out


def chain(c):
    t0 = meas_chain.T0
    tstop = t0 + 4.6 * meas_chain.dt_est(8)
    lines = meas_chain._fixture(c, 1, [], [], rct=8, fup=(t0, tstop))
    t, v = meas_chain._run("x_chain_held", lines, tstop, [f"v(A{k})" for k in range(meas_chain.N)], "0.2n")
    cross = sorted(sum((meas_chain._crossings(t, v[k], c["vdd"] / 2, t0) for k in range(meas_chain.N)), []))
    if len(cross) < 3:
        raise ngs.BenchError(f"held UP: only {len(cross)} cells moved in {(tstop - t0) * 1e9:.0f} ns")
    return {"dt_ns": 1e9 * float(sum(b - a for a, b in zip(cross[1:], cross[2:])) / (len(cross) - 2))}


def run(name, x):
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(name, x))
    (folder / "cells.spice").write_text(cells())
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=name, SIGNOFF_PROCESS=x["process"],
                      SIGNOFF_VDD=str(x["vdd"]), SIGNOFF_TEMP=str(x["temp"]))
    c = ngs.corner()
    figures, failed = {}, []
    for group, call in (("pump", pump_bias), ("vco", vco), ("div", None), ("chain", chain)):
        t0 = time.time()
        try:
            if group == "div":
                if "f_high_mhz" not in figures:
                    raise ngs.BenchError("no top rate: the vco group failed")
                figures.update(div(c, figures["f_high_mhz"] * 1e6))
            else:
                figures.update(call(c))
        except Exception as error:   # a group that can't simulate is a miss
            failed.append(group)
            print(f"crossings: {name} {group} failed: {error}\n{traceback.format_exc()}", file=sys.stderr)
        print(f"* {name} {group}: {time.time() - t0:.0f} s", file=sys.stderr)
    return figures, failed


def verdict(key, value):
    if key not in LIMITS:
        return ""
    lo, hi, _ = LIMITS[key]
    return "met" if (lo is None or value >= lo) and (hi is None or value <= hi) else "MISS"


def main():
    names = sys.argv[1:] or list(CROSSINGS)
    if unknown := [n for n in names if n not in CROSSINGS]:
        sys.exit(f"crossings: no crossing {', '.join(unknown)}")
    start = time.time()
    results = {}
    for name in names:
        results[name] = run(name, CROSSINGS[name])
        for key, value in results[name][0].items():
            print(f"{name}.{key} = {value:.6g}")
    keys = list(dict.fromkeys(k for figs, _ in results.values() for k in figs))
    rows = ["| figure | bound | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for key in keys:
        lo, hi, why = LIMITS.get(key, (None, None, ""))
        if not why:
            bound = "printed"
        elif lo is not None and hi is not None:
            bound = f"{lo} to {hi} ({why})"
        else:
            bound = f"≥ {lo} ({why})" if lo is not None else f"≤ {hi} ({why})"
        cells_ = []
        for name in names:
            figs, _ = results[name]
            if key in figs:
                mark = verdict(key, figs[key])
                cells_.append(f"{figs[key]:.4g}" + (" MISS" if mark == "MISS" else ""))
            else:
                cells_.append("not run")
        rows.append(f"| {key} | {bound} | " + " | ".join(cells_) + " |")
    failed = [f"{n}:{g}" for n in names for g in results[n][1]]
    misses = [f"{n}.{k}" for n in names for k, v in results[n][0].items() if verdict(k, v) == "MISS"]
    corners = ", ".join(f"{n} ({x['process']}, {x['vdd']:g} V, {x['temp']:g} C, res and cap {x['rc']})"
                        for n, x in ((n, CROSSINGS[n]) for n in names))
    text = (f"Crossings: {corners}. Wall time {time.time() - start:.0f} s.\n\n" + "\n".join(rows) + "\n\n"
            f"Misses: {', '.join(misses) or 'none'}. Groups that did not simulate: {', '.join(failed) or 'none'}.\n")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "crossings.md").write_text(text)
    with open(OUT / "values.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["crossing", "figure", "value", "verdict"])
        for n in names:
            for k, v in results[n][0].items():
                w.writerow([n, k, f"{v:.6g}", verdict(k, v)])
    print(text)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
