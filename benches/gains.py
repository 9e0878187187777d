#!/usr/bin/env python3
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import ngs  # noqa: E402
import meas_landing  # noqa: E402
import trim as model_trim  # noqa: E402
from logic import CAL_PRESET, CAL_RCT, band_search, calibrate  # noqa: E402
from loop import gains, response, stable  # noqa: E402

RATIOS = range(4, 9)
T_HOLD_NS = 5.0            # REF's high time: FB falls no later than REF at every ratio
COARSE = [0, 8, 16, 24]
PROP_KP = meas_landing.PROP_KP
T_INIT = 5e-9              # INIT's preset: B on its rails from the operating point
T_UP = 8e-9                # held UP from here
VCO_PERIODS = 7            # at 0.6 of the expected f: the ring settles in 4 cycles, 4 are read
DTS_PUMP = (0.0, 0.0, 0.1, -0.1, 0.2, -0.2, 0.4, -0.4)   # ns: two settling cycles, then both signs
SEGMENT_DT = 2.4           # cells a segment: a whole cell after its first crossing
DT8_NS = 24.0              # dt at RCT = 8 for sizing, above every corner's (18 to 23 ns)
BW_FAIL_MHZ, PEAK_FAIL_DB = 0.0, 99.0   # a loop with no -3 dB point or no stability fails its rows


# MEASURED CURVES
class Coarse:
    """f(code, position) at PROP = VDD/2 from the coarse points, log-interpolated, as the model's
    band search reads a plant (landing held at the chain's ends)."""

    def __init__(self, positions, f_mhz):
        self.positions = np.asarray(positions, dtype=float)
        self.f = {code: np.asarray(f, dtype=float) for code, f in f_mhz.items()}
        for code, f in self.f.items():
            if len(f) != len(self.positions) or not np.all(np.isfinite(f)) or np.any(f <= 0):
                raise ValueError(f"code {code}: curve {f} does not match positions {self.positions}")
            if not np.all(np.diff(f) > 0):
                raise ValueError(f"code {code}: curve {f} is not monotonic")

    def landing(self, code, f_mhz, temp=None):
        if temp is not None:
            raise ValueError("the gains bench measures at the corner's temperature only")
        f = self.f[code]
        return float(np.interp(math.log(f_mhz), np.log(f), self.positions))


def landing_in_cell(f_n, f_n1, n, f_mhz):
    """The fractional position between cells n and n + 1 where f lands (log interpolation); None
    when f is outside the cell."""
    if not f_n < f_n1:
        raise ValueError(f"cell {n}: f {f_n} then {f_n1} MHz does not rise")
    if not f_n <= f_mhz <= f_n1:
        return None
    return n + math.log(f_mhz / f_n) / math.log(f_n1 / f_n)


def log_slope(f_lo, f_hi, span):
    """d(ln f) over a span in cells or volts: Ko/f per cell, Kp/f per volt."""
    if min(f_lo, f_hi) <= 0 or span <= 0:
        raise ValueError(f"bad points {f_lo}, {f_hi} MHz over {span}")
    return math.log(f_hi / f_lo) / span


# LOOP FIGURES
def loop_response(gp, gi):
    """Bandwidth and peaking of H(z), or the failing figures when the loop is unstable or has no
    -3 dB point below half the reference."""
    if not stable(gp, gi):
        return BW_FAIL_MHZ, PEAK_FAIL_DB
    try:
        r = response(gp, gi)
    except ValueError:
        return BW_FAIL_MHZ, PEAK_FAIL_DB
    return r.bandwidth_mhz, r.peaking_db


def worst(per_ratio):
    """bw_min_mhz, bw_max_mhz and peaking_max_db over ratios: per_ratio {n: [(bw, peaking), ...]}."""
    if not per_ratio or any(not pairs for pairs in per_ratio.values()):
        raise ValueError("no ratio measured")
    bws = [bw for pairs in per_ratio.values() for bw, _ in pairs]
    peaks = [pk for pairs in per_ratio.values() for _, pk in pairs]
    if not all(map(math.isfinite, bws + peaks)):
        raise ValueError(f"a figure is not finite: {per_ratio}")
    return {"bw_min_mhz": min(bws), "bw_max_mhz": max(bws), "peaking_max_db": max(peaks)}


