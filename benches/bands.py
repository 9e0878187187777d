#!/usr/bin/env python3
import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import meas_vco  # noqa: E402
import ngs  # noqa: E402
import logic  # noqa: E402

CODES = range(4)
TEMPS = (-40.0, 125.0)              # the specification's temperature ends
SUPPLIES = (1.71, 1.80, 1.89)       # 1.8 V and 5 % either way
CASE = ("case", 125.0, 1.76)        # ss: code 1 reads 20, code 2 reads 5 at ratio 5
CASE_RATIO = 5
CASE_CODES = (1, 2)
RATIOS = range(4, 9)
DITHER = 1.02                       # the chain's dither, a bit under a cell
MIDDLE = (6, 18)                    # the chain's middle half


class BandsError(ngs.BenchError):
    pass


def conditions(c):
    """(name, temp, vdd) of every condition at a corner, the corner first and none twice."""
    out = [(c["name"], c["temp"], c["vdd"])]
    if c["process"] in ("ss", "ff"):
        out += [(f"{c['process']}_{t:g}C_{v:.2f}V", t, v) for t in TEMPS for v in SUPPLIES]
    if c["process"] == "ss":
        out.append(CASE)
    seen, unique = set(), []
    for name, temp, vdd in out:
        if (temp, round(vdd, 4)) not in seen:
            seen.add((temp, round(vdd, 4)))
            unique.append((name, float(temp), float(vdd)))
    return unique


# FIGURES
def edges(cells):
    """Chain positions (cells of charge) where the reads cells[0] .. cells[1] begin and end."""
    lo, hi = cells
    if not (isinstance(lo, int) and isinstance(hi, int) and 0 < lo < hi < logic.TOP):
        raise BandsError(f"landing cells {cells} are not two reads inside the chain")
    return lo - 0.5, hi + 0.5


def positions(cells, case):
    """Positions simulated at a condition: both windows' edges, and every cell at the case."""
    xs = set(edges(cells)) | set(edges(MIDDLE))
    if case:
        xs |= set(float(p) for p in range(meas_vco.NPOS))
    return sorted(xs)


def windows(freqs, cells):
    """[(bottom, top)] in MHz of every code from freqs {code: {position: MHz}}."""
    lo, hi = edges(cells)
    if sorted(freqs) != list(CODES):
        raise BandsError(f"codes {sorted(freqs)} measured, not {list(CODES)}")
    out = []
    for code in CODES:
        try:
            bottom, top = float(freqs[code][lo]), float(freqs[code][hi])
        except KeyError as missing:
            raise BandsError(f"code {code}: no frequency at position {missing}") from None
        if not (math.isfinite(bottom) and math.isfinite(top) and 0 < bottom < top):
            raise BandsError(f"code {code}: window {bottom} to {top} MHz does not rise along the chain")
        out.append((bottom, top))
    return out


def overlaps(win):
    """Overlap in % of each adjacent pair: 100 (top of the lower - bottom of the upper) / bottom of the upper."""
    if len(win) < 2:
        raise BandsError(f"{len(win)} windows: no pair to overlap")
    for bottom, top in win:
        if not (math.isfinite(bottom) and math.isfinite(top) and 0 < bottom < top):
            raise BandsError(f"window {bottom} to {top} MHz does not rise")
    return meas_vco.overlaps_pct(win)


def covered(win, f_lo, f_hi):
    """True when every frequency in f_lo .. f_hi lies inside some window."""
    reach = f_lo
    for bottom, top in sorted(win):
        if bottom > reach:
            break
        reach = max(reach, top)
    return reach >= f_hi


def misses(win, ratios=RATIOS, dither=DITHER):
    """Ratios N whose band N x 100 MHz / dither .. x dither leaves the windows' union."""
    overlaps(win)
    return [n for n in ratios if not covered(win, n * 100 / dither, n * 100 * dither)]


def figures(freqs, cells):
    """freqs {condition: {code: {position: MHz}}}; the rows' figures over every condition."""
    if not freqs:
        raise BandsError("no condition measured")
    out = {"overlap_min_pct": min(min(overlaps(windows(f, cells))) for f in freqs.values()),
           "middle_overlap_min_pct": min(min(overlaps(windows(f, MIDDLE))) for f in freqs.values()),
           "land_miss": sum(len(misses(windows(f, cells))) for f in freqs.values())}
    return out


class CasePlant(meas_vco.Measured):
    """The band search's plant on the codes measured at the case; any other code raises."""

    def __init__(self, curves):
        if not curves:
            raise BandsError("no curve at the case")
        for code, f in curves.items():
            try:
                meas_vco.Measured([f])
            except ValueError:
                raise BandsError(f"case code {code}: {f} is not {meas_vco.NPOS} frequencies rising along the chain") from None
        self.f = {code: np.asarray(f, dtype=float) for code, f in curves.items()}

    def landing(self, code, f_mhz, temp=None):
        if code not in self.f:
            raise BandsError(f"the band search asks for code {code}, not measured at the case")
        return super().landing(code, f_mhz, temp)


