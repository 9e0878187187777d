"""The tap table: writes rtl/sielto_trim_pkg.sv from the bench figures of tt, ss_hot and ff_cold.

The logic picks CPT and RCT from what it has measured: the ratio, the landed code and position
(the ring's speed, second review R21) and the cells moved by calibration (dt, and with it the
resistor and MIM corner that Icp/Cp shares). In natural-log units of 1/32:

    CPT: ln Icp(CPT)/Icp(8) = ln Gp* - ln(Kp/f) - ln T_hold - ln(Icp(8)/Cp)
         = GP[ratio][band][pos] + QP[slow][moved]
    RCT: ln dt(RCT)/dt(8)   = ln((Ko/f) T / Gi*) - ln dt(8)
         = GI[ratio][band][pos] + QI[slow][moved]

and the tap is the one whose measured ln ratio is nearest. Kp/f and Ko/f at a landing are read
from the corner whose ring has the same speed there: for each corner c, s_c = ln(f_c(band, pos) /
f), and the corners' values at their own landings of f are interpolated in s_c to s = 0 (held
beyond the fastest and slowest corner). dt(8) = CAL_CYCLES T / moved (at CAL_RCT_SLOW scaled by the
corners' mean tap ratio), and ln(Icp(8)/Cp) is interpolated in ln dt(8) between the corners.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from curves import CORNERS, NPOS, load  # noqa: E402
from logic import CAL_CYCLES, CAL_PRESET, CAL_RCT, T_REF_NS, band_search, calibrate  # noqa: E402
from plant import T_HOLD_NS, TAPS, Plant  # noqa: E402

GP_TARGET, GI_TARGET = 0.30, 0.016      # design centre (architecture, Loop equations and budget)
UNIT = 1.0 / 32                         # table unit, nepers
RATIOS = range(5)                       # RATIO = N - 4
SLOW_FACTOR = 1.35                      # CAL_RCT_SLOW: dt about this much longer than at CAL_RCT
ROOT = Path(__file__).resolve().parent.parent


def _interp_held(x, xs, ys):
    order = np.argsort(xs)
    return float(np.interp(x, np.asarray(xs)[order], np.asarray(ys)[order]))


class Table:
    """The tap table as the RTL holds it; cpt() and rct() are the package's functions."""

    def __init__(self, cal_rct_slow, gp, gi, qp, qi, cpt_levels, rct_levels):
        self.cal_rct_slow = cal_rct_slow
        self.gp, self.gi = gp, gi                  # {(ratio, band, pos): units}
        self.qp, self.qi = qp, qi                  # {(slow, moved): units}
        self.cpt_levels = cpt_levels               # {tap: units of ln(Icp(tap)/Icp(8))}
        self.rct_levels = rct_levels               # {tap: units of ln(dt(tap)/dt(8))}

    @staticmethod
    def _pick(v, levels):
        """The tap whose level is nearest to v: thresholds at the midpoints, in the levels' order."""
        order = sorted(levels, key=lambda t: levels[t])
        tap = order[0]
        for a, b in zip(order, order[1:]):
            if 2 * v >= levels[a] + levels[b]:
                tap = b
        return tap

    def cpt(self, ratio, slow, moved, band, pos):
        v = self.gp.get((ratio, band, pos), 0) + self.qp.get((int(slow), moved), 0)
        return self._pick(v, self.cpt_levels)

    def rct(self, ratio, slow, moved, band, pos):
        v = self.gi.get((ratio, band, pos), 0) + self.qi.get((int(slow), moved), 0)
        return self._pick(v, self.rct_levels)


def _units(x):
    return int(round(x / UNIT))


def build(plants):
    """The table from the plants of the three corners (each at its own temperature)."""
    n_c = len(plants)
    icp_lv = {k: np.mean([math.log(p.icp_over_cp(k) / p.icp_over_cp(8)) for p in plants]) for k in range(TAPS)}
    dt_lv = {k: np.mean([math.log(p.dt_ns(k) / p.dt_ns(CAL_RCT)) for p in plants]) for k in range(TAPS)}
    slow_tap = min(range(TAPS), key=lambda k: abs(dt_lv[k] - math.log(SLOW_FACTOR)))
    slow_ratio = math.exp(dt_lv[slow_tap])

    # the corners' own landings at each ratio: Kp/f and Ko/f there
    own = {}
    for r in RATIOS:
        n = r + 4
        for i, p in enumerate(plants):
            land = band_search(p, n)
            own[(r, i)] = (p.curves.kp_share(land.band, land.x), p.curves.ko_share(land.band, land.x))

    gp, gi = {}, {}
    for r in RATIOS:
        f = (r + 4) * 100.0
        for band in range(4):
            for pos in range(NPOS):
                s = [math.log(p.curves.f_mhz(band, pos) / f) for p in plants]
                kp = math.exp(_interp_held(0.0, s, [math.log(own[(r, i)][0]) for i in range(n_c)]))
                ko = math.exp(_interp_held(0.0, s, [math.log(own[(r, i)][1]) for i in range(n_c)]))
                gp[(r, band, pos)] = _units(math.log(GP_TARGET / (kp * T_HOLD_NS)))
                gi[(r, band, pos)] = _units(math.log(ko * T_REF_NS / GI_TARGET))

    ldt = [math.log(p.dt_ns(CAL_RCT)) for p in plants]
    lg8 = [math.log(p.icp_over_cp(8)) for p in plants]
    qp, qi = {}, {}
    for slow in (0, 1):
        for moved in range(NPOS):
            m = min(max(moved, 1), NPOS - 1 - CAL_PRESET)
            dt8 = CAL_CYCLES * T_REF_NS / m / (slow_ratio if slow else 1.0)
            qp[(slow, moved)] = _units(-_interp_held(math.log(dt8), ldt, lg8))
            qi[(slow, moved)] = _units(-math.log(dt8))
    return Table(slow_tap, gp, gi, qp, qi, {k: _units(v) for k, v in icp_lv.items()},
                 {k: _units(v) for k, v in dt_lv.items()})


