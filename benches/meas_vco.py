"""VCO bench: tuning curves f(code, position, PROP, temperature), cell steps, DAC local slope,
proportional gain, landing room and the landing at ratio 8, drift and power (block group vco:
vco_cell, vco_bias, dac_bias, dac_unit, outbuf; SPICE level vco). The start-up deck is the design
review's (startup(c)).

Fixture: VRN and VRP come from the bias leaf (EN high) on a supply of its own, so that the VCO's
power is the ring's and the DAC's alone (R17). B0..B23, PROP and BAND are ideal sources, B on the
chain's own rails as the landing decks hold it (meas_landing.bvals, R45). Both output buffers hang
on the ring (outbuf_f with 10 fF, outbuf_o with 100 fF) on their own VDDD.
One ngspice run per (code, temperature) sweeps the 25 chain positions with `alter` and repeated
`tran`; at the corner's own temperature it also sweeps PROP to the ends of its working range
and to VDD/2 +- 0.3 V (the model's Kp at every landing point). The start-up deck (R18, in
`make review`) ramps the supply from 0 V with `uic` under bias and VCO, code 0, chain empty, PROP
at its lower end.
The frequency is read from the last four periods of OUTP - OUTN after a short start-up.
Position x: cells of charge. At 0 every cell rests on VHI (chain empty), at 24 every cell is passed
on VLO (chain full); between them the active pair sits where the chain holds it at lock.
"""
import math
import sys
from pathlib import Path

import numpy as np

_trapz = getattr(np, "trapezoid", None) or np.trapz

try:
    from . import meas_landing, ngs
except ImportError:
    import meas_landing
    import ngs

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from logic import band_search  # noqa: E402

TEMPS = (-40.0, 27.0, 125.0)
CODES = range(4)
NPOS = 25
F_EXPECT = (270e6, 373e6, 514e6, 709e6)   # chain-empty frequency of each code at tt, sizes the runs
PROP_SWING = 0.4                           # PROP's working range: VDD/2 +- 0.4 V
PROP_LIN = 0.32                            # where Kp must stay linear
PROP_MODEL = 0.3                           # the model's Kp points: VDD/2 +- 0.3 V
STEPS = 50                                 # time steps a period, at least
F_MARGIN = 1.15                            # committed curves to this run: PROP's swing, drift since
DATA = Path(__file__).resolve().parent.parent / "model" / "data"


def _fixture(c, code, vdd):
    b = [f"VB{k} B{k} 0 {vdd}" for k in range(24)]
    return "\n".join([
        f"VDDA vdda 0 {vdd}",
        f"VDDD vddd 0 {vdd}",
        f"VDDB vddb 0 {vdd}",
        "XBIAS vddb vbn vbp vrn vrp vddb 0 bias",
        f"VPROP prop 0 {vdd / 2}",
        f"VBAND0 band0 0 {vdd if code & 1 else 0}",
        f"VBAND1 band1 0 {vdd if code & 2 else 0}",
        *b,
        "XVCO " + " ".join(f"B{k}" for k in range(24)) + " prop band0 band1 vrn vrp 0 outp outn vdda 0 vco",
        "XBF outp outn yf vddd 0 outbuf",
        "CLF yf 0 10f",
        "XBO outp outn yo vddd 0 outbuf",
        "CLO yo 0 100f",
        f".ic v(outp)=0 v(outn)={vdd} v(xvco.p3)={vdd} v(xvco.n3)=0",
    ])


_bvals = meas_landing.bvals                 # B on the chain's rails at position x
VLO, VHI = meas_landing.RAILS


def _position(bv, vdd):
    """Chain position in cells of charge from B on the rails."""
    return sum(min(max((VHI * vdd - b) / ((VHI - VLO) * vdd), 0.0), 1.0) for b in bv)


def _sizes(code, points, vdd, f_top=None):
    """(tmax, tstop) of each point: about eleven periods of the frequency expected there (the
    code's chain-empty frequency at tt, growing 2:1 along the chain), and STEPS time steps a period
    of f_top (Hz, one a point), or of 1.4 times the expected frequency where f_top is None."""
    out = []
    for i, (bv, prop) in enumerate(points):
        x = _position(bv, vdd)
        f_exp = F_EXPECT[code] * 2 ** (x / 24)
        top = 1.4 * f_exp if f_top is None else f_top[i]
        out.append((1 / (STEPS * top), 9 / (0.8 * f_exp)))
    return out


