"""Where the whole loop lands, and its gains there, measured on the loop's own blocks.

Shared by the loop and step benches (each runs it itself: benches share no results). Every deck
here has the real bias block in front of the ring and the pumps (design review R17), starts from
its operating point with the kit's default options, and takes the bias's own VRN, VRP and VBN.

  curves(c, freq)        f(position) in MHz at PROP = VDD/2, every code coarse and the landing code
                         fine; the code where freq lands nearest mid-chain and the landing (cells).
  kp_mhz_per_v(...)      the ring's gain on PROP, VDD/2 +- 0.1 V, at the landing position.
  prop_v_per_ns(c, cpt)  the pump driven by the pfd: PROP's step per cycle over the phase error.
  dt_ns(c, cell, rct=)   intpath with UP held from a preset at the landing cell: time a cell.
  gains(...)             Gp = (Kp/f)(Icp/Cp)T_hold and Gi = (Ko/f)T/dt (architecture, Loop
                         equations and budget).
Position: cells of charge, each cell's share (VHI - B)/(VHI - VLO) summed; every point, whole
or not, puts the active pair where the chain holds it at lock (bvals).
"""
import math

import numpy as np

try:
    from . import ngs
except ImportError:
    import ngs

CODES = range(4)
NPOS = 25
T_HOLD_NS = 5.0     # REF's high time: FB falls no later than REF at every ratio
PROP_KP = 0.1       # PROP step each way for Kp, inside its linear range
EDGE = 30e-12
F_EMPTY = (270e6, 373e6, 514e6, 709e6)  # chain-empty frequency of each code at tt: sizes the runs
RAILS = (0.22, 0.78)  # passed and resting B as shares of VDD: the chain's VLO and VHI


def bvals(x, vdd):
    """B of every cell at chain position x (cells of charge): passed cells on VLO, resting on VHI,
    and the active pair as the chain holds it at lock, the lower cell between VDD/2 and VLO and
    the upper between VHI and VDD/2, moving together (x = n - 0.5 + phi: lower cell n - 1 at
    VDD/2 - (VDD/2 - VLO) phi, upper cell n at VHI - (VHI - VDD/2) phi). At the chain's ends one
    cell moves alone."""
    lo, hi = RAILS[0] * vdd, RAILS[1] * vdd
    x = min(max(x, 0.0), 24.0)
    n = int(math.floor(x + 0.5))
    phi = x + 0.5 - n
    if n == 0 or n == 24:
        m = int(math.floor(x))
        return [lo if k < m else hi - (hi - lo) * (x - m) if k == m else hi for k in range(24)]
    b = []
    for k in range(24):
        if k < n - 1:
            b.append(lo)
        elif k == n - 1:
            b.append(vdd / 2 - (vdd / 2 - lo) * phi)
        elif k == n:
            b.append(hi - (hi - vdd / 2) * phi)
        else:
            b.append(hi)
    return b


def position(vdd):
    """ngspice expression of the chain's position (cells) from B0..B23 inside instance xs."""
    lo, hi = RAILS[0] * vdd, RAILS[1] * vdd
    return f"({24 * hi:.5f}-(" + "+".join(f"v(xs.b{k})" for k in range(24)) + f"))/{hi - lo:.5f}"


