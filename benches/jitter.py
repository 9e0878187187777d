#!/usr/bin/env python3
"""Bench `jitter`: integrated jitter at 800 MHz, 10 kHz to 50 MHz, by source (an estimate).

signoff runs it at tt (a command bench). Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST
through benches/ngs.py; the VCO enters only through spice/vco.spice's ports and the bias leaf's.
Every source is measured where the product runs at ratio 8: the gains step comes first and gives
the landing (code, position) and the taps the logic picks.
Steps, each an ngspice run:
  gains      the gains bench's figures at ratio 8 (benches/gains.py ratio_gains): the band search,
             calibration and taps of the logic, Kp, Ko, Icp/Cp and dt at that landing behind the
             bias leaf, and Gp and Gi from them.
  vco_op     the bias leaf in front of the VCO at that landing, B on the chain's rails with the
             active pair as it rests (meas_landing.bvals): PROP +-0.1 V (Kp), half a cell either
             way (Ko), 2 uA into VCP and into VCN (the frequency's sensitivity to the ring's two
             bias lines).
  isf        one transient, 200 steps a cycle: 40 charge kicks (10 phases on each of P2, N2, SP and
             SN of ring stage 1), 12 cycles apart; the shift of the output's zero crossings after
             each kick over its charge is the impulse sensitivity k(theta) in rad/C. The cycle
             before the first kick gives the stage's bias points.
  ring_noise .noise of every device of ring stage 1 at 20 bias points of the cycle (a copy of each
             device with its terminals at that point), white and flicker parts of its drain noise.
  bias_noise .noise of the bias leaf, vco_bias, the DAC with the ring held static, on the output
             a*v(VCP) + b*v(VCN): the frequency noise of the ring's bias, by device.
  pump       the PFD and pump deck of the pump bench at nine input phases (Icp/Cp and the reset
             overlap), and .noise of the pump: PROP in reset (mid-supply and followers) and, PROP
             held, UP and DN on; all at the CPT the logic picks, VBN from the bias leaf. No deck
             here carries the chain's line, so RCT enters through dt alone.
  fbpath     outbuf_f, the divider at /8 and the PFD, 800 MHz in: one charge kick on each node of
             the FB -> DN and REF -> UP paths at its crossing, and .noise of the devices on those
             nodes across the transition: the edges' time noise (a rectangular sensitivity).
Then model/noise.py shapes each source by the loop (Gp, Gi at the taps the logic picks) and integrates.
The reference is ideal. The chain's storage-cell noise is not a source here (docs/jitter.md).
Prints rms_ps (the RSS of the sources), rms_ring_ps, rms_bias_ps, rms_pump_ps, rms_div_pfd_ps,
l1m_dbc (free-running ring, 1 MHz), l1m_bias_dbc (ring and its bias), flicker_corner_mhz, the
shaping's taps and gains under the gains bench's names (cpt_n8, rct_n8, gp_n8, gi_n8, ...) and as
gp, gi, bw_mhz, peaking_db, the landing and tap the sources were measured at (code, cell, cpt),
and the figures they came from; writes phase_noise_<corner>.png.
"""
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import ngs  # noqa: E402
import gains as gains_bench  # noqa: E402
import meas_landing  # noqa: E402
import meas_pump  # noqa: E402
import noise  # noqa: E402
from loop import stable  # noqa: E402

F_TARGET = 800e6
RATIO = 8                  # 800 MHz from the 100 MHz reference
T_HOLD = 5e-9              # REF's high time
NPH = 20                   # bias points of the cycle
NKICK = 10                 # kicks a node, 40 in all: each in its own tenth of the cycle
KICK_NODES = ("xvco.p2", "xvco.n2", "xvco.xr1.sp", "xvco.xr1.sn")
KICK_Q = (1e-15, 1e-15, 2e-15, 2e-15)   # about 2 % of each node's charge swing
KICK_W = 10e-12            # triangle base
KICK_GAP = 12              # cycles between kicks: the ring's amplitude settles with about 3 cycles
T_START = 60               # cycles before the first kick
SEED = 1                   # kick phases: each node's strata in a seeded random order (no train locks the ring)
DTS_PUMP_NS = (0.0, 0.05, -0.05, 0.2, -0.2, 0.4, -0.4, 0.8, -0.8)   # the pump's gain: both signs to 0.8 ns
STAGES = 5
DI_OP = 2e-6               # DC current into a bias line or kicked node
F_TOL = 0.02               # the landing's frequency on the VCO fixture against 800 MHz
FREQS = "dec 10 1e3 1e10"  # .noise grid; offsets 10 kHz to 50 MHz lie inside
F_WHITE = 1e9              # white part: near f0, whose harmonics fold it down (far above, the
                           # terminal resistances' noise shows through the device capacitances)
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*")
PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
INJ_SRC = {"IINJP": "xvco.vcp", "IINJN": "xvco.vcn", **{f"IINJK{j}": n for j, n in enumerate(KICK_NODES)}}
# vco_bias devices of the proportional path and the VDD/2 string: "pumps and mid-supply"
PROP_PATH = {"xma", "xra", "xmb", "xrb", "xmpa", "xmpb", "xmpc", "xmpe", "xmnb", "xmnc", "xr1", "xr2", "xr3"}


# ---------------------------------------------------------------- netlist and raw-file helpers
def subckt(name):
    """Ports and MOS devices (inst, d, g, s, b, model, params) of a leaf in $SIGNOFF_NETLIST."""
    text = Path(ngs.env("SIGNOFF_NETLIST")).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ngs.BenchError(f"no subckt {name} in $SIGNOFF_NETLIST")
    devs = []
    for line in m.group(2).splitlines():
        f = line.split()
        if len(f) > 5 and f[0][0] in "Xx" and MOS.fullmatch(f[5]):
            devs.append((f[0].lower(), *[n.lower() for n in f[1:5]], f[5], " ".join(f[6:])))
    return m.group(1).lower().split(), devs


def flat(prefix, ports, conn, node):
    """Flattened name of a leaf's local node inside instance `prefix` wired to `conn`."""
    if node in ports:
        return conn[ports.index(node)]
    return f"{prefix}.{node}"