def _deck(c, code, temp, points, tag, f_top=None):
    """points: list of (B list, PROP); one tran each, wrdata to tag_i.txt, sized by _sizes."""
    vdd = c["vdd"]
    ctl = []
    prev = None
    for i, ((bv, prop), (tmax, tstop)) in enumerate(zip(points, _sizes(code, points, vdd, f_top))):
        for k, v in enumerate(bv):
            if prev is None or prev[0][k] != v:
                ctl.append(f"alter VB{k} dc={v:.4f}")
        if prev is None or prev[1] != prop:
            ctl.append(f"alter VPROP dc={prop:.4f}")
        ctl.append(f"tran {tmax:.3e} {tstop:.3e} 0 {tmax:.3e}")
        ctl.append(f"wrdata {tag}_{i}.txt v(outp)-v(outn) i(VDDA) i(VDDD)")
        prev = (bv, prop)
    return "\n".join([f"* vco curves code {code} at {temp} C", ngs.preamble(levels=["vco"], temp=temp),
                      _fixture(c, code, vdd), ".control", "set num_threads=1", "set wr_singlescale", *ctl, ".endc", ".end"])


def _committed(name):
    """This corner's curves as make figures last committed them (model/data), or None."""
    if not (DATA / f"{name}.json").exists():
        return None
    sys.path.insert(0, str(DATA.parent))
    import curves
    return curves.load(name)


def _freq(path, periods=4):
    """Frequency from the last `periods` rising zero crossings of OUTP-OUTN; mean VDDA, VDDD currents."""
    d = np.loadtxt(path)
    return _freq_arrays(d[:, 0], d[:, 1], -d[:, 2], -d[:, 3], periods, path)


def _freq_arrays(t, v, ia=None, idd=None, periods=4, path="start-up"):
    ia = np.zeros_like(t) if ia is None else ia
    idd = np.zeros_like(t) if idd is None else idd
    s = np.sign(v)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    if len(idx) < periods + 3:
        raise ngs.BenchError(f"{path}: the ring did not oscillate ({len(idx)} rising crossings)")
    tc = t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    tc = tc[-(periods + 1):]
    f = periods / (tc[-1] - tc[0])
    m = (t >= tc[0]) & (t <= tc[-1])
    return f, _trapz(ia[m], t[m]) / (tc[-1] - tc[0]), _trapz(idd[m], t[m]) / (tc[-1] - tc[0])


def _run_set(c, jobs):
    """jobs: list of (tag, code, temp, points). Runs them two at a time; returns {tag: [(f, ia, id)]}. The time step comes from this corner's
    committed curves with F_MARGIN; a deck with a point under STEPS steps a period of what it
    measured runs again, sized on that."""
    vdd = c["vdd"]
    ref = _committed(c["name"])

    def top(code, temp, pts):
        if ref is None:
            return None
        return [F_MARGIN * 1e6 * ref.f_mhz(code, _position(bv, vdd), temp, prop) for bv, prop in pts]

    def run(batch, tops):
        ngs.run_many([(tag, _deck(c, code, temp, pts, tag, tops[tag]), ()) for tag, code, temp, pts in batch])
        return {tag: [_freq(ngs.workdir() / f"{tag}_{i}.txt") for i in range(len(pts))] for tag, _, _, pts in batch}

    tops = {tag: top(code, temp, pts) for tag, code, temp, pts in jobs}
    res = run(jobs, tops)
    short = [job for job in jobs
             if any(r[0] * tmax > 1.001 / STEPS for r, (tmax, _) in zip(res[job[0]], _sizes(job[1], job[3], vdd, tops[job[0]])))]
    if short:
        print(f"* vco: {', '.join(j[0] for j in short)} again, under {STEPS} steps a period", file=sys.stderr)
        res.update(run(short, {tag: [F_MARGIN * r[0] for r in res[tag]] for tag, _, _, _ in short}))
    return res


def _landing(curve, f, positions=None):
    """Fractional position where f falls on a monotonic curve (log interpolation), or None."""
    lf = np.log(curve)
    pos = np.arange(len(curve)) if positions is None else np.asarray(positions, float)
    if not (lf[0] <= math.log(f) <= lf[-1]):
        return None
    return float(np.interp(math.log(f), lf, pos))