def case_figures(curves, ratio=CASE_RATIO):
    land = logic.band_search(CasePlant(curves), ratio)
    return {"case_fail": int(land.fail), "case_band": land.band, "case_cell": land.x}


def table(freqs, cells):
    """The per-condition table, a line each."""
    head = ["condition"] + [f"code {k}, MHz" for k in CODES] + [f"{k}-{k + 1}, %" for k in CODES[:-1]]
    middle = tuple(cells) != MIDDLE
    if middle:
        head += [f"{k}-{k + 1} cells {MIDDLE[0]}-{MIDDLE[1]}, %" for k in CODES[:-1]]
    head.append("misses (N)")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, f in freqs.items():
        win = windows(f, cells)
        row = [name] + [f"{b:.1f} to {t:.1f}" for b, t in win] + [f"{o:+.2f}" for o in overlaps(win)]
        if middle:
            row += [f"{o:+.2f}" for o in overlaps(windows(f, MIDDLE))]
        row.append(" ".join(str(n) for n in misses(win)) or "none")
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


# SIMULATION
ANALYSIS = re.compile(r"Doing analysis at TEMP = ([-+\d.eE]+)")
SUPPLY = re.compile(r"^(VDD[ADB]) \S+ 0 (\S+)$", re.M)


def check_run(tag, temp, vdd):
    """The deck's supplies and every analysis's temperature, as ngspice ran them, are the condition's.
    The header that signoff gives sets the corner's .temp and vdd too: the deck's own must win."""
    folder = ngs.workdir()
    supplies = dict(SUPPLY.findall((folder / f"{tag}.sp").read_text()))
    if sorted(supplies) != ["VDDA", "VDDB", "VDDD"] or any(abs(float(v) - vdd) > 1e-9 for v in supplies.values()):
        raise BandsError(f"{tag}: supplies {supplies}, not {vdd} V")
    temps = [float(t) for t in ANALYSIS.findall((folder / f"{tag}.log").read_text(errors="replace"))]
    if not temps or any(abs(t - temp) > 1e-6 for t in temps):
        raise BandsError(f"{tag}: ngspice ran at {temps} C, not {temp} C")


def measure(c, cells):
    """{condition: {code: {position: MHz}}} and the case's curves {code: [MHz at 0..24]}."""
    jobs = {}
    for name, temp, vdd in conditions(c):
        case = name == CASE[0]
        for code in CODES:
            xs = positions(cells, case and code in CASE_CODES)
            tag = f"bands_{name.replace('.', 'p')}_c{code}"
            jobs.setdefault(vdd, []).append((name, code, xs, (tag, code, temp, [(meas_vco._bvals(x, vdd), vdd / 2) for x in xs])))

    def run(vdd):
        return meas_vco._run_set({**c, "vdd": vdd}, [job[3] for job in jobs[vdd]])

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))
    freqs, curves = {}, {}
    for vdd, group in jobs.items():
        for name, code, xs, (tag, _, temp, _) in group:
            check_run(tag, temp, vdd)
            f = {x: r[0] / 1e6 for x, r in zip(xs, results[vdd][tag])}
            freqs.setdefault(name, {})[code] = f
            if name == CASE[0] and code in CASE_CODES:
                curves[code] = [f[float(p)] for p in range(meas_vco.NPOS)]
    order = [name for name, _, _ in conditions(c)]
    return {name: freqs[name] for name in order}, curves


def main():
    c = ngs.corner()
    start = time.time()
    cells = logic.landing_cells()
    freqs, curves = measure(c, cells)
    out = figures(freqs, cells)
    if c["process"] == "ss":
        out.update(case_figures(curves))
    print(f"* bands at {c['name']}: landing cells {cells[0]} to {cells[1]}", file=sys.stderr)
    print(table(freqs, cells), file=sys.stderr)
    for code, f in curves.items():
        print(f"* case code {code}, MHz at 0..24: " + " ".join(f"{v:.1f}" for v in f), file=sys.stderr)
    for key in sorted(out):
        print(f"{key} = {out[key]:.6g}")
    # every child is an ngspice run; a deck run again keeps one entry in ngs.CPU
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* bands ngspice cpu at {c['name']}: {children.ru_utime + children.ru_stime:.0f} s, {len(ngs.CPU)} decks, "
          f"longest {max(ngs.CPU.values(), default=0):.0f} s; {time.time() - start:.0f} s wall", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngs.BenchError, ValueError, OSError) as error:
        sys.exit(f"bands: {error}")