def read_raw(path):
    """Vectors of an ASCII rawfile (real data): {name: array}."""
    lines = Path(path).read_text().splitlines()
    nv = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    npnt = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
    i = lines.index("Variables:") + 1
    names = [lines[i + k].split()[1] for k in range(nv)]
    vals = " ".join(lines[lines.index("Values:") + 1:]).split()
    data = np.empty((npnt, nv))
    pos = 0
    for p in range(npnt):
        pos += 1                                      # point index
        data[p] = [float(v) for v in vals[pos:pos + nv]]
        pos += nv
    return {n: data[:, k] for k, n in enumerate(names)}


def crossings(t, v, level=0.0, rising=True):
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def devices_noise(name, points):
    """.noise of single devices at given bias points. points: {tag: (model, params, vd, vg, vs, vb)}.
    Each copy's drain current is sensed by a CCVS; the senses are summed in series, so each device's
    share of the output is its own drain noise. Returns {tag: (white A^2/Hz, freqs, flicker A^2/Hz)}."""
    tags = list(points)
    lines = [f"* {name}: drain noise of single devices at bias points", ngs.preamble(),
             "VNIN nin 0 dc 0 ac 1", "RNIN nin 0 1k"]
    for i, tag in enumerate(tags):
        model, params, vd, vg, vs, vb = points[tag]
        lines += [f"VD{tag} d{tag} 0 {vd:.5f}", f"VG{tag} g{tag} 0 {vg:.5f}", f"VS{tag} s{tag} 0 {vs:.5f}",
                  f"VB{tag} b{tag} 0 {vb:.5f}", f"XQ{tag} d{tag} g{tag} s{tag} b{tag} {model} {params}",
                  f"H{tag} o{i} {'o' + str(i + 1) if i + 1 < len(tags) else '0'} VD{tag} 1"]
    raw = ngs.workdir() / f"{name}.raw"
    lines += [".control", "set num_threads=1", "set filetype=ascii", f"noise v(o0) VNIN {FREQS} 1",
              "setplot noise1", f"write {raw.name}", "echo done = 1", ".endc", ".end"]
    ngs.run(name, "\n".join(lines), expect=["done"])
    vec = read_raw(raw)
    f = vec["frequency"]
    out = {}
    for tag in tags:
        head = f"onoise.m.xq{tag}.m".lower()
        total = [v for k, v in vec.items() if k.lower().startswith(head) and k.count(".") == 3]
        flick = [v for k, v in vec.items() if k.lower().startswith(head) and k.lower().endswith(".1overf")]
        if len(total) != 1 or len(flick) != 1:
            raise ngs.BenchError(f"{name}: no noise vectors of device copy {tag}")
        s, sf = total[0] ** 2, flick[0] ** 2
        iw = int(np.argmin(np.abs(f - F_WHITE)))
        out[tag] = (float(s[iw] - sf[iw]), f, sf)
    return out


def device_groups(vec, classify):
    """Sum the squared per-device spectra of a noise1 plot into the groups `classify` names.
    MOS devices are onoise.NAME (parts onoise.NAME.PART), resistors onoise_r.NAME (onoise_r.NAME_PART)."""
    groups = {}
    for key, v in vec.items():
        k = key.lower()
        if k.startswith("onoise.") and k.split(".")[-1] not in PARTS:
            name = k[len("onoise."):]
        elif k.startswith("onoise_r.") and not k.endswith(("_1overf", "_thermal")):
            name = k[len("onoise_r."):]
        else:
            continue
        g = classify(name)
        if g:
            groups[g] = groups.get(g, 0.0) + v ** 2
    return groups


# ---------------------------------------------------------------- the VCO and its bias
def vco_fixture(c, code, extra=()):
    vdd = c["vdd"]
    return [
        f"VDDA vdda 0 {vdd}", f"VDDD vddd 0 {vdd}", f"VEN en 0 {vdd}",
        "XB en vbn vbp vrn vrp vdda 0 bias",
        f"VPROP prop 0 {vdd / 2}",
        f"VBAND0 band0 0 {vdd if code & 1 else 0}", f"VBAND1 band1 0 {vdd if code & 2 else 0}",
        *[f"VB{k} B{k} 0 {vdd}" for k in range(24)],
        "XVCO " + " ".join(f"B{k}" for k in range(24)) + " prop band0 band1 vrn vrp 0 outp outn vdda 0 vco",
        "XBF outp outn yf vddd 0 outbuf", "CLF yf 0 15f",      # divider's first flop and wire, as the gains decks
        "XBO outp outn yo vddd 0 outbuf", "CLO yo 0 100f",     # outbuf_o into the pin's 100 fF
        *extra,
    ]


def bvals(x, vdd):
    """B of every cell at chain position x, as the chain holds it at lock (meas_landing.bvals)."""
    return meas_landing.bvals(x, vdd)


def vco_sweep_deck(c, code, points, tag, f_guess):
    """The deck of vco_sweep: one tran a point, B and PROP altered between them."""
    vdd = c["vdd"]
    ctl, prev = [], None
    for i, (x, prop, inj) in enumerate(points):
        bv = bvals(x, vdd)
        for k, v in enumerate(bv):
            if prev is None or prev[0][k] != v:
                ctl.append(f"alter VB{k} dc={v:.5f}")
        ctl += [f"alter VPROP dc={prop:.5f}"] + [f"alter {src} dc={inj.get(src, 0.0):.4e}" for src in INJ_SRC]
        tmax = 1 / (50 * 1.5 * f_guess)
        ctl += [f"tran {tmax:.3e} {13 / (0.75 * f_guess):.3e} 0 {tmax:.3e}",   # settled in 4 cycles
                f"wrdata {tag}_{i}.txt v(outp)-v(outn) v(xvco.vcp) v(xvco.vcn)"]
        prev = (bv, prop)
    return "\n".join([f"* {tag}: VCO behind the bias leaf, code {code}", ngs.preamble(levels=["vco"]),
                      *vco_fixture(c, code, [f"{src} 0 {node} dc 0" for src, node in INJ_SRC.items()]),
                      f".ic v(outp)=0 v(outn)={vdd} v(xvco.p3)={vdd} v(xvco.n3)=0",
                      ".options klu",     # transients only: KLU breaks .noise
                      ".control", "set num_threads=1", "set wr_singlescale", *ctl, "echo done = 1", ".endc", ".end"])