def _case(name, entries, width, sel):
    lines = [f"    case ({sel})"]
    items = [f"{width}'d{key}: {name} = {val};" for key, val in entries]
    for i in range(0, len(items), 5):
        lines.append("      " + " ".join(items[i:i + 5]))
    lines.append(f"      default: {name} = 0;")
    lines.append("    endcase")
    return lines


def _function(fn, base, quant, levels):
    out = [f"  function automatic logic [3:0] {fn}(input logic [2:0] ratio, input logic slow,",
           "                                           input logic [4:0] moved, input logic [1:0] band,",
           "                                           input logic [4:0] pos);",
           "    int v, q;",
           "    logic [3:0] tap;"]
    out += _case("v", [((r << 7) | (b << 5) | p, val) for (r, b, p), val in sorted(base.items())], 10,
                 "{ratio, band, pos}")
    out += _case("q", [((s << 5) | m, val) for (s, m), val in sorted(quant.items())], 6, "{slow, moved}")
    out.append("    v = v + q;")
    order = sorted(levels, key=lambda t: levels[t])
    out.append(f"    tap = 4'd{order[0]};")
    for a, b in zip(order, order[1:]):
        out.append(f"    if (2 * v >= {levels[a] + levels[b]}) tap = 4'd{b};")
    out += ["    return tap;", "  endfunction"]
    return out


def write_sv(table, path, command):
    lines = [f"// Generated by model/trim.py ({command}) from model/data/{{{','.join(CORNERS)}}}.json: do not edit.",
             "package sielto_trim_pkg;",
             f"  localparam int unsigned CAL_CYCLES = {CAL_CYCLES};   // FUP reference cycles of one calibration",
             f"  localparam logic [4:0]  CAL_PRESET = 5'd{CAL_PRESET};  // cells passed at the calibration's start",
             f"  localparam logic [3:0]  CAL_RCT    = 4'd{CAL_RCT};  // RCT during calibration",
             f"  localparam logic [3:0]  CAL_RCT_SLOW = 4'd{table.cal_rct_slow};  // slower known tap for the retry",
             "  // v: ln(Icp(CPT)/Icp(8)) wanted, in 1/32 neper (ratio, band, pos; then slow, moved)"]
    lines += _function("trim_cpt", table.gp, table.qp, table.cpt_levels)
    lines.append("  // v: ln(dt(RCT)/dt(8)) wanted, in 1/32 neper (ratio, band, pos; then slow, moved)")
    lines += _function("trim_rct", table.gi, table.qi, table.rct_levels)
    lines.append("endpackage")
    Path(path).write_text("\n".join(lines) + "\n")


def read_sv(path=ROOT / "rtl" / "sielto_trim_pkg.sv"):
    """The committed package back into a Table (the blocks bench applies what the RTL holds)."""
    text = Path(path).read_text()
    slow = int(re.search(r"CAL_RCT_SLOW = 4'd(\d+)", text).group(1))
    parts = []
    for fn in ("trim_cpt", "trim_rct"):
        body = re.search(rf"function automatic logic \[3:0\] {fn}\(.*?endfunction", text, re.S).group(0)
        cases = re.findall(r"case \((.*?)\)(.*?)endcase", body, re.S)
        base = {}
        for key, val in re.findall(r"10'd(\d+): v = (-?\d+);", cases[0][1]):
            k = int(key)
            base[(k >> 7, (k >> 5) & 3, k & 31)] = int(val)
        quant = {}
        for key, val in re.findall(r"6'd(\d+): q = (-?\d+);", cases[1][1]):
            k = int(key)
            quant[(k >> 5, k & 31)] = int(val)
        first = int(re.search(r"tap = 4'd(\d+);", body).group(1))
        steps = [(int(t), int(b)) for t, b in re.findall(r"if \(2 \* v >= (-?\d+)\) tap = 4'd(\d+);", body)]
        parts.append((base, quant, first, steps))
    table = Table(slow, parts[0][0], parts[1][0], parts[0][1], parts[1][1], {}, {})
    table.picks = [(p[2], p[3]) for p in parts]
    table._pick_cpt, table._pick_rct = (_picker(*table.picks[0]), _picker(*table.picks[1]))
    table.cpt = lambda r, s, m, b, p: table._pick_cpt(table.gp.get((r, b, p), 0) + table.qp.get((int(s), m), 0))
    table.rct = lambda r, s, m, b, p: table._pick_rct(table.gi.get((r, b, p), 0) + table.qi.get((int(s), m), 0))
    return table


def _picker(first, steps):
    def pick(v):
        tap = first
        for threshold, t in steps:
            if 2 * v >= threshold:
                tap = t
        return tap
    return pick


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "rtl" / "sielto_trim_pkg.sv"))
    args = ap.parse_args()
    table = build([Plant(load(c)) for c in CORNERS])
    write_sv(table, args.out, "make trim")
    print(f"trim: {args.out} (CAL_RCT_SLOW {table.cal_rct_slow})")


if __name__ == "__main__":
    main()