def _vco_deck(c, code, points, tag, f_guess, periods=12):
    """Bias and vco with both output buffers as in the loop; one tran per (B, PROP) point, long
    enough for `periods` cycles at 0.6 of the expected frequency."""
    vdd = c["vdd"]
    lines = [f"* {tag}: real bias in front of the ring, code {code}", ngs.preamble(levels=["vco"]),
             f"VDDA VDDA 0 {vdd}", f"VDDD VDDD 0 {vdd}", f"VEN EN 0 {vdd}",
             f"VPROP PROP 0 {vdd / 2}",
             f"VBAND0 BAND0 0 {vdd if code & 1 else 0}", f"VBAND1 BAND1 0 {vdd if code & 2 else 0}"]
    lines += [f"VCELL{k} B{k} 0 {v:.4f}" for k, v in enumerate(points[0][0])]
    lines += ["XBIAS EN VBN VBP VRN VRP VDDA 0 bias",
              "XVCO " + " ".join(f"B{k}" for k in range(24)) + " PROP BAND0 BAND1 VRN VRP 0 OUTP OUTN VDDA 0 vco",
              "XBF OUTP OUTN CKF VDDD 0 outbuf", "CLF CKF 0 15f",      # divider's first flop and wire
              "XBO OUTP OUTN YO VDDD 0 outbuf", "CLO YO 0 100f",
              ".options klu", ".control", "set num_threads=1", "set wr_singlescale"]
    prev = None
    for i, (bv, prop) in enumerate(points):
        for k, v in enumerate(bv):
            if prev is None or abs(prev[0][k] - v) > 1e-6:
                lines.append(f"alter VCELL{k} dc={v:.4f}")
        if prev is None or prev[1] != prop:
            lines.append(f"alter VPROP dc={prop:.4f}")
        x = sum((RAILS[1] * vdd - b) / ((RAILS[1] - RAILS[0]) * vdd) for b in bv)
        f_exp = F_EMPTY[code] * 2 ** (x / 24)
        tstop = periods / (0.6 * f_exp)
        tmax = 1 / (50 * 1.4 * f_exp)
        lines += [f"tran {tmax:.3e} {tstop:.3e} 0 {tmax:.3e}", f"wrdata {tag}_{i}.txt v(outp)-v(outn)"]
        prev = (bv, prop)
    lines += ["echo done = 1", ".endc", ".end"]
    return "\n".join(lines)


def _freq(path, periods=4):
    d = np.loadtxt(path)
    t, v = d[:, 0], d[:, 1]
    s = np.sign(v)
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if len(i) < periods + 3:
        raise ngs.BenchError(f"{path.name}: the ring did not oscillate ({len(i)} rising crossings)")
    tc = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    tc = tc[-(periods + 1):]
    return periods / (tc[-1] - tc[0]) / 1e6


def _run_points(c, jobs, f_guess):
    """jobs: [(tag, code, points)]; returns {tag: [f in MHz]}."""
    ngs.run_many([(tag, _vco_deck(c, code, pts, tag, f_guess), ["done"]) for tag, code, pts in jobs])
    folder = ngs.workdir()
    return {tag: [_freq(folder / f"{tag}_{i}.txt") for i in range(len(pts))] for tag, _, pts in jobs}


def curve(c, code, positions, freq_mhz, name):
    """f in MHz of code at each position (PROP = VDD/2), one deck."""
    vdd = c["vdd"]
    return _run_points(c, [(name, code, [(bvals(p, vdd), vdd / 2) for p in positions])], freq_mhz)[name]


def _land(pos, f, freq_mhz):
    f = np.asarray(f)
    if not (np.all(np.diff(f) > 0) and f[0] <= freq_mhz <= f[-1]):
        return None
    return float(np.interp(math.log(freq_mhz), np.log(f), pos))


def curves(c, freq_mhz, name="land", props=(), coarse=4):
    """Every code at positions 0, coarse, .., 24; then the code where freq lands nearest cell 12 at every
    position from two cells below its landing to three above. Returns {code: (positions, f in
    MHz)}, the landing code's curve being its fine points within their span and its coarse points
    outside it, the code and the landing position (cells, log interpolation on the fine points).
    props: PROP voltages also run at the coarse landing of that code, beside the fine points;
    with props the frequencies there come back as a fourth value."""
    vdd = c["vdd"]
    grid = list(range(0, NPOS, coarse))
    jobs = [(f"{name}_c{code}", code, [(bvals(p, vdd), vdd / 2) for p in grid]) for code in CODES]
    res = _run_points(c, jobs, freq_mhz)
    cur = {code: (grid, res[f"{name}_c{code}"]) for code in CODES}
    best = None
    for code, (pos, f) in cur.items():
        land = _land(pos, f, freq_mhz)
        if land is not None and (best is None or abs(land - 12) < abs(best[1] - 12)):
            best = (code, land)
    if best is None:
        raise ngs.BenchError(f"{freq_mhz:.0f} MHz lies on no monotonic range code at {c['name']}: {cur}")
    code = best[0]
    fine = list(range(max(0, int(best[1]) - 2), min(NPOS, int(best[1]) + 4)))
    jobs = [(f"{name}_fine", code, [(bvals(p, vdd), vdd / 2) for p in fine])]
    if props:
        jobs.append((f"{name}_prop", code, [(bvals(best[1], vdd), p) for p in props]))
    res = _run_points(c, jobs, freq_mhz)
    f = res[f"{name}_fine"]
    land = _land(fine, f, freq_mhz)
    if land is None:
        raise ngs.BenchError(f"{freq_mhz:.0f} MHz is not inside cells {fine[0]} to {fine[-1]} of code {code}: {f}")
    outside = [(p, g) for p, g in zip(*cur[code]) if p < fine[0] or p > fine[-1]]
    cur[code] = tuple(map(list, zip(*sorted(outside + list(zip(fine, f))))))
    if props:
        return cur, code, land, res[f"{name}_prop"]
    return cur, code, land