def vco_sweep(c, code, points, tag, f_guess):
    """points: (x, prop, {source: DC current}), sources INJ_SRC. One tran each (50 steps a cycle); frequency from the last
    eight rising zero crossings, and the mean of VCP and VCN over them."""
    ngs.run(tag, vco_sweep_deck(c, code, points, tag, f_guess), expect=["done"])
    out = []
    for i in range(len(points)):
        d = np.loadtxt(ngs.workdir() / f"{tag}_{i}.txt")
        tc = crossings(d[:, 0], d[:, 1])
        if len(tc) < 12:
            raise ngs.BenchError(f"{tag}_{i}: the ring did not oscillate ({len(tc)} rising crossings)")
        tc = tc[-9:]
        m = (d[:, 0] >= tc[0]) & (d[:, 0] <= tc[-1])
        out.append((8 / (tc[-1] - tc[0]), float(np.mean(d[m, 2])), float(np.mean(d[m, 3]))))
    return out


def landing(loop, n=RATIO):
    """The code and position where ratio n lands, from the gains step's figures."""
    code, x = loop[f"band_n{n}"], loop[f"pos_n{n}"]
    if code not in range(4) or not 0.0 <= x <= 24.0:
        raise ngs.BenchError(f"ratio {n} lands at code {code}, position {x}: not on the chain")
    return int(code), float(x)


def op_points(x, vdd, di=DI_OP):
    """vco_op's points: the landing, PROP -+0.1 V, half a cell either way, di into VCP and VCN and each kicked node."""
    pts = [(x, vdd / 2, {}), (x, vdd / 2 - 0.1, {}), (x, vdd / 2 + 0.1, {}), (x - 0.5, vdd / 2, {}),
           (x + 0.5, vdd / 2, {}), (x, vdd / 2, {"IINJP": di}), (x, vdd / 2, {"IINJN": di})]
    return pts + [(x, vdd / 2, {f"IINJK{j}": di}) for j in range(len(KICK_NODES))]


def op_figures(code, x, r, di=DI_OP, f_target=F_TARGET):
    """Kp, Ko, the bias lines' slopes and k_dc from vco_op's results r: (f, VCP, VCN) at op_points."""
    f0, vcp0, vcn0 = r[0]
    if abs(f0 / f_target - 1) > F_TOL:
        raise ngs.BenchError(f"the landing (code {code}, cell {x:.2f}) runs at {f0 / 1e6:.1f} MHz on the "
                             f"VCO fixture, not within {100 * F_TOL:.0f} % of {f_target / 1e6:.0f} MHz")
    op = dict(code=code, x=x, f0=f0, vcp=vcp0, vcn=vcn0)
    op["kp"] = (r[2][0] - r[1][0]) / 0.2                       # Hz/V
    op["ko"] = r[4][0] - r[3][0]                               # Hz a cell
    # frequency against the two bias lines: VCN alone moves with a current into VCN
    dvn = r[6][2] - vcn0
    op["b"] = (r[6][0] - f0) / dvn
    op["a"] = (r[5][0] - f0 - op["b"] * (r[5][2] - vcn0)) / (r[5][1] - vcp0)
    # the mean of each kicked node's sensitivity: a DC current there, 2 pi df/dI in rad/C
    op["k_dc"] = np.array([2 * np.pi * (r[7 + j][0] - f0) / di for j in range(len(KICK_NODES))])
    return op


def vco_op(c, loop):
    """The VCO's operating figures at the landing of ratio 8 that the gains step found."""
    code, x = landing(loop)
    r = vco_sweep(c, code, op_points(x, c["vdd"]), "vco_op", F_TARGET)
    return op_figures(code, x, r)


# ---------------------------------------------------------------- ring: ISF and device noise
def isf(c, op):
    vdd = c["vdd"]
    t0 = 1 / op["f0"]
    nk = NKICK * len(KICK_NODES)
    rng = np.random.default_rng(SEED)
    slot = [rng.permutation(NKICK) for _ in KICK_NODES]
    kicks = []                                            # (time, node index, kick of that node)
    for n in range(nk):
        m, j = divmod(n, len(KICK_NODES))
        kicks.append(((T_START + n * KICK_GAP + (slot[j][m] + rng.random()) / NKICK) * t0, j, m))
    tstop = (T_START + nk * KICK_GAP + 2) * t0
    src = []
    for j, node in enumerate(KICK_NODES):
        ipk = 2 * KICK_Q[j] / KICK_W
        pts = ["0 0"] + [f"{t:.6e} 0 {t + KICK_W / 2:.6e} {ipk:.4e} {t + KICK_W:.6e} 0" for t, jj, _ in kicks if jj == j]
        src.append(f"IK{j} 0 {node} PWL(" + " ".join(pts) + ")")
    save = ["v(outp)-v(outn)", "v(outp)", "v(outn)", "v(xvco.p2)", "v(xvco.n2)", "v(xvco.xr1.sp)",
            "v(xvco.xr1.sn)", "v(xvco.vcp)", "v(xvco.vcn)", "v(vdda)"]
    tmax = t0 / 200
    bv = bvals(op["x"], vdd)
    deck = "\n".join(["* isf: charge kicks into ring stage 1", ngs.preamble(levels=["vco"]),
                      *vco_fixture(c, op["code"], src),
                      f".ic v(outp)=0 v(outn)={vdd} v(xvco.p3)={vdd} v(xvco.n3)=0",
                      ".options method=trap klu",
                      ".control", "set num_threads=1", "set wr_singlescale",
                      *[f"alter VB{k} dc={v:.5f}" for k, v in enumerate(bv)],
                      f"tran {tmax:.3e} {tstop:.4e} 0 {tmax:.3e}",
                      "wrdata isf.txt " + " ".join(save), "echo done = 1", ".endc", ".end"])
    ngs.run("isf", deck, expect=["done"])
    return isf_read(np.loadtxt(ngs.workdir() / "isf.txt"), kicks, t0, tstop)