# DECKS
def vco_points(c, tag, code, points):
    """f in MHz at each (position, PROP) point of a code, the real bias in front of the ring."""
    vdd = c["vdd"]
    pts = [(meas_landing.bvals(x, vdd), prop) for x, prop in points]
    ngs.run(tag, meas_landing._vco_deck(c, code, pts, tag, None, periods=VCO_PERIODS), expect=["done"])
    return [meas_landing._freq(ngs.workdir() / f"{tag}_{i}.txt") for i in range(len(points))]


def held_up_lines(c, taps, name, dt8_ns=DT8_NS, preset=CAL_PRESET):
    """The held-UP deck's circuit, and its segments' bounds: intpath behind the bias block, preset
    with cells 0 to preset - 1 passed, UP held from T_UP while RCT steps through taps, SEGMENT_DT
    cells each (one more for the first) at dt8_ns and 8 % a tap."""
    vdd = c["vdd"]
    starts, t = [], T_UP
    for i, tap in enumerate(taps):
        starts.append(t)
        t += (SEGMENT_DT + (i == 0)) * dt8_ns * 1e-9 * 1.088 ** (tap - 8)
    rct = []
    for b in range(4):
        pts = [(0.0, (taps[0] >> b) & 1)]
        for t0, tap in zip(starts[1:], taps[1:]):
            pts += [(t0, pts[-1][1]), (t0 + meas_landing.EDGE, (tap >> b) & 1)]
        rct.append(f"VR{b} RCT{b} 0 PWL(" + " ".join(f"{x:.6e} {v * vdd:.4f}" for x, v in pts) + ")")
    lines = [f"* {name}: intpath held UP from cell {preset}, RCT {' '.join(map(str, taps))}",
             ngs.preamble(levels=["chain", "intpath"]),
             f"VDDA VDDA 0 {vdd}", f"VEN EN 0 {vdd}", "XBIAS EN VBN VBP VRN VRP VDDA 0 bias",
             f"VUP UP 0 PWL(0 0 {T_UP:.4e} 0 {T_UP + meas_landing.EDGE:.4e} {vdd})",
             f"VUPB UPB 0 PWL(0 {vdd} {T_UP:.4e} {vdd} {T_UP + meas_landing.EDGE:.4e} 0)",
             "VDN DN 0 0", f"VDNB DNB 0 {vdd}", *rct,
             f"VINIT INIT 0 PWL(0 {vdd} {T_INIT:.4e} {vdd} {T_INIT + 50e-12:.4e} 0)"]
    lines += [f"VPRE{k} PRE{k} 0 {vdd if k < preset else 0}" for k in range(24)]
    lines += ["XINT UP UPB DN DNB VBN RCT0 RCT1 RCT2 RCT3 INIT " + " ".join(f"PRE{k}" for k in range(24)) +
              "\n+ " + " ".join(f"B{k}" for k in range(24)) + "\n+ " + " ".join(f"A{k}" for k in range(24)) +
              " VDDA 0 intpath"]
    return lines, starts + [t]


def held_up_guess(c):
    """Where Newton starts on the held-UP decks: their operating point at 27 C, on the nodes inside
    the blocks. At ff_cold Newton fails from zero and ngspice falls back on a 10 us transient."""
    lines, _ = held_up_lines(c, [CAL_RCT], "gains_op27")
    state = ngs.operating_point("gains_op27", lines, least=100, temp=27)
    return [entry for entry in state if "." in entry.split("=")[0]]


def held_up_dt(c, taps, name, dt8_ns=DT8_NS, preset=CAL_PRESET, guess=()):
    """{tap: mean time between successive A crossings of VDD/2 inside its segment} in ns of the
    held-UP deck, the first interval after the preset left out; guess: .nodeset entries."""
    vdd = c["vdd"]
    lines, bounds = held_up_lines(c, taps, name, dt8_ns, preset)
    lines += [".nodeset " + " ".join(guess[i:i + 8]) for i in range(0, len(guess), 8)]
    lines += [".options klu", f".tran 20p {bounds[-1]:.4e} 0 50p",
              ".control", "set num_threads=1", "set wr_singlescale", "run",
              f"wrdata {name}.txt " + " ".join(f"v(A{k})" for k in range(24)), "echo done = 1", ".endc", ".end"]
    ngs.run(name, "\n".join(lines), expect=["done"])
    d = np.loadtxt(ngs.workdir() / f"{name}.txt")        # wr_singlescale: time, then A0..A23
    if d.ndim != 2 or d.shape[1] != 25:
        raise ngs.BenchError(f"{name}.txt: expected time and 24 vectors, found shape {d.shape}")
    return segment_dt(d[:, 0], d[:, 1:].T, vdd / 2, bounds, taps)