class Measured:
    """f(code, position) in MHz at positions 0..24, as the logic's band search reads a plant
    (landing held at the chain's ends)."""

    def __init__(self, f_mhz):
        self.f = {code: np.asarray(f, dtype=float) for code, f in enumerate(f_mhz)}
        for code, f in self.f.items():
            if len(f) != NPOS or not np.all(np.isfinite(f)) or np.any(f <= 0):
                raise ValueError(f"code {code}: curve {f} is not {NPOS} frequencies")
            if not np.all(np.diff(f) > 0):
                raise ValueError(f"code {code}: curve {f} does not rise along the chain")

    def landing(self, code, f_mhz, temp=None):
        if temp is not None:
            raise ValueError("the curves are at the corner's temperature only")
        f = self.f[code]
        return float(np.interp(math.log(f_mhz), np.log(f), np.arange(NPOS)))


def land_at_ratio(f_mhz, n):
    """Band, fractional position and failure flag where the band search lands f = n x 100 MHz."""
    land = band_search(Measured(f_mhz), n)
    return land.band, land.x, land.fail


def range_figures(ends, temps):
    """f_low_mhz, f_high_mhz, overlap_min_pct from ends {(code, temp): (chain empty, chain full)
    in Hz}, the worst over the temperatures."""
    top = max(code for code, _ in ends)
    low = max(ends[(0, t)][0] for t in temps)
    high = min(ends[(top, t)][1] for t in temps)
    overlap = min(min(overlaps_pct([ends[(k, t)] for k in range(top + 1)])) for t in temps)
    return {"f_low_mhz": low / 1e6, "f_high_mhz": high / 1e6, "overlap_min_pct": overlap}


def overlaps_pct(windows):
    """Overlap in % of each adjacent pair of (bottom, top) windows, lowest code first: 100 (top of
    the lower - bottom of the upper) / bottom of the upper."""
    return [100 * (windows[k][1] - windows[k + 1][0]) / windows[k + 1][0] for k in range(len(windows) - 1)]


# At the corner's own temperature every position is simulated (cell steps, the step-over-proportional
# ratio); at the other two temperatures, which serve the range, overlap, drift and landing figures, every
# fourth position. The proportional range is simulated at every fourth position and interpolated
# between them for the step-over-proportional ratio (it changes smoothly along the chain).
COARSE = list(range(0, NPOS, 4))