def isf_read(d, kicks, t0, tstop):
    """The sensitivity k(theta) of each kicked node from the edges around each kick, and the bias
    points of ring stage 1 in the cycle before the first kick."""
    nk = len(kicks)
    t = d[:, 0]
    tc = crossings(t, d[:, 1])
    # free-running period from the cycles before the first kick
    pre = tc[(tc > (T_START - 24) * t0) & (tc < kicks[0][0])]
    if len(pre) < 10:
        raise ngs.BenchError("isf: the ring did not settle before the first kick")
    period = float(np.polyfit(np.arange(len(pre)), pre, 1)[0])
    # each edge against an ideal clock of that period, counted edge by edge (no wrap however far it drifts)
    r_all = tc - period * np.arange(len(tc))
    resid = lambda e: np.interp(e, tc, r_all)  # noqa: E731  (e are edges of tc)
    k = np.zeros((len(KICK_NODES), NKICK))
    theta = np.zeros((len(KICK_NODES), NKICK))
    last = pre[-8:]
    jitter_floor = float(np.std(resid(last) - np.polyval(np.polyfit(last, resid(last), 1), last)))
    for n, (tk, j, m) in enumerate(kicks):
        t_prev = kicks[n - 1][0] if n else kicks[0][0] - KICK_GAP * period
        t_next = kicks[n + 1][0] if n + 1 < nk else tstop
        before = tc[(tc > max(t_prev + 1.5 * period, tk - 4.5 * period)) & (tc < tk)]
        after = tc[(tc > t_next - 4.5 * period) & (tc < t_next)]
        if len(before) < 3 or len(after) < 3:
            raise ngs.BenchError(f"isf: too few edges around kick {n}")
        # the shift at the kick between the lines through the edges before it and those settled after it
        fb_, fa_ = np.polyfit(before, resid(before), 1), np.polyfit(after, resid(after), 1)
        shift = float(np.polyval(fa_, tk) - np.polyval(fb_, tk))
        k[j, m] = -2 * np.pi * shift / period / KICK_Q[j]   # later edges: phase lost
        theta[j, m] = ((tk + KICK_W / 2 - before[-1]) / period) % 1.0
    # bias points: the last whole cycle before the first kick, NPH phases from a rising crossing
    tb = pre[-2] + (np.arange(NPH) / NPH) * period
    names = ["outp", "outn", "p2", "n2", "sp", "sn", "vcp", "vcn", "vdda"]
    bias = {nm: np.interp(tb, t, d[:, 2 + i]) for i, nm in enumerate(names)}
    # k on the bias phases (periodic interpolation)
    kb = np.zeros((len(KICK_NODES), NPH))
    grid = np.arange(NPH) / NPH
    for j in range(len(KICK_NODES)):
        order = np.argsort(theta[j])
        th, kk = theta[j][order], k[j][order]
        kb[j] = np.interp(grid, np.r_[th - 1, th, th + 1], np.r_[kk, kk, kk])
    return dict(period=period, k=kb, k_raw=k, theta=theta, bias=bias, floor=jitter_floor,
                shift_max=float(np.max(np.abs(k)) * max(KICK_Q) * period / (2 * np.pi)))


def ring_noise(c, op, sens):
    """Each device of ring stage 1 at the NPH bias points; phase noise of the whole ring."""
    ports, devs = subckt("vco_cell")
    bias = sens["bias"]
    # stage 1 of spice/vco.spice: XR1 OUTN OUTP VCN VCP INIT P2 N2 VDDA VSS, INIT low (running)
    conn = dict(zip(ports, ["outn", "outp", "vcn", "vcp", "0", "p2", "n2", "vdda", "0"]))
    node_v = lambda n, m: 0.0 if n == "0" else float(bias[n][m])  # noqa: E731
    local = {"sp": "sp", "sn": "sn", "stopb": "vdda"}
    kidx = {"p2": 0, "n2": 1, "sp": 2, "sn": 3}
    # the kicks give each node's shape over the cycle; its mean is the DC current's (the kicks, read
    # 12 cycles on, miss part of the ring's slow settling, which a DC current includes)
    ks = sens["k"] - sens["k"].mean(axis=1, keepdims=True) + op["k_dc"][:, None]
    points, sides = {}, {}
    for inst, dn, gn, sn, bn, model, params in devs:
        nodes = [conn.get(n, local.get(n, n)) for n in (dn, gn, sn, bn)]
        for m in range(NPH):
            points[f"{inst[1:]}_{m}"] = (model, params, *[node_v(n, m) for n in nodes])
        sides[inst] = (nodes[0], nodes[2])
    res = devices_noise("ring_noise", points)
    f = next(iter(res.values()))[1]
    white = np.zeros_like(f)
    flick = np.zeros_like(f)
    by_dev = {}
    for inst, (dnode, snode) in sides.items():
        kd = ks[kidx[dnode]] if dnode in kidx else 0.0
        kz = ks[kidx[snode]] if snode in kidx else 0.0
        kk = np.asarray(kd - kz, float) * np.ones(NPH)      # drain-source current: drain node minus source node
        w = np.array([res[f"{inst[1:]}_{m}"][0] for m in range(NPH)])
        fl = np.array([res[f"{inst[1:]}_{m}"][2] for m in range(NPH)])
        pw, pf = noise.ring_phase_psd(kk, w, fl, f)
        by_dev[inst] = STAGES * (pw + pf)
        white += STAGES * pw
        flick += STAGES * pf
    return f, white, flick, by_dev