def segment_dt(t, a, level, bounds, taps):
    """{tap: mean interval in ns} of the crossings of level by the nodes a, segment by segment."""
    cross = []
    for v in a:
        hi = v > level
        for i in np.nonzero(hi[1:] != hi[:-1])[0]:
            if t[i] > bounds[0]:
                cross.append(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))
    cross = np.sort(cross)
    out = {}
    for i, tap in enumerate(taps):
        inside = cross[(cross > bounds[i]) & (cross < bounds[i + 1])]
        gaps = np.diff(inside)[1 if i == 0 else 0:]     # the first interval after the preset is short
        if len(gaps) < 1:
            raise ngs.BenchError(f"held UP at RCT {tap}: fewer than two whole cells in its segment")
        out[tap] = float(np.mean(gaps)) * 1e9
    return out


def icp_ua(c, taps):
    """The pump's UP current into PROP held at VDD/2 at each tap, the bias block's VBN."""
    vdd = c["vdd"]
    lines = ["* gains_icp: UP current of the pump per CPT tap", ngs.preamble(),
             f"VDDA vdda 0 {vdd}", f"VEN en 0 {vdd}", "XBIAS en vbn vbp vrn vrp vdda 0 bias",
             f"VUP up 0 {vdd}", "VUPB upb 0 0", "VDN dn 0 0", f"VDNB dnb 0 {vdd}",
             f"VREF ref 0 {vdd}", f"VFB fb 0 {vdd}",
             "V0 c0 0 0", "V1 c1 0 0", "V2 c2 0 0", "V3 c3 0 0", f"VP prop 0 {vdd / 2}",
             "X1 up upb dn dnb ref fb vbn c0 c1 c2 c3 prop vdda 0 cp", ".control", "set num_threads=1"]
    for k in taps:
        lines += [f"alter v{b} = {vdd if (k >> b) & 1 else 0}" for b in range(4)]
        lines += ["op", f"let icp_k{k} = i(vp)*1e6", f"print icp_k{k}"]
    lines += [".endc", ".end"]
    values = ngs.run("gains_icp", "\n".join(lines), expect=[f"icp_k{k}" for k in taps])
    return {k: values[f"icp_k{k}"] for k in taps}


def at_landing(n, band, x_coarse, rct_cpt, f_points, icp, prop8, dt):
    """The figures of ratio n: f_points are f at the landing's cell and the next and at PROP -+
    PROP_KP (MHz), icp the UP current per CPT tap, prop8 Icp/Cp at CPT 8, dt per RCT tap (ns)."""
    f_n, f_n1, f_pl, f_ph = f_points
    cell = min(int(math.floor(x_coarse)), 23)
    f_land = n * 100.0
    x = landing_in_cell(f_n, f_n1, cell, f_land)
    if x is None:       # coarse and fine points disagree by more than a cell
        raise ngs.BenchError(f"N={n}: {f_land:.0f} MHz is not inside cell {cell} of code {band}: "
                             f"{f_n:.1f}, {f_n1:.1f} MHz")
    kp_share = log_slope(f_pl, f_ph, 2 * PROP_KP)
    ko_share = log_slope(f_n, f_n1, 1.0)
    cpt, rct = rct_cpt
    prop = prop8 * icp[cpt] / icp[8]                     # Icp(CPT)/Cp
    gp, gi = gains(kp_share, prop, T_HOLD_NS, ko_share, dt[rct])
    bw, pk = loop_response(gp, gi)
    return {f"gp_n{n}": gp, f"gi_n{n}": gi, f"bw_n{n}_mhz": bw, f"peaking_n{n}_db": pk,
            f"band_n{n}": band, f"pos_n{n}": x, f"cpt_n{n}": cpt, f"rct_n{n}": rct,
            f"kp_n{n}_mhz_per_v": kp_share * f_land, f"ko_n{n}_mhz": f_n1 - f_n,
            f"icp_n{n}_ua": icp[cpt], f"prop_n{n}_v_per_ns": prop, f"dt_n{n}_ns": dt[rct]}


