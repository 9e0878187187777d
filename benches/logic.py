#!/usr/bin/env python3
"""Bench `logic`: every cocotb test of the logic on Icarus and on Verilator, one after the other.

Prints `failures = N` and `tests = M` (both simulators together) and lists the failing tests on
stderr. A failing test is a figure; only a simulator or build that cannot run exits non-zero.
Works in $SIGNOFF_DIR (build/logic when run by hand).
"""
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

SIMS = ("icarus", "verilator")


def main():
    start = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        import runner
        import standin  # noqa: F401  (the model's curves must load before any simulator starts)
        for corner in standin.CORNERS:
            standin.Vco(corner)
    except Exception as error:
        sys.exit(f"logic: the stand-in cannot load the model's curves: {type(error).__name__}: {error}")
    ran, failed = 0, []
    for sim in SIMS:
        try:
            names, bad = runner.run(sim, work)
        except runner.SimError as error:
            sys.exit(f"logic: {error}")
        ran += len(names)
        failed += [f"{sim}: {n}" for n in bad]
        print(f"* {sim}: {len(names)} tests, {len(bad)} failed, {time.time() - start:.0f} s", file=sys.stderr)
    for name in failed:
        print(f"* failed {name}", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"tests = {ran}")


if __name__ == "__main__":
    main()