def bias_noise(c, op):
    """Frequency noise of the ring's bias lines, by group of devices."""
    vdd = c["vdd"]
    bv = bvals(op["x"], vdd)
    a, b = op["a"], op["b"]
    raw = ngs.workdir() / "bias_noise.raw"
    deck = "\n".join(["* bias_noise: the ring's bias lines as frequency noise", ngs.preamble(levels=["vco"]),
                      *vco_fixture(c, op["code"], [f"VHP outp 0 0", f"VHN outn 0 {vdd}",   # ring held static
                                                   "VNIN nin 0 dc 0 ac 1", "RNIN nin 0 1k",
                                                   f"EFP fp 0 xvco.vcp 0 {a:.6e}", f"EFN fo fp xvco.vcn 0 {b:.6e}"]),
                      ".control", "set num_threads=1", "set filetype=ascii",
                      *[f"alter VB{k} dc={v:.5f}" for k, v in enumerate(bv)],
                      f"noise v(fo) VNIN {FREQS} 1", "setplot noise1", f"write {raw.name}",
                      "echo done = 1", ".endc", ".end"])
    ngs.run("bias_noise", deck, expect=["done"])
    vec = read_raw(raw)

    def classify(name):
        parts = name.split(".")
        if "xvco" not in parts and "xb" not in parts:
            return None                                   # output buffers: not on the bias lines
        if "xvco" in parts and any(p.startswith("xr") and p[2:].isdigit() and len(p) <= 3 for p in parts[:4]):
            if "xbias" not in parts:
                return "ring"                             # held static here; the ISF counts it
        if "xbias" in parts and any(p in PROP_PATH for p in parts):
            return "prop_path"
        return "ring_bias"
    g = device_groups(vec, classify)
    total = vec["onoise_spectrum"] ** 2
    if np.max(np.abs(sum(g.values()) - total) / total) > 0.01:
        raise ngs.BenchError("bias_noise: the devices' shares do not add up to the output noise")
    return vec["frequency"], g, total


# ---------------------------------------------------------------- the loop at the product's taps
def shaping(figures, n=RATIO):
    """The gains bench's figures of ratio n that shape the estimate; a missing or garbled one fails."""
    names = [f"band_n{n}", f"pos_n{n}", f"cpt_n{n}", f"rct_n{n}", f"kp_n{n}_mhz_per_v", f"ko_n{n}_mhz",
             f"icp_n{n}_ua", f"prop_n{n}_v_per_ns", f"dt_n{n}_ns", f"gp_n{n}", f"gi_n{n}", f"bw_n{n}_mhz",
             f"peaking_n{n}_db"]
    bad = [k for k in names if not isinstance(figures.get(k), (int, float)) or not math.isfinite(figures[k])]
    if bad:
        raise ngs.BenchError(f"gains at ratio {n}: no figure {', '.join(bad)}")
    gp, gi = figures[f"gp_n{n}"], figures[f"gi_n{n}"]
    if not stable(gp, gi) or figures[f"bw_n{n}_mhz"] <= gains_bench.BW_FAIL_MHZ:
        raise ngs.BenchError(f"the loop at ratio {n} is not stable with Gp {gp:.3f}, Gi {gi:.4f}")
    return {k: float(figures[k]) for k in names}


# ---------------------------------------------------------------- pump
def tap_lines(cpt, vdd):
    """The pump's CPT inputs c0..c3 at tap cpt."""
    if cpt not in range(16):
        raise ngs.BenchError(f"CPT {cpt} is not a tap of the pump")
    return [f"V{b} c{b} 0 {vdd if (int(cpt) >> b) & 1 else 0}" for b in range(4)]


def swap_once(deck, old, new, what):
    """The deck with its one copy of old replaced; a deck without it, or with more, fails."""
    if deck.count(old) != 1:
        raise ngs.BenchError(f"pump_tran: {what} found {deck.count(old)} times in the pump bench's deck")
    return deck.replace(old, new)


def pump_decks(vdd, cpt):
    """The pump's decks at tap cpt behind the bias leaf: the pump bench's transient (its dts) and
    the two .noise decks, PROP in reset and UP and DN on."""
    deck, dts = meas_pump._deck_pump_tran(vdd, DTS_PUMP_NS)
    deck = swap_once(deck, meas_pump._vbn_fixture(), f"VEN en 0 {vdd}\nXB en vbn vbp vrn vrp vdda 0 bias",
                     "the ideal VBN")
    deck = swap_once(deck, "V0 c0 0 0\nV1 c1 0 0\nV2 c2 0 0\nV3 c3 0 {vdd}", "\n".join(tap_lines(cpt, vdd)),
                     "CPT 8")
    deck = swap_once(deck, "\n.control", "\n.options klu\n.control", "the control block")   # a transient: KLU serves
    common = [ngs.preamble(), f"VDDA vdda 0 {vdd}", f"VEN en 0 {vdd}", "XB en vbn vbp vrn vrp vdda 0 bias",
              *tap_lines(cpt, vdd), "VNIN nin 0 dc 0 ac 1", "RNIN nin 0 1k"]
    deck_a = "\n".join([f"* pump_reset: PROP in reset (REF, FB low), noise on PROP, CPT {cpt}", *common,
                        "VUP up 0 0", f"VUPB upb 0 {vdd}", "VDN dn 0 0", f"VDNB dnb 0 {vdd}", "VR ref 0 0", "VF fb 0 0",
                        "XC up upb dn dnb ref fb vbn c0 c1 c2 c3 prop vdda 0 cp", "CPL prop 0 30f",  # vco_bias's input
                        ".control", "set num_threads=1", "set filetype=ascii", f"noise v(prop) VNIN {FREQS} 1",
                        "setplot noise1", "write pump_reset.raw", "echo done = 1", ".endc", ".end"])
    deck_b = "\n".join([f"* pump_on: UP and DN on, PROP held at VDD/2, noise of the current into it, CPT {cpt}",
                        *common,
                        f"VUP up 0 {vdd}", "VUPB upb 0 0", f"VDN dn 0 {vdd}", "VDNB dnb 0 0", f"VR ref 0 {vdd}",
                        f"VF fb 0 {vdd}", f"VPR prop 0 {vdd / 2}", "HS so 0 VPR 1",
                        "XC up upb dn dnb ref fb vbn c0 c1 c2 c3 prop vdda 0 cp",
                        ".control", "set num_threads=1", "set filetype=ascii",
                        "alter VDN dc=0", f"alter VDNB dc={vdd}", "op", "let icp_ua = abs(i(VPR))*1e6", "print icp_ua",
                        f"alter VDN dc={vdd}", "alter VDNB dc=0", f"noise v(so) VNIN {FREQS} 1",
                        "setplot noise1", "write pump_on.raw", "echo done = 1", ".endc", ".end"])
    return deck, dts, deck_a, deck_b