def refine(c, cur, code, near, freq_mhz, name="land"):
    """Code's curve at every position from two cells below `near` to three above, into cur; the
    landing of freq there (cells, log interpolation)."""
    fine = list(range(max(0, int(near) - 2), min(NPOS, int(near) + 4)))
    f = curve(c, code, fine, freq_mhz, f"{name}_fine{code}")
    land = _land(fine, f, freq_mhz)
    if land is None:
        raise ngs.BenchError(f"{freq_mhz:.0f} MHz is not inside cells {fine[0]} to {fine[-1]} of code {code}: {f}")
    cur[code] = (fine, f)
    return land


def cell_step_mhz(cur, code, x):
    """Ko: the frequency change of the whole cell that holds position x."""
    pos, f = cur[code]
    n = int(math.floor(x))
    return float(np.interp(n + 1, pos, f) - np.interp(n, pos, f))


def kp_mhz_per_v(c, code, x, f_mhz):
    """Kp at position x of code: the ring's frequency at PROP = VDD/2 -+ PROP_KP."""
    vdd = c["vdd"]
    pts = [(bvals(x, vdd), vdd / 2 - PROP_KP), (bvals(x, vdd), vdd / 2 + PROP_KP)]
    f = _run_points(c, [("kp", code, pts)], f_mhz)["kp"]
    return (f[1] - f[0]) / (2 * PROP_KP)


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


DTS_PUMP = (0.0, 0.0, 0.1, -0.1, 0.2, -0.2, 0.3, -0.3, 0.4, -0.4, 0.0)


def prop_v_per_ns(c, t_ref=10e-9, cpt=8, name="gp_pump", dts=DTS_PUMP):
    """PFD and pump with the bias's VBN, REF at 100 MHz (high 5 ns), FB high 5 ns: two settling
    cycles, then cycles with FB later (+) or earlier (-) than REF by dts (0.1 to 0.4 ns). PROP is
    read 0.1 ns before the earlier edge and 4.5 ns after REF rises; the slope of its step over the
    error (within +-0.4 ns) is Icp/Cp in V/ns at tap CPT (8 untrimmed)."""
    vdd = c["vdd"]
    t0 = 2e-9
    ref, fb = [(0, 0)], [(0, 0)]
    for n, dt in enumerate(dts):
        tr = n * t_ref + t0
        tf = tr + dt * 1e-9
        ref += [(tr, 0), (tr + EDGE, vdd), (tr + 5e-9, vdd), (tr + 5e-9 + EDGE, 0)]
        fb += [(tf, 0), (tf + EDGE, vdd), (tf + 5e-9, vdd), (tf + 5e-9 + EDGE, 0)]
    deck = "\n".join([
        f"* {name}: pfd and cp with the bias block, CPT = {cpt}", ngs.preamble(),
        f"VDDA VDDA 0 {vdd}", f"VDDD VDDD 0 {vdd}", f"VEN EN 0 {vdd}",
        "VREF REF 0 " + _pwl(ref), "VFB FB 0 " + _pwl(fb),
        f"VINIT INIT 0 PWL(0 {vdd} 1n {vdd} 1.03n 0)", "VHOLD HOLD 0 0", "VFUP FUP 0 0",
        *[f"VC{b} C{b} 0 {vdd if (cpt >> b) & 1 else 0}" for b in range(4)],
        "XBIAS EN VBN VBP VRN VRP VDDA 0 bias",
        "VLOCK LOCK 0 0",   # the logic's LOCK not simulated: slip flop held clear
        "XP REF FB INIT HOLD FUP LOCK UP UPB DN DNB VDDD 0 pfd",
        "XC UP UPB DN DNB REF FB VBN C0 C1 C2 C3 PROP VDDA 0 cp",
        "CWU UP 0 20f", "CWUB UPB 0 15f", "CWD DN 0 20f", "CWDB DNB 0 15f",   # refcur's gates and wire
        "CWP PROP 0 10f",
        ".options klu", f".tran 5p {len(dts) * t_ref:.4e} 0 10p",
        ".control", "set num_threads=1", "run", f"wrdata {name}.txt v(prop)", "echo done = 1", ".endc", ".end"])
    ngs.run(name, deck, expect=["done"])
    t, (prop,) = ngs.read_wrdata(ngs.workdir() / f"{name}.txt", 1)
    dv, dx = [], []
    for n, dt in enumerate(dts):
        if n < 2 or dt == 0:
            continue
        tr = n * t_ref + t0
        v0 = np.interp(tr + min(dt, 0) * 1e-9 - 0.1e-9, t, prop)
        v1 = np.interp(tr + 4.5e-9, t, prop)
        dv.append(v1 - v0)
        dx.append(dt)
    # FB late (dt > 0): UP, PROP rises
    return float(np.polyfit(dx, dv, 1)[0])