def ratio_gains(c, ratios):
    """The loop's figures at each ratio's landing after trim, behind the real bias: gp_nN ... as
    main prints them, with the calibration's and the pump's at CPT 8."""
    out = {}
    table = model_trim.read_sv()
    with ThreadPoolExecutor(max_workers=int(os.environ.get("SIELTO_JOBS", "2"))) as pool:   # ngspice runs at once
        # CURVES, CALIBRATION, PUMP AT CPT = 8
        jobs = {code: pool.submit(vco_points, c, f"gains_c{code}", code, [(x, c["vdd"] / 2) for x in COARSE])
                for code in range(4)}

        def calibration():
            guess = held_up_guess(c)
            return guess, held_up_dt(c, [CAL_RCT, table.cal_rct_slow], "gains_cal", guess=guess)   # the retry's tap too
        cal = pool.submit(calibration)
        prop8 = pool.submit(meas_landing.prop_v_per_ns, c, 10e-9, 8, "gains_prop", DTS_PUMP)
        icp = pool.submit(icp_ua, c, range(16))
        coarse = Coarse(COARSE, {code: job.result() for code, job in jobs.items()})
        guess, dt_known = cal.result()
        dt_cal, dt_slow = dt_known[CAL_RCT], dt_known[table.cal_rct_slow]
        out["dt_cal_ns"], out["dt_cal_slow_ns"] = dt_cal, dt_slow
        calib = calibrate(dt_cal, dt_slow)      # the slow tap counts only when the chain runs out
        out["cal_moved"], out["cal_slow"], out["cal_fail"] = calib.moved, float(calib.slow), float(calib.fail)
        if calib.fail:
            raise ngs.BenchError(f"calibration runs out of chain at both taps: dt {dt_cal:.2f}, {dt_slow:.2f} ns")

        # LANDING AND TAPS
        lands, taps = {}, {}
        for n in ratios:
            land = band_search(coarse, n)
            if land.fail:
                raise ngs.BenchError(f"N={n}: the band search finds no code ({land})")
            lands[n] = land
            taps[n] = (table.cpt(n - 4, calib.slow, calib.moved, land.band, land.pos),
                       table.rct(n - 4, calib.slow, calib.moved, land.band, land.pos))

        # AT EACH LANDING
        vco = {}
        for n in ratios:
            x = lands[n].x
            cell = min(int(math.floor(x)), 23)
            mid = c["vdd"] / 2
            points = [(cell, mid), (cell + 1, mid), (x, mid - PROP_KP), (x, mid + PROP_KP)]
            vco[n] = pool.submit(vco_points, c, f"gains_n{n}", lands[n].band, points)
        rcts = sorted({t[1] for t in taps.values()} - set(dt_known))
        chain = pool.submit(held_up_dt, c, rcts, "gains_dt", 1.1 * dt_cal, guess=guess) if rcts else None   # a cell's dt is its tap's
        icp, prop8 = icp.result(), prop8.result()
        dt = {**dt_known, **(chain.result() if chain else {})}
        for n in ratios:
            out.update(at_landing(n, lands[n].band, lands[n].x, taps[n], vco[n].result(), icp, prop8, dt))
    out["icp_ua"], out["prop_gain_v_per_ns"] = icp[8], prop8
    return out


def main():
    c = ngs.corner()
    start = time.time()
    out = ratio_gains(c, RATIOS)
    out.update(worst({n: [(out[f"bw_n{n}_mhz"], out[f"peaking_n{n}_db"])] for n in RATIOS}))

    for key in sorted(out):
        print(f"{key} = {out[key]:.6g}")
    print(f"* gains at {c['name']}: {time.time() - start:.0f} s", file=sys.stderr)

if __name__ == "__main__":
    try:
        main()
    except (ngs.BenchError, ValueError) as error:
        sys.exit(f"gains: {error}")