def pump(c, cpt):
    """Icp/Cp, the reset overlap and the pump's noise at tap cpt, VBN from the bias leaf."""
    vdd = c["vdd"]
    deck, dts, deck_a, deck_b = pump_decks(vdd, cpt)
    tr = ngs.run("pump_tran", deck, expect=["w_up", "w_dn"])
    t, (prop,) = ngs.read_wrdata(ngs.workdir() / "pump_tran_prop.txt", 1)
    dv, dtv = [], []
    for n, dt in enumerate(dts):
        if n < 2 or n >= len(dts) - 2 or abs(dt) > 0.8:
            continue
        tr0 = n * meas_pump.T_REF + meas_pump.T0
        dv.append(np.interp(tr0 + 4.5e-9, t, prop) - np.interp(tr0 + min(dt, 0) * 1e-9 - 0.1e-9, t, prop))
        dtv.append(dt)
    gain = float(np.polyfit(dtv, dv, 1)[0])               # V/ns
    t_ov = (tr["w_up"] + tr["w_dn"]) / 2
    ngs.run("pump_reset", deck_a, expect=["done"])
    icp = ngs.run("pump_on", deck_b, expect=["done", "icp_ua"])["icp_ua"] * 1e-6
    va, vb = read_raw(ngs.workdir() / "pump_reset.raw"), read_raw(ngs.workdir() / "pump_on.raw")
    f = va["frequency"]
    s_prop = va["onoise_spectrum"] ** 2
    s_i = float(vb["onoise_spectrum"][np.argmin(np.abs(vb["frequency"] - 1e9))] ** 2)   # white, A^2/Hz
    return dict(cpt=int(cpt), gain=gain, t_ov=t_ov, f=f, s_prop=s_prop, s_i=s_i, icp=icp, cp=icp / (gain * 1e9))


