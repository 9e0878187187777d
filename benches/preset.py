#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import ngs  # noqa: E402
from logic import CAL_PRESET, PRESET_CYCLES, TOP, landing_cells  # noqa: E402

N = 24
T_CTRL = 40e-9             # CLK_CTRL: REF / 4
T_SWITCH = 10e-9           # PRE leaves the start pattern
EDGE = 40e-12
RAILS = (0.222, 0.778)     # VLO and VHI over VDD, the .ic of the start pattern
RAIL_READ = 50e-9          # VLO and VHI printed this long after the switch

# start and target patterns (ones in A) of the sequencer's presets
LAND_LOW, LAND_HIGH = landing_cells()
CASES = {
    "full_cal": (TOP, CAL_PRESET),          # calibration ran out, slow retry
    "high_cal": (LAND_HIGH, CAL_PRESET),    # highest landing, then calibration
    "full_low": (TOP, LAND_LOW),            # full, then the lowest landing
    "cal_high": (CAL_PRESET, LAND_HIGH),    # calibration, then the highest landing
}

# the corner itself, and the crossing of its process that the ranges allow (temp, vdd)
CROSSINGS = {"ss": [("cold", -40.0, 1.71)], "ff": [("hot_low", 125.0, 1.71)]}


def conditions(c):
    out = [(c["name"], c["temp"], c["vdd"])]
    out += [(f"{c['process']}_{tag}", temp, vdd) for tag, temp, vdd in CROSSINGS.get(c["process"], [])]
    return out


def _pwl(name, node, pts):
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in pts) + ")"


def deck(case, cond, temp, vdd):
    start, target = CASES[case]
    tstop = T_SWITCH + PRESET_CYCLES * T_CTRL + 5e-9
    lines = [f"* preset {case} at {cond}: the integral path behind the bias leaf, PRE from {start} to {target} cells under INIT",
             ngs.preamble(levels=["chain", "intpath"], temp=temp), f'.include "{Path(ngs.env("PDK_ROOT")) / ngs.KIT_CELLS}"',
             f"VDDA VDDA 0 {vdd}", f"VDDD VDDD 0 {vdd}", f"VEN EN 0 {vdd}",
             "XB EN VBN VBP VRN VRP VDDA 0 bias"]

    # PFD AT REST UNDER INIT
    lines += ["VUP UP 0 0", f"VUPB UPB 0 {vdd}", "VDN DN 0 0", f"VDNB DNB 0 {vdd}"]
    lines += [f"VRCT{b} RCT{b} 0 {vdd if (8 >> b) & 1 else 0}" for b in range(4)]

    # THE LOGIC'S OUTPUTS, THROUGH KIT INVERTERS
    lines += ["VINITN INITN 0 0", "XINIT INITN 0 0 VDDD VDDD INIT sky130_fd_sc_hd__inv_2"]
    for k in range(N):
        a, b = (0.0 if k < start else vdd), (0.0 if k < target else vdd)    # complements of PRE
        lines += [_pwl(f"PN{k}", f"PREN{k}", [(0.0, a), (T_SWITCH, a), (T_SWITCH + EDGE, b)]),
                  f"XP{k} PREN{k} 0 0 VDDD VDDD PRE{k} sky130_fd_sc_hd__inv_2"]
    pre = " ".join(f"PRE{k}" for k in range(N))
    lines.append(f"XI UP UPB DN DNB VBN RCT0 RCT1 RCT2 RCT3 INIT {pre}\n+ " + " ".join(f"B{k}" for k in range(N))
                 + "\n+ " + " ".join(f"A{k}" for k in range(N)) + " VDDA 0 intpath")
    lines.append(".ic " + " ".join(f"v(B{k})={RAILS[0 if k < start else 1] * vdd:.4f}" for k in range(N)))
    return lines, tstop


def run_case(case, cond, temp, vdd):
    lines, tstop = deck(case, cond, temp, vdd)
    name = f"preset_{case}_{cond}"
    data = ngs.workdir() / f"{name}.dat"
    vectors = [f"v(A{k})" for k in range(N)] + ["v(xi.VLO)", "v(xi.VHI)"]
    lines += [".options klu", ".control", "set num_threads=1", f"tran 10p {tstop:.4e} 0 0.5n",
              f"wrdata {data} " + " ".join(vectors), "echo done = 1", ".endc", ".end"]
    ngs.run(name, "\n".join(lines), expect=["done"])
    t, v = ngs.read_wrdata(data, len(vectors))
    return t, v[:N], v[N], v[N + 1]


def count_at(t, a, t_at, vdd):
    """Ones in A at a time: cells whose A is above VDD/2."""
    if len(a) != N:
        raise ngs.BenchError(f"{len(a)} A vectors, not {N}")
    if not (t[0] <= t_at <= t[-1]):
        raise ngs.BenchError(f"time {t_at:.3e} outside the run's {t[0]:.3e} to {t[-1]:.3e}")
    levels = np.array([np.interp(t_at, t, x) for x in a])
    if not np.all(np.isfinite(levels)):
        raise ngs.BenchError("an A vector is not finite")
    return int(np.sum(levels > vdd / 2))


def settle_time(t, a, target, vdd, after):
    """Time after `after` from which the count equals target to the run's end, or None."""
    hi = np.array(a) > vdd / 2
    wrong = np.nonzero((t >= after) & (hi.sum(axis=0) != target))[0]
    if len(wrong) == 0:
        return 0.0
    if wrong[-1] == len(t) - 1:
        return None
    return float(t[wrong[-1] + 1] - after)


def figures(results):
    """results: {(case, cond): (count, target, settle or None, vlo, vhi)}. The row's figure is the
    largest miss in cells over every case."""
    if not results:
        raise ngs.BenchError("no preset case ran")
    out, misses = {}, []
    for (case, cond), (count, target, settle, vlo, vhi) in results.items():
        key = f"preset_{case}_{cond}"
        out[f"{key}_count"] = count
        out[f"{key}_vlo_v"], out[f"{key}_vhi_v"] = vlo, vhi
        if settle is not None:
            out[f"{key}_settle_ns"] = settle * 1e9
        misses.append(abs(count - target))
    out["preset_miss_cells"] = max(misses)
    out["preset_cases"] = len(results)
    return out


def main():
    c = ngs.corner()
    start = time.time()
    jobs = [(case, cond, temp, vdd) for cond, temp, vdd in conditions(c) for case in CASES]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=int(os.environ.get("SIELTO_JOBS", "2"))) as pool:
        runs = dict(zip(jobs, pool.map(lambda j: run_case(*j), jobs)))
    results = {}
    for (case, cond, temp, vdd), (t, a, vlo, vhi) in runs.items():
        target = CASES[case][1]
        t_end = T_SWITCH + PRESET_CYCLES * T_CTRL
        results[(case, cond)] = (count_at(t, a, t_end, vdd), target, settle_time(t, a, target, vdd, T_SWITCH),
                                 float(np.interp(T_SWITCH + RAIL_READ, t, vlo)),
                                 float(np.interp(T_SWITCH + RAIL_READ, t, vhi)))
    out = figures(results)
    for key in sorted(out):
        print(f"{key} = {out[key]:.6g}")
    print(f"* preset at {c['name']}: {time.time() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngs.BenchError, ValueError) as error:
        sys.exit(f"preset: {error}")