def measure(c):
    vdd = c["vdd"]
    tc = c["temp"]
    temps = sorted(set(TEMPS) | {tc})
    props = (vdd / 2 - PROP_SWING, vdd / 2 + PROP_SWING)
    pmodel = (vdd / 2 - PROP_MODEL, vdd / 2 + PROP_MODEL)
    jobs, where = [], {}
    for code in CODES:
        for temp in temps:
            where[(code, temp)] = list(range(NPOS)) if temp == tc else COARSE
            pts = [(_bvals(p, vdd), vdd / 2) for p in where[(code, temp)]]
            if temp == tc:
                pts += [(_bvals(p, vdd), pr) for pr in props + pmodel for p in COARSE]
            jobs.append((f"vco_c{code}_t{int(temp)}", code, temp, pts))
    res = _run_set(c, jobs)
    curves = {(code, temp): np.array([r[0] for r in res[f"vco_c{code}_t{int(temp)}"][:len(where[(code, temp)])]])
              for code in CODES for temp in temps}
    nc = len(COARSE)
    plo = {code: np.array([r[0] for r in res[f"vco_c{code}_t{int(tc)}"][NPOS:NPOS + nc]]) for code in CODES}
    phi = {code: np.array([r[0] for r in res[f"vco_c{code}_t{int(tc)}"][NPOS + nc:NPOS + 2 * nc]]) for code in CODES}
    pm = [{code: [r[0] for r in res[f"vco_c{code}_t{int(tc)}"][NPOS + (2 + j) * nc:NPOS + (3 + j) * nc]] for code in CODES}
          for j in range(2)]

    def at(code, temp, p):
        return curves[(code, temp)][where[(code, temp)].index(p)]

    out = range_figures({(k, t): (at(k, t, 0), at(k, t, NPOS - 1)) for k in CODES for t in temps}, temps)
    ratios, steps = [], []
    for code in CODES:
        f = curves[(code, tc)]
        prange = np.interp(np.arange(NPOS), COARSE, phi[code] - plo[code])
        for p in range(NPOS - 1):
            step = f[p + 1] - f[p]
            ratios.append(step / min(prange[p], prange[p + 1]))
            steps.append(100 * step / f[p])
    out["step_over_prop"] = max(ratios)
    out["cell_step_min_pct"] = min(steps)
    out["cell_step_max_pct"] = max(steps)
    out["span_min"] = min(curves[(k, tc)][-1] / curves[(k, tc)][0] for k in CODES)
    out["span_max"] = max(curves[(k, tc)][-1] / curves[(k, tc)][0] for k in CODES)
    for code in CODES:
        fm = [at(code, t, 12) for t in TEMPS]
        out[f"drift_pct_code{code}"] = 100 * (max(fm) - min(fm)) / at(code, 27.0, 12)

    # landing of 400 and 800 MHz: the code that puts it nearest mid-chain, at each temperature
    land = {}
    for target in (400e6, 800e6):
        dn, up = [], []
        for t in temps:
            best = None
            for code in CODES:
                x = _landing(curves[(code, t)], target, where[(code, t)])
                if x is not None and (best is None or abs(x - 12) < abs(best[1] - 12)):
                    best = (code, x)
            if best is None:
                raise ngs.BenchError(f"{target / 1e6:.0f} MHz lands in no code at {t} C")
            code, x = best
            dn.append(100 * (target - at(code, t, 0)) / target)
            up.append(100 * (at(code, t, NPOS - 1) - target) / target)
            land[(target, t)] = best
        n = int(target / 1e6)
        out[f"room{n}_dn_pct"] = min(dn)
        out[f"room{n}_up_pct"] = min(up)
        out[f"land{n}_code"] = land[(target, tc)][0]
        out[f"land{n}_cell"] = land[(target, tc)][1]
        out[f"land{n}_cell_min"] = min(land[(target, t)][1] for t in temps)
        out[f"land{n}_cell_max"] = max(land[(target, t)][1] for t in temps)

    # landing at ratio 8, as the logic's band search finds it at the corner's temperature
    code, x, fail = land_at_ratio([curves[(k, tc)] / 1e6 for k in CODES], 8)
    out["land_n8_band"], out["land_n8_cell"], out["land_n8_fail"] = code, x, float(fail)

    # the 800 MHz operating point there: PROP ramp, DAC handovers, power
    p0 = int(round(x))
    p0 = min(max(p0, 1), NPOS - 2)
    dp = [-PROP_SWING, -PROP_LIN, -0.2, -0.1, 0.0, 0.1, 0.2, PROP_LIN, PROP_SWING]
    prop_pts = [(_bvals(p0, vdd), vdd / 2 + d) for d in dp]
    xs = [p0 - 1 + k / 8 for k in range(17)]            # two cells, handovers at p0 -+ 0.5
    dac_pts = [(_bvals(xx, vdd), vdd / 2) for xx in xs]
    r = _run_set(c, [("vco_kp", code, tc, prop_pts), ("vco_dac", code, tc, dac_pts)])
    fp = np.array([q[0] for q in r["vco_kp"]])
    k_mid = np.polyfit(dp[2:7], fp[2:7], 1)[0]
    k_lo = (fp[4] - fp[1]) / PROP_LIN
    k_hi = (fp[7] - fp[4]) / PROP_LIN
    out["kp_mhz_per_v"] = k_mid / 1e6
    out["kp_pct_per_v"] = 100 * k_mid / fp[4]
    out["kp_lin_min"] = min(k_lo, k_hi) / k_mid
    out["kp_lin_max"] = max(k_lo, k_hi) / k_mid
    f_op = curves[(code, tc)]
    cell = min(int(math.floor(x)), NPOS - 2)
    out["ko_mhz"] = (f_op[cell + 1] - f_op[cell]) / 1e6
    out["op800_code"] = code
    out["op800_cell"] = x
    fd = np.array([q[0] for q in r["vco_dac"]])
    slope = np.diff(fd) / np.diff(xs)
    mean = (fd[-1] - fd[0]) / (xs[-1] - xs[0])
    out["dac_slope_min"] = float(slope.min() / mean)
    out["dac_slope_max"] = float(slope.max() / mean)
    f0, ia, idd = r["vco_kp"][4]
    out["f_op_mhz"] = f0 / 1e6
    out["power_vco_mw"] = ia * vdd * 1e3
    out["power_outbuf_mw"] = idd * vdd * 1e3 / 2
    out["curves"] = {"temp": tc, "f_mhz": [[float(v / 1e6) for v in curves[(k, tc)]] for k in CODES],
                     "by_temp": {str(t): {"positions": where[(0, t)], "f_mhz": [[float(v / 1e6) for v in curves[(k, t)]] for k in CODES]} for t in temps},
                     "prop_positions": COARSE, "prop_lo_mhz": [[float(v / 1e6) for v in plo[k]] for k in CODES],
                     "prop_hi_mhz": [[float(v / 1e6) for v in phi[k]] for k in CODES],
                     "by_prop": {"prop_v": [pmodel[0], vdd / 2, pmodel[1]], "positions": COARSE,
                                 "f_mhz": [[[float(v / 1e6) for v in pm[0][k]] for k in CODES],
                                           [[float(curves[(k, tc)][p] / 1e6) for p in COARSE] for k in CODES],
                                           [[float(v / 1e6) for v in pm[1][k]] for k in CODES]]}}
    out["prop_curve"] = {"code": code, "position": p0, "prop_v": [vdd / 2 + d for d in dp],
                         "f_mhz": [float(v / 1e6) for v in fp]}
    out["dac_curve"] = {"code": code, "position": xs, "f_mhz": [float(v / 1e6) for v in fd]}
    return out


