import json
import math
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngs  # noqa: E402
import meas_chain  # noqa: E402
import meas_div  # noqa: E402
import meas_pump  # noqa: E402
import meas_vco  # noqa: E402

POSITIONS = [1.3, 6.3, 12.3, 18.3, 23.3]     # R23: positions 1, 6, 12, 18, 23, a third into the cell
WIDTHS_PS = [20, 200, 1000]


def train_figures(by_position):
    """by_position: {position: gain_figures of its deck}; per position and the extremes."""
    out = {}
    gains = []
    for p, f in sorted(by_position.items()):
        tag = f"p{math.floor(p)}"
        for w in WIDTHS_PS:
            out[f"chain_gain_w{w}_{tag}"] = f[f"chain_gain_w{w}"]
            gains.append(f[f"chain_gain_w{w}"])
        out[f"chain_odd_step_ps_{tag}"] = f["chain_odd_step_ps"]
    if not gains or not all(math.isfinite(g) for g in gains):
        raise ngs.BenchError(f"train gains missing or not finite: {gains}")
    out["chain_gain_min"], out["chain_gain_max"] = min(gains), max(gains)
    steps = [f["chain_odd_step_ps"] for f in by_position.values()]
    out["chain_odd_step_max_ps"] = max(steps, key=abs)
    return out


def offset_figures(rates, kick_f, kick_s, dt_ns, dv_cell):
    """Chain offset at each dT = 0 stop: the input phase that nulls its motion, -rate dt."""
    if not rates or not all(math.isfinite(r) for r in rates) or not dt_ns > 0:
        raise ngs.BenchError(f"offset stops {rates}, dt {dt_ns} ns")
    offsets = [-r * dt_ns * 1e3 for r in rates]
    return {"chain_offset_min_ps": min(offsets), "chain_offset_max_ps": max(offsets),
            "inj_stop_mv_per_cycle": 1e3 * dv_cell * max(abs(r) for r in rates),
            "vbf_kick_mv": 1e3 * kick_f, "vbs_kick_mv": 1e3 * kick_s}


def chain(c):
    with ThreadPoolExecutor(max_workers=len(POSITIONS) + 2) as pool:
        held = pool.submit(meas_chain._held_up_at, c, 8)
        stops = pool.submit(meas_chain.offset_stops, c)
        raw = {p: pool.submit(meas_chain.interleaved, c, p, WIDTHS_PS, 8, f"review_train_p{math.floor(p)}")
               for p in POSITIONS}
        dt_ns = held.result() * 1e9
        raw = {p: f.result() for p, f in raw.items()}
        rates, kick_f, kick_s = stops.result()
    out = {"dt_ns": dt_ns}
    out.update(train_figures({p: meas_chain.gain_figures(r["odd"], dt_ns) for p, r in raw.items()}))
    out["chain_vm_settle_max_mv"] = max(r["vm_mv"] for r in raw.values())
    out.update(offset_figures(rates, kick_f, kick_s, dt_ns, raw[12.3]["dv_cell"]))
    return out


PARTS = {"chain": chain, "vco_start": meas_vco.startup, "pump": meas_pump.review, "div": meas_div.measure}


def bench():
    c = ngs.corner()
    start = time.time()

    def one(name):
        try:
            return name, PARTS[name](c), None
        except Exception as error:  # a part that can't simulate is reported, never guessed
            return name, None, f"{type(error).__name__}: {error}\n{traceback.format_exc()}"

    figures, failed = {}, []
    with ThreadPoolExecutor(max_workers=len(PARTS)) as pool:   # ngs.SLOTS: two ngspice runs at once
        for name, values, error in pool.map(one, PARTS):
            if error:
                failed.append(name)
                print(f"review: {name} failed: {error}", file=sys.stderr)
            else:
                figures.update({k: float(v) for k, v in values.items() if isinstance(v, (int, float))})
    for key in sorted(figures):
        print(f"{key} = {figures[key]:.6g}")
    record = {"corner": c["name"], "failed": failed, "figures": figures, "cpu_s": dict(ngs.CPU)}
    (ngs.workdir() / f"review_{c['name']}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"* review at {c['name']}: {time.time() - start:.0f} s", file=sys.stderr)
    print(f"* review ngspice cpu at {c['name']}: {sum(ngs.CPU.values()):.0f} s in {len(ngs.CPU)} decks, "
          f"longest {max(ngs.CPU.values(), default=0):.0f} s", file=sys.stderr)
    if failed:
        sys.exit(f"review: {', '.join(failed)} could not be measured")


def table(paths):
    """Markdown table of every corner's review figures; a corner with no record fails."""
    records, missing = [], []
    for path in paths:
        try:
            records.append(json.loads(Path(path).read_text()))
        except (OSError, ValueError) as error:
            missing.append(f"{path}: {error}")
    keys = sorted({k for r in records for k in r["figures"]})
    lines = ["| figure | " + " | ".join(r["corner"] for r in records) + " |",
             "|---|" + "---|" * len(records)]
    for k in keys:
        lines.append(f"| `{k}` | " + " | ".join(f"{r['figures'][k]:.4g}" if k in r["figures"] else "not measured"
                                               for r in records) + " |")
    lines.append("| ngspice cpu, s | " + " | ".join(f"{sum(r['cpu_s'].values()):.0f}" for r in records) + " |")
    print("\n".join(lines))
    for r in records:
        if r["failed"]:
            missing.append(f"{r['corner']}: {', '.join(r['failed'])} failed")
    if missing or not records:
        sys.exit("review: " + "; ".join(missing or ["no record"]))


if __name__ == "__main__":
    if sys.argv[1:2] == ["--table"]:
        table(sys.argv[2:])
    else:
        bench()