# ---------------------------------------------------------------- divider and PFD
def fbpath(c):
    """Time noise of the DN and UP rising edges from outbuf_f, the divider's flop 0 and the PFD."""
    vdd = c["vdd"]
    f_in = F_TARGET
    tin = 1 / f_in
    p_buf, d_buf = subckt("outbuf")
    p_ff, d_ff = subckt("tspc_dff")
    p_pfd, d_pfd = subckt("pfd")
    # instances and their wiring in this deck
    inst = {"xbf": (p_buf, d_buf, ["inp", "inn", "ckf", "vddd", "0"]),
            "xdiv.xf0": (p_ff, d_ff, ["xdiv.d0", "ckf", "0", "fb", "xdiv.qb0", "vddd", "0"]),
            "xpfd": (p_pfd, d_pfd, ["ref", "fb", "init", "hold", "fup", "lock", "up", "upb", "dn", "dnb", "vddd", "0"])}
    # the timed nodes: FB rising -> DN rising, REF rising -> UP rising
    dn_path = ["xbf.xn", "xbf.z", "ckf", "xdiv.qb0", "fb", "xpfd.sqd", "xpfd.qd", "xpfd.dni", "xpfd.od1",
               "xpfd.od2", "dn"]
    up_path = ["xpfd.squ", "xpfd.qu", "xpfd.upi", "xpfd.ou1", "xpfd.ou2", "up"]
    paths = [("dn", n) for n in dn_path] + [("up", n) for n in up_path]
    n_ref = 4 + len(paths) + 2
    t_ref0 = 3e-9
    # devices on each timed node, with every terminal's flattened node
    on_node, allnodes = {}, set()
    for pre, (ports, devs, conn) in inst.items():
        for name, dn, gn, sn, bn, model, params in devs:
            nodes = [flat(pre, ports, conn, n) for n in (dn, gn, sn, bn)]
            for _, node in paths:
                if node in (nodes[0], nodes[2]):
                    on_node.setdefault(node, []).append((f"{pre}.{name}", model, params, nodes))
                    allnodes.update(n for n in nodes if n != "0")
    missing = [n for _, n in paths if n not in on_node]
    if missing:
        raise ngs.BenchError(f"fbpath: no devices found on {', '.join(missing)}")
    # one run without kicks to find each node's crossing before its edge, then the kicked run
    def deck(tag, kick_lines, tstop):
        return "\n".join([
            f"* {tag}: outbuf_f, divider /8 and PFD at 800 MHz", ngs.preamble(levels=["divider"]),
            f"VDDD vddd 0 {vdd}",
            f"VIP inp 0 PULSE(0 {vdd} 0 150p 150p {tin / 2 - 150e-12:.4e} {tin:.4e})",
            f"VIN inn 0 PULSE({vdd} 0 0 150p 150p {tin / 2 - 150e-12:.4e} {tin:.4e})",
            "XBF inp inn ckf vddd 0 outbuf",
            "VR0 r0 0 0", "VR1 r1 0 0", f"VR2 r2 0 {vdd}",
            "XDIV ckf r0 r1 r2 0 fb vddd 0 divider",
            f"VREF ref 0 PULSE(0 {vdd} {t_ref0:.4e} 30p 30p 5n 10n)",
            f"VINIT init 0 PWL(0 {vdd} 2n {vdd} 2.03n 0)", "VHOLD hold 0 0", "VFUP fup 0 0",
            "VLOCK lock 0 0",   # the logic's LOCK not simulated: slip flop held clear
            "XPFD ref fb init hold fup lock up upb dn dnb vddd 0 pfd",
            "CWU up 0 15f", "CWUB upb 0 15f", "CWD dn 0 15f", "CWDB dnb 0 15f",
            *kick_lines, ".options method=trap",
            ".control", "set num_threads=1", "set wr_singlescale",
            f"tran {tin / 200:.3e} {tstop:.4e} 0 {tin / 200:.3e}",
            f"wrdata {tag}.txt " + " ".join(f"v({n})" for n in sorted(allnodes)), "echo done = 1", ".endc", ".end"])
    names = sorted(allnodes)
    col = {n: i + 1 for i, n in enumerate(names)}
    tstop = n_ref * 10e-9
    # the unkicked run repeats every reference cycle (its edges to 0.01 fs): cycles 0 to 4 serve
    ngs.run("fbpath_ref", deck("fbpath_ref", [], 5 * 10e-9), expect=["done"])
    d0 = np.loadtxt(ngs.workdir() / "fbpath_ref.txt")
    t = d0[:, 0]
    edges = {e: crossings(t, d0[:, col[e]], vdd / 2) for e in ("dn", "up")}
    # each timed node's crossing and transition (10 % to 50 % of its swing), found backwards from the
    # edge of cycle 3: a node's crossing is its last one before the next node's
    info = {}
    for e, path in (("dn", dn_path), ("up", up_path)):
        t_next = edges[e][edges[e] > 3 * 10e-9][0]
        for node in reversed(path):
            v = d0[:, col[node]]
            cr = np.r_[crossings(t, v, vdd / 2), crossings(t, v, vdd / 2, rising=False)]
            cr = np.sort(cr[(cr <= t_next + 1e-13) & (cr > t_next - 1.5e-9)])
            if len(cr) == 0:
                raise ngs.BenchError(f"fbpath: {node} does not switch before the {e.upper()} edge")
            tcr = cr[-1]
            i = int(np.searchsorted(t, tcr))
            rising = v[i] > v[max(i - 2, 0)]
            lev = 0.1 * vdd if rising else 0.9 * vdd
            j = i
            while j > 0 and ((v[j] > lev) if rising else (v[j] < lev)):
                j -= 1
            info[(e, node)] = (tcr - 3 * 10e-9, max(tcr - t[j], 5e-12))
            t_next = tcr
        info[(e, "edge")] = edges[e][edges[e] > 3 * 10e-9][0] - 3 * 10e-9
    # kicks: one a reference cycle, from cycle 4, at the node's crossing less a quarter of its transition
    q = 0.2e-15
    kl = []
    for n, (e, node) in enumerate(paths):
        tk = (4 + n) * 10e-9 + info[(e, node)][0] - info[(e, node)][1] / 4 - KICK_W / 2
        kl.append(f"IKF{n} 0 {node} PWL(0 0 {tk:.6e} 0 {tk + KICK_W / 2:.6e} {2 * q / KICK_W:.4e} {tk + KICK_W:.6e} 0)")
    ngs.run("fbpath_kick", deck("fbpath_kick", kl, tstop), expect=["done"])
    d1 = np.loadtxt(ngs.workdir() / "fbpath_kick.txt")
    h = {}
    for n, (e, node) in enumerate(paths):
        e0 = crossings(d0[:, 0], d0[:, col[e]], vdd / 2)
        e1 = crossings(d1[:, 0], d1[:, col[e]], vdd / 2)
        w = (4 + n) * 10e-9 + info[(e, "edge")]
        a0 = e0[np.abs(e0 - (w - (1 + n) * 10e-9)) < 2e-9] + (1 + n) * 10e-9     # cycle 3's edge
        a1 = e1[np.abs(e1 - w) < 2e-9]
        if len(a0) != 1 or len(a1) != 1:
            raise ngs.BenchError(f"fbpath: no {e.upper()} edge in the cycle of the kick on {node}")
        h[(e, node)] = (a1[0] - a0[0]) / q                 # s/C
    # device noise across each node's transition: 3 points from its 10 % to its crossing
    points, index = {}, []
    for n, (e, node) in enumerate(paths):
        tcr, tau = info[(e, node)]
        for p, frac in enumerate((0.0, 0.5, 1.0)):
            tt = 3 * 10e-9 + tcr - tau * (1 - frac)
            for di, (dname, model, params, nodes) in enumerate(on_node[node]):
                vv = [0.0 if x == "0" else float(np.interp(tt, t, d0[:, col[x]])) for x in nodes]
                tag = f"{n}_{p}_{di}"
                points[tag] = (model, params, *vv)
                index.append((e, node, tag))
    res = devices_noise("fbpath_noise", points)
    var = {"dn": 0.0, "up": 0.0}
    per_node = {}
    for e, node in [(e, n) for e, n in paths]:
        tags = [tg for ee, nn, tg in index if ee == e and nn == node]
        s_mean = sum(res[tg][0] for tg in tags) / 3                # white, summed over devices, mean over points
        v = h[(e, node)] ** 2 * s_mean / 2 * info[(e, node)][1]    # variance of the edge time
        per_node[f"{e}_{node}"] = v
        var[e] += v
    return dict(var_dn=var["dn"], var_up=var["up"], per_node=per_node)