START_RAMP = 200e-9                        # supply ramp from 0 V
START_STOP = 1.8e-6                        # the bias shorts its filters at start-up


def _start_deck(c):
    """R18: bias and VCO from a supply ramp, every node at 0 V (uic), code 0, chain empty, PROP at
    its lower end (VDD/2 - 0.4 V, a fixed share of the ramping supply)."""
    vdd = c["vdd"]
    tmax = 1 / (50 * F_EXPECT[0])
    return "\n".join([
        f"* vco start-up at {c['name']}", ngs.preamble(levels=["vco"]),
        f"VDDA vdda 0 pwl 0 0 {START_RAMP:.3e} {vdd}",
        f"VDDD vddd 0 pwl 0 0 {START_RAMP:.3e} {vdd}",
        "XBIAS vdda vbn vbp vrn vrp vdda 0 bias",
        f"EPROP prop 0 vdda 0 {(vdd / 2 - PROP_SWING) / vdd:.5f}",
        "XVCO " + " ".join(["vdda"] * 24) + " prop 0 0 vrn vrp 0 outp outn vdda 0 vco",
        "XBF outp outn yf vddd 0 outbuf",
        "CLF yf 0 10f",
        "XBO outp outn yo vddd 0 outbuf",
        "CLO yo 0 100f",
        ".control", "set num_threads=1", "set wr_singlescale",
        f"tran {tmax:.3e} {START_STOP:.3e} 0 {tmax:.3e} uic",
        "wrdata start.txt v(outp)-v(outn) v(vrp) v(vrn) v(xbias.fs)",
        ".endc", ".end"])


def _start_eval(c):
    """The ring counts as running when OUTP - OUTN swings past +-VDD/2 up to the run's end;
    startup_ns is the first swing of that unbroken train, from the ramp's start; startup_f_mhz
    the last four periods' frequency."""
    vdd = c["vdd"]
    d = np.loadtxt(ngs.workdir() / "start.txt")
    t, v = d[:, 0], d[:, 1]
    state, marks = 0, []
    for ti, vi in zip(t, v):
        if vi > vdd / 2 and state <= 0:
            state = 1
            marks.append(ti)
        elif vi < -vdd / 2 and state >= 0:
            state = -1
            marks.append(ti)
    out = {"startup_ok": 0.0}
    # unbroken: a swing at least every 20 ns (about four periods of code 0) up to the end
    if len(marks) > 20 and t[-1] - marks[-1] < 20e-9:
        late = np.where(np.diff(marks) > 20e-9)[0]
        first = marks[late[-1] + 1] if len(late) else marks[0]
        f, _, _ = _freq_arrays(t, v)
        out.update(startup_ok=1.0, startup_ns=first * 1e9, startup_f_mhz=f / 1e6)
    return out


def startup(c):
    ngs.run("vco_start", _start_deck(c))
    return _start_eval(c)


def curves_at(c, temp):
    """f(p) in MHz for p = 0..24 of every code at one temperature, PROP at VDD/2 (for the loop bench)."""
    vdd = c["vdd"]
    jobs = [(f"loopvco_c{code}", code, temp, [(_bvals(p, vdd), vdd / 2) for p in range(NPOS)]) for code in CODES]
    res = _run_set(c, jobs)
    return {code: [r[0] / 1e6 for r in res[f"loopvco_c{code}"]] for code in CODES}
