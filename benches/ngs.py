"""Running ngspice decks from a command bench.

signoff runs a command bench once a corner, with $SIGNOFF_HEADER (models, temperature, vdd) and
$SIGNOFF_NETLIST (the leaf cells, netlisted from their schematics) and a folder of its own,
$SIGNOFF_DIR. Each deck here includes both, then the hand-written levels it needs from spice/.
A deck that fails (an ngspice error, a failed measure, a missing value) raises BenchError: the bench
then exits non-zero and prints no figure it did not measure.
"""
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open input file|Too (few|many) parameters for subcircuit|"
                    r"could not find a valid modelname|^Undefined parameter", re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)


class BenchError(RuntimeError):
    pass


# ngspice runs at once in this process, whatever the threads; CPU seconds of each deck by name
SLOTS = threading.BoundedSemaphore(int(os.environ.get("SIELTO_JOBS", "2")))
CPU = {}


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff (signoff sim signoff/sielto.toml BENCH)")
    return value


def corner():
    """The corner that signoff gives: name, process, vdd, temp."""
    return dict(name=env("SIGNOFF_CORNER"), process=env("SIGNOFF_PROCESS"), vdd=float(env("SIGNOFF_VDD")),
                temp=float(env("SIGNOFF_TEMP")))


def workdir():
    return Path(env("SIGNOFF_DIR"))


KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# The levels that instantiate the kit's standard cells (the divider's gates, refdiv4's flops).
USES_KIT_CELLS = {"divider", "refdiv4", "sielto"}


def preamble(levels=(), temp=None):
    """The lines every deck starts with: the corner's models and cells, and the SPICE levels named
    (with the kit's standard-cell netlists where a level uses them)."""
    lines = [f'.include "{env("SIGNOFF_HEADER")}"', f'.include "{env("SIGNOFF_NETLIST")}"']
    if USES_KIT_CELLS & set(levels):
        lines.append(f'.include "{Path(env("PDK_ROOT")) / KIT_CELLS}"')
    lines += [f'.include "{ROOT / "spice" / (level + ".spice")}"' for level in levels]
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines)


def run(name, deck, expect=()):
    """Run one deck in $SIGNOFF_DIR/NAME.sp; return every 'name = number' it printed.

    expect: names that must be among them, or the run fails. The deck has no time limit of its
    own: the bench's, in signoff/sielto.toml, stops a run that hangs."""
    folder = workdir()
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    log = folder / f"{name}.log"
    with SLOTS, open(log, "w") as out:
        start = time.time()
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    proc.returncode = returncode
    CPU[name] = usage.ru_utime + usage.ru_stime
    print(f"* deck {name}: {CPU[name]:.0f} s cpu, {time.time() - start:.0f} s wall", file=sys.stderr)
    text = log.read_text(errors="replace")
    if returncode != 0 or (bad := ERRORS.search(text)):
        line = bad.group(0) if returncode == 0 else f"exit {returncode}"
        raise BenchError(f"{name}: ngspice failed ({line}); see {folder / (name + '.log')}")
    if failed := [a or b for a, b in FAILED.findall(text)]:
        raise BenchError(f"{name}: measure {', '.join(failed)} failed; see {folder / (name + '.log')}")
    values = {key.lower(): float(num) for key, num in VALUE.findall(text)}
    if missing := [key for key in expect if key.lower() not in values]:
        raise BenchError(f"{name}: no value for {', '.join(missing)}; see {folder / (name + '.log')}")
    return values


def operating_point(name, head, least=500, guess=(), temp=None):
    """Node voltages of the operating point of a deck's head (kit's default options, KLU), as
    v(node)=value entries; guess: .nodeset entries where Newton starts; temp: another temperature."""
    lines = head + [".nodeset " + " ".join(guess[i:i + 8]) for i in range(0, len(guess), 8)]
    lines += [".options klu", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    lines += [f"option temp={temp}"] if temp is not None else []
    lines += ["op", f"wrdata {name}.dat all", "echo done = 1", ".endc", ".end"]
    run(name, "\n".join(lines), expect=["done"])
    with open(workdir() / f"{name}.dat") as f:
        names = f.readline().split()
        first = [float(x) for x in f.readline().split()]
    if len(names) != len(first):
        raise BenchError(f"{name}: {len(names)} names and {len(first)} values in its operating point")
    state = []
    for k, v in zip(names, first):
        k = k.lower()
        if k.startswith("v(") and k.endswith(")"):
            k = k[2:-1]
        if k == "time" or "#" in k or "(" in k or ":" in k:
            continue
        state.append(f"v({k})={v:.6g}")
    if len(state) < least:
        raise BenchError(f"{name}: the operating point gave only {len(state)} node voltages")
    return state


def run_many(jobs, workers=None):
    """Run several decks at once, one thread of ngspice each; jobs are (name, deck, expect) tuples."""
    workers = workers or int(os.environ.get("SIELTO_JOBS", "2"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, name, deck, expect) for name, deck, expect in jobs]
        return [f.result() for f in futures]


def read_wrdata(path, columns):
    """Read a file that ngspice's wrdata wrote: pairs of (time, value) columns; returns time and values."""
    import numpy as np
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise BenchError(f"{path}: expected {columns} vectors, found shape {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]