# ---------------------------------------------------------------- the estimate
def plot(f, curves, c, path, f0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for label, s_x in curves.items():
        ax.semilogx(f, noise.l_dbc(np.maximum(s_x, 1e-300) * (2 * np.pi * f0) ** 2), label=label,
                    lw=1.6 if label.startswith("total") else 1.0)
    for edge in (10e3, 50e6):
        ax.axvline(edge, color="0.5", lw=0.6, ls="--")
    ax.set_xlim(1e4, 1e8)
    ax.set_ylim(-180, -60)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz), locked")
    ax.set_title(f"Sielto at {f0 / 1e6:.0f} MHz, {c['name']}: phase noise by source (estimate)", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def estimate(c, op, sens, ring, bias, pm, loop, fp, png, n=RATIO):
    """The sources, shaped by the loop at ratio n's taps (loop: shaping's figures) and integrated."""
    f, r_white, r_flick, _ = ring
    fb, groups, _ = bias
    f0 = op["f0"]
    gp, gi = loop[f"gp_n{n}"], loop[f"gi_n{n}"]
    if not (np.allclose(fb, f) and np.allclose(pm["f"], f)):
        raise ngs.BenchError("the .noise runs gave different frequency grids")
    if (op["code"], op["x"]) != (loop[f"band_n{n}"], loop[f"pos_n{n}"]) or pm["cpt"] != loop[f"cpt_n{n}"]:
        raise ngs.BenchError(f"sources at code {op['code']}, cell {op['x']:.2f}, CPT {pm['cpt']}; the loop at ratio "
                             f"{n} runs at code {loop[f'band_n{n}']:.0f}, cell {loop[f'pos_n{n}']:.2f}, "
                             f"CPT {loop[f'cpt_n{n}']:.0f}")
    off = (f >= 1e3) & (f <= 6.4e7)                       # the grid's points around 10 kHz to 50 MHz
    fo = f[off]
    # free-running phase noise of each source (rad^2/Hz)
    ring_phi = (r_white + r_flick)[off]
    bias_phi = noise.freq_to_phase_psd(groups["ring_bias"], f)[off]
    prop_phi = noise.freq_to_phase_psd(groups["prop_path"] + op["kp"] ** 2 * pm["s_prop"], f)[off]
    # PROP steps held for T_hold from the pump's current noise in the reset overlap
    v_var = pm["s_i"] / 2 * pm["t_ov"] / pm["cp"] ** 2
    s2_hold = noise.held_step_time_var(op["kp"], f0, v_var, T_HOLD)
    vs = noise.vco_shaping(fo, gp, gi)
    hs = noise.input_shaping(fo, gp, gi)
    sx = {
        "ring": noise.phase_to_time_psd(ring_phi, f0) * vs,
        "ring bias": noise.phase_to_time_psd(bias_phi, f0) * vs,
        "pumps and mid-supply": (noise.phase_to_time_psd(prop_phi, f0) + noise.cycle_time_psd(s2_hold, fo)) * vs,
        "divider and PFD": noise.edge_time_psd(fp["var_dn"] + fp["var_up"], fo) * hs,
    }
    rms = {k: noise.rms_time(v, fo) * 1e12 for k, v in sx.items()}
    total = math.sqrt(sum(v ** 2 for v in rms.values()))
    sx["total"] = sum(sx.values())
    plot(fo, sx, c, png, f0)
    i1m = int(np.argmin(np.abs(f - 1e6)))
    return {
        "rms_ps": total, "rms_ring_ps": rms["ring"], "rms_bias_ps": rms["ring bias"],
        "rms_pump_ps": rms["pumps and mid-supply"], "rms_div_pfd_ps": rms["divider and PFD"],
        "l1m_dbc": float(noise.l_dbc(r_white[i1m] + r_flick[i1m])),
        "l1m_bias_dbc": float(noise.l_dbc(r_white[i1m] + r_flick[i1m] + groups["ring_bias"][i1m] / f[i1m] ** 2)),
        "flicker_corner_mhz": noise.flicker_corner(fo, r_white[off], r_flick[off]) / 1e6,
        "f_vco_mhz": f0 / 1e6, "code": op["code"], "cell": op["x"], "cpt": pm["cpt"],
        "kp_mhz_per_v": op["kp"] / 1e6, "ko_mhz": op["ko"] / 1e6, "prop_gain_v_per_ns": pm["gain"],
        "icp_ua": pm["icp"] * 1e6, **loop, "gp": gp, "gi": gi,
        "bw_mhz": loop[f"bw_n{n}_mhz"], "peaking_db": loop[f"peaking_n{n}_db"], "t_overlap_ps": pm["t_ov"] * 1e12,
        "df_dvcp_mhz_per_v": op["a"] / 1e6, "df_dvcn_mhz_per_v": op["b"] / 1e6,
        "isf_kmax_rad_per_fc": float(np.max(np.abs(sens["k"]))) * 1e-15,
        **{f"isf_mean_over_dc_{n.split('.')[-1]}": float(np.mean(sens["k"][j]) / op["k_dc"][j])
           for j, n in enumerate(KICK_NODES)},
        **{f"k_dc_{n.split('.')[-1]}_rad_per_fc": float(op["k_dc"][j]) * 1e-15 for j, n in enumerate(KICK_NODES)},
        "isf_edge_floor_fs": sens["floor"] * 1e15, "isf_shift_max_ps": sens["shift_max"] * 1e12,
        "edge_dn_fs": math.sqrt(fp["var_dn"]) * 1e15, "edge_up_fs": math.sqrt(fp["var_up"]) * 1e15,
        "hold_step_fs": math.sqrt(s2_hold) * 1e15,
    }


def main():
    c = ngs.corner()
    start = time.time()
    stamp = lambda what: print(f"* {what}: {time.time() - start:.0f} s", file=sys.stderr)  # noqa: E731
    side = ThreadPoolExecutor(max_workers=1)               # the second ngspice slot: FB path, then the pump
    fp = side.submit(fbpath, c)
    taps = shaping(gains_bench.ratio_gains(c, [RATIO]))
    stamp("gains")
    pm = side.submit(pump, c, taps[f"cpt_n{RATIO}"])
    op = vco_op(c, taps)
    stamp("vco_op")
    sens = isf(c, op)
    stamp("isf")
    ring = ring_noise(c, op, sens)
    stamp("ring_noise")
    bias = bias_noise(c, op)
    stamp("bias_noise")
    fp, pm = fp.result(), pm.result()
    side.shutdown()
    stamp("fbpath and pump")
    figures = estimate(c, op, sens, ring, bias, pm, taps, fp, ngs.workdir() / f"phase_noise_{c['name']}.png")
    for key in sorted(figures):
        print(f"{key} = {figures[key]:.6g}")
    print("* an estimate: ISF and .noise at the cycle's bias points, at ratio "
          f"{RATIO}'s landing and CPT, shaped by the loop with Gp and Gi at its taps; the reference is ideal; "
          "the chain's storage-cell noise is not a source", file=sys.stderr)
    print(f"* jitter at {c['name']}: {time.time() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngs.BenchError, ValueError) as error:
        sys.exit(f"jitter: {error}")
