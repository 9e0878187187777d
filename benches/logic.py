#!/usr/bin/env python3
"""Bench `logic`: every cocotb test of the logic on Icarus and on Verilator, one after the other,
and one test more: Yosys synthesises sielto_logic (read_slang) with no latch and no check error.

Prints `failures = N` and `tests = M` (all together) and lists the failing tests on stderr. A
failing test is a figure; only a simulator, Yosys or a build that cannot run exits non-zero.
Works in $SIGNOFF_DIR (build/logic when run by hand).
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

import runner  # noqa: E402

SIMS = ("icarus", "verilator")


def synthesis(work):
    """True when Yosys maps sielto_logic to gates with no latch and no problem that check finds."""
    files = " ".join(str(f) for f in runner.sources()[:-1])
    script = f"read_slang {files} --top sielto_logic; synth -top sielto_logic; check -assert; stat"
    log = work / "yosys.log"
    try:
        with open(log, "w") as out:
            done = subprocess.run(["yosys", "-p", script], stdout=out, stderr=subprocess.STDOUT, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: yosys cannot run: {error}")
    text = log.read_text()
    if done.returncode != 0 and "check -assert" not in text and "Found and reported" not in text:
        sys.exit(f"logic: yosys failed before its check; see {log}")
    latches = re.findall(r"\$_DLATCH|\$dlatch", text)
    return done.returncode == 0 and not latches


def plot_acquisition(work, corner="tt", ratio_n=8):
    """Chain position, range code and LOCK of one acquisition, from the Icarus run's log."""
    src = work / "icarus" / f"acquire_{corner}_{ratio_n}.json"
    if not src.exists():
        return
    import json
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    log = json.loads(src.read_text())
    t = [r["cycle"] * 0.04 for r in log]                     # us, CLK_CTRL = 40 ns
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.plot(t, [r["x"] for r in log], lw=1, label="chain position (cells)")
    ax.step(t, [6 * r["BAND"] for r in log], where="post", lw=1, label="range code x 6")
    ax.step(t, [24 * r["LOCK"] for r in log], where="post", lw=1, label="LOCK x 24")
    ax.axhspan(6, 18, color="grey", alpha=0.15, lw=0)
    ax.set_xlabel("time (us)")
    ax.set_ylim(-1, 25)
    ax.set_title(f"Sielto logic: acquisition at {corner}, N = {ratio_n} (stand-in on the model's curves)", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(work / f"logic_acquire_{corner}.png", dpi=80)
    plt.close(fig)


def main():
    start = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        import standin  # noqa: F401  (the model's curves must load before any simulator starts)
        for corner in standin.CORNERS:
            standin.Vco(corner)
    except Exception as error:
        sys.exit(f"logic: the stand-in cannot load the model's curves: {type(error).__name__}: {error}")
    work.mkdir(parents=True, exist_ok=True)
    ran, failed = 1, []
    if not synthesis(work):
        failed.append("yosys: synthesis of sielto_logic (latch or check error)")
    for sim in SIMS:
        try:
            names, bad = runner.run(sim, work)
        except runner.SimError as error:
            sys.exit(f"logic: {error}")
        ran += len(names)
        failed += [f"{sim}: {n}" for n in bad]
        print(f"* {sim}: {len(names)} tests, {len(bad)} failed, {time.time() - start:.0f} s", file=sys.stderr)
    plot_acquisition(work)
    for name in failed:
        print(f"* failed {name}", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"tests = {ran}")
    print(f"* logic at {os.environ.get('SIGNOFF_CORNER', 'tt')}: {time.time() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