def dt_ns(c, cell, direction="up", rct=8, name="gi_chain"):
    """intpath with the bias's VBN, preset at the landing cell, UP (or DN) held at tap RCT (8
    untrimmed): mean time between successive A crossings of VDD/2, the first one skipped (the pair
    starts at its rails)."""
    vdd = c["vdd"]
    t0 = 30e-9
    pre = max(1, min(23, int(math.floor(cell)) - 1 if direction == "up" else int(math.floor(cell)) + 2))
    held = "UP" if direction == "up" else "DN"
    other = "DN" if direction == "up" else "UP"
    stop = t0 + max(4 * 20e-9 + 20e-9, 4.5 * 19e-9 * 1.088 ** (rct - 8))   # about 8 % a tap
    lines = [f"* {name}: intpath held {held} from cell {pre}, RCT = {rct}", ngs.preamble(levels=["chain", "intpath"]),
             f"VDDA VDDA 0 {vdd}", f"VEN EN 0 {vdd}",
             "XBIAS EN VBN VBP VRN VRP VDDA 0 bias",
             f"V{held} {held} 0 PWL(0 0 {t0:.4e} 0 {t0 + EDGE:.4e} {vdd})",
             f"V{held}B {held}B 0 PWL(0 {vdd} {t0:.4e} {vdd} {t0 + EDGE:.4e} 0)",
             f"V{other} {other} 0 0", f"V{other}B {other}B 0 {vdd}",
             *[f"VR{b} RCT{b} 0 {vdd if (rct >> b) & 1 else 0}" for b in range(4)],
             f"VINIT INIT 0 PWL(0 {vdd} 20n {vdd} 20.05n 0)"]
    lines += [f"VPRE{k} PRE{k} 0 {vdd if k < pre else 0}" for k in range(24)]
    lines += ["XINT UP UPB DN DNB VBN RCT0 RCT1 RCT2 RCT3 INIT " + " ".join(f"PRE{k}" for k in range(24)) +
              "\n+ " + " ".join(f"B{k}" for k in range(24)) + "\n+ " + " ".join(f"A{k}" for k in range(24)) +
              " VDDA 0 intpath",
              ".options klu", f".tran 20p {stop:.4e} 0 50p",
              ".control", "set num_threads=1", "set wr_singlescale", "run",
              f"wrdata {name}.txt " + " ".join(f"v(A{k})" for k in range(24)), "echo done = 1", ".endc", ".end"]
    ngs.run(name, "\n".join(lines), expect=["done"])
    d = np.loadtxt(ngs.workdir() / f"{name}.txt")
    t = d[:, 0]
    crossings = []
    for k in range(24):
        a = d[:, k + 1]
        hi = a > vdd / 2
        for i in np.nonzero(hi[1:] != hi[:-1])[0]:
            if t[i] > t0:
                crossings.append(t[i] + (vdd / 2 - a[i]) / (a[i + 1] - a[i]) * (t[i + 1] - t[i]))
    crossings = np.sort(crossings)
    if len(crossings) < 3:
        raise ngs.BenchError(f"{name}: only {len(crossings)} cells moved under held {held}")
    return float(np.mean(np.diff(crossings[1:])) * 1e9)


def gains(kp, f_mhz, prop_gain, ko_mhz, dt, t_ref_ns=10.0):
    """Gp = (Kp/f)(Icp/Cp)T_hold, Gi = (Ko/f)T/dt."""
    gp = (kp / f_mhz) * prop_gain * T_HOLD_NS
    gi = (ko_mhz / f_mhz) * t_ref_ns / dt
    return gp, gi
