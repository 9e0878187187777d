"""Measurements of the feedback divider group: tspc_dff, divider, refdiv4.

measure(c) runs short ngspice decks at the corner signoff gives and returns:
  div_ok               1 when every ratio (N = 4..8) divides right at the corner's top input rate
                       (1.25 GHz at tt, 1.0 GHz at ss, 1.5 GHz at ff), FB high floor(N/2) CLK cycles,
                       from the all-zero state, from states 1010 and 0101 (Q0..Q3, the slowest ones) and
                       from a seeded random state (internal nodes at random too), each settled
                       within STARTUP_MAX CLK cycles; else 0
  fb_high_cycles_N4..N8  CLK cycles a period with FB high (sampled just before each CLK edge)
  fb_period_cycles_N4..N8  CLK cycles a period of FB
  fb_delay_ps          CLK rising edge to FB rising edge (both at VDD/2, at the divider's ports),
                       the worst over the ratios, at the top rate
  fb_delay_spread_ps   largest minus smallest of that delay over the ratios
  startup_cycles       worst number of CLK cycles before FB follows its sequence, over ratios and states
  div_low_ok           1 when every ratio also divides right at 400 MHz (dynamic nodes at the slow end)
  clk_cap_ff           the divider's CLK input: charge into the CLK port over a rising edge / VDD
  tspc_fmax_ghz        highest clock rate of the sweep at which one tspc_dff, as a divide-by-2
                       (D = QB) with Q carrying flop 0's load (next flop, o21a input, 5 fF wire, FB's 9 fF),
                       and every lower rate of the sweep, toggles right with Q swinging past 10 % and
                       90 % of VDD; clock edges 15 % of the period each
  power_div_uw         mean VDDD power of the divider at 800 MHz, N = 8 (CLK driver not counted)
  refdiv_ok            1 when CLK_CTRL = REF / 4 and CLK_WD = FB / 4, 50 % duty, each rising edge
                       within 1 ns of its clock's edge
  power_refdiv_uw      mean VDDD power of refdiv4 with REF and FB at 100 MHz
The divider and refdiv4 use kit standard cells: every deck includes the kit's SPICE library (KIT).
CLK comes from an ideal pulse through a kit clkbuf_4, a stand-in for outbuf_f with edges that
follow the corner. FB carries 9 fF: refdiv4's two flop clock pins (4 fF) and the pfd and cp inputs
with their wire (5 fF), estimated; the power deck has the real refdiv4 on FB instead of its 4 fF.
"""
import os
import random

import numpy as np

import ngs

KIT = f'.include "{os.environ.get("PDK_ROOT", "/opt/pdk")}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"'
RATIOS = range(5)                  # N = 4 + RATIO
F_LOW = 400e6                      # the VCO's lowest rate
STARTUP_MAX = 8                    # CLK cycles allowed before FB follows its sequence
STATES = ([1, 0, 1, 0], [0, 1, 0, 1])  # Q0..Q3 on the wrong Johnson cycles: the slowest starts (5 CLK cycles at N=8, 3 at N=4)
SEED = 11                          # fixed seed of the random states (and of every flop's internal nodes A, B)
FB_LOAD = "Cfbx FB 0 9f"           # refdiv4 (two kit flop CLK pins, 4 fF) and the pfd and cp FB inputs (5 fF), estimated


def f_top(c):
    """The corner's top input rate: the VCO through outbuf_f at its fastest."""
    if c["process"].startswith("ss"):
        return 1.0e9
    if c["process"].startswith("ff"):
        return 1.5e9
    return 1.25e9


def _clock(vdd, f, name="CLKI"):
    t = 1 / f
    return (f"Vclk {name} 0 PULSE(0 {vdd} {0.25 * t:.6g} 30p 30p {t / 2 - 30e-12:.6g} {t:.6g})\n"
            f"Xclkbuf {name} 0 0 VDDCK VDDCK CLKS sky130_fd_sc_hd__clkbuf_4\n"
            "Vclks CLKS CLK 0")


def _ic(state, rng, vdd):
    """.ic of the four flops: Q and QB of a counter state, the internal nodes at random (rng) or free."""
    qnames = ["FB", "xdiv.Q1", "xdiv.Q2", "xdiv.Q3"]
    lines = []
    for k, q in enumerate(state):
        lines.append(f".ic v({qnames[k]})={q * vdd} v(xdiv.QB{k})={(1 - q) * vdd}")
        if rng is not None:
            lines.append(f".ic v(xdiv.xF{k}.A)={rng.randint(0, 1) * vdd} v(xdiv.xF{k}.B)={rng.randint(0, 1) * vdd}")
    return lines


def _ratio_deck(c, f, state, rng, tag, cycles):
    vdd = c["vdd"]
    t = 1 / f
    stop = (cycles + 0.5) * t
    lines = [f"* divider: every ratio at {f / 1e9:.3g} GHz, initial state {tag}", ngs.preamble(["divider"]),
             f"Vddck VDDCK 0 {vdd}", f"Vdd VDDD 0 {vdd}", ".param r0=0 r1=0 r2=0",
             "Vr0 R0 0 {r0*vdd}", "Vr1 R1 0 {r1*vdd}", "Vr2 R2 0 {r2*vdd}", _clock(vdd, f),
             "xdiv CLK R0 R1 R2 0 FB VDDD 0 divider", FB_LOAD]
    lines += _ic(state, rng, vdd)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for r in RATIOS:
        lines += [f"alterparam r0={r & 1}", f"alterparam r1={(r >> 1) & 1}", f"alterparam r2={(r >> 2) & 1}", "reset",
                  f"tran {t / 50:.6g} {stop:.6g} 0 {t / 50:.6g}",
                  f"wrdata {tag}_r{r}.dat v(clk) v(fb) i(vclks)", f"echo ran_{tag}_r{r} = 1"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def _crossings(time, v, level, rising=True):
    s = np.sign(v - level)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return time[idx] + (level - v[idx]) * (time[idx + 1] - time[idx]) / (v[idx + 1] - v[idx])


def _load(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        raise ngs.BenchError(f"{path}: no waveform")
    return data[:, 0], data[:, 1:].T


def _analyse(path, n, vdd):
    """Settling, period, high cycles and CLK-to-FB delay of one run."""
    time, (clk, fb, iclk) = _load(path)
    ck = _crossings(time, clk, vdd / 2)
    t = float(np.median(np.diff(ck)))
    # FB sampled just before each CLK rising edge, i.e. the value the previous edge gave
    samples = np.interp(ck[1:] - 0.05 * t, time, fb)
    bits = (samples > vdd / 2).astype(int)
    clean = bool(np.all(((samples > 0.8 * vdd) | (samples < 0.2 * vdd))[len(bits) // 2:]))
    h = n // 2
    pattern = [1] * h + [0] * (n - h)
    start = len(bits)
    for phase in range(n):
        ideal = np.array([pattern[(k + phase) % n] for k in range(len(bits))])
        bad = np.where(bits != ideal)[0]
        start = min(start, int(bad[-1]) + 1 if len(bad) else 0)
    tail = bits[start:]
    settled = len(tail) >= 3 * n
    # delay: each FB rising edge of the settled part from the CLK edge before it
    fr = _crossings(time, fb, vdd / 2)
    fr = fr[fr > ck[min(start + 1, len(ck) - 1)]]
    delays = []
    for e in fr:
        prior = ck[ck < e]
        if len(prior):
            delays.append(e - prior[-1])
    # CLK input capacitance: charge through the CLK port over one settled rising edge
    k = len(ck) - 3
    win = (time > ck[k] - 0.25 * t) & (time < ck[k] + 0.25 * t)
    q = np.trapezoid(iclk[win], time[win])
    m = (len(tail) // n) * n
    high = float(np.sum(tail[len(tail) - m:])) * n / m if m else 0.0
    period = float(np.median(np.diff(fr))) / t if len(fr) > 1 else 0.0
    return dict(start=start, settled=settled, clean=clean, period=period, high=high,
                delay=float(np.mean(delays)) if delays else float("nan"),
                delay_spread=float(np.ptp(delays)) if len(delays) > 1 else 0.0, cap=abs(q) / vdd)


def _fmax_deck(c, freqs):
    vdd = c["vdd"]
    lines = ["* tspc_dff as a divide-by-2 with flop 0's load, clock rate sweep", ngs.preamble(), KIT,
             f"Vdd VDDD 0 {vdd}", ".param per=1n", "Vclk CLK 0 PULSE(0 {vdd} {per/4} {0.15*per} {0.15*per} {0.35*per} {per})",
             "xf QB CLK 0 Q QB VDDD 0 tspc_dff",
             "xnext Q CLK 0 Qn QBn VDDD 0 tspc_dff", "xg2 Q Q Q 0 0 VDDD VDDD Y2 sky130_fd_sc_hd__o21a_1",
             "Cw Q 0 5f", FB_LOAD.replace("FB", "Q"),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for k, f in enumerate(freqs):
        t = 1 / f
        lines += [f"alterparam per={t:.6g}", "reset", f"tran {t / 50:.6g} {24.25 * t:.6g} 0 {t / 50:.6g}",
                  f"wrdata fmax_{k}.dat v(clk) v(q)", f"echo ran_fmax_{k} = 1"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def _fmax(c, freqs):
    vdd = c["vdd"]
    best = 0.0
    for k, f in enumerate(freqs):
        time, (clk, q) = _load(ngs.workdir() / f"fmax_{k}.dat")
        ck = _crossings(time, clk, vdd / 2)
        t = 1 / f
        late = time > 8 * t
        qr = _crossings(time[late], q[late], vdd / 2)
        ok = (len(qr) >= 5 and np.allclose(np.diff(qr), 2 * t, rtol=0.03) and
              np.max(q[late]) > 0.9 * vdd and np.min(q[late]) < 0.1 * vdd and len(ck) >= 20)
        if not ok:
            break
        best = f
    return best / 1e9


def _power_deck(c):
    vdd = c["vdd"]
    f = 800e6
    t = 1 / f
    return "\n".join([
        "* divider power at 800 MHz, N = 8", ngs.preamble(["divider", "refdiv4"]),
        f"Vddck VDDCK 0 {vdd}", f"Vdd VDDD 0 {vdd}", f"Vddr VDDR 0 {vdd}",
        f"Vr0 R0 0 0", "Vr1 R1 0 0", f"Vr2 R2 0 {vdd}", _clock(vdd, f),
        "xdiv CLK R0 R1 R2 0 FB VDDD 0 divider", "xref 0 FB CC WD VDDR 0 refdiv4", "Cfbx FB 0 5f",
        ".control", "set num_threads=1", f"tran {t / 50:.6g} {34 * t:.6g} 0 {t / 50:.6g}",
        f"meas tran idiv avg i(vdd) from={10 * t:.6g} to={34 * t:.6g}", "let power_div_uw = -idiv*" + f"{vdd}" + "*1e6", "print power_div_uw", ".endc", ".end"])


def _refdiv_deck(c):
    vdd = c["vdd"]
    return "\n".join([
        "* refdiv4: REF and FB at 100 MHz", ngs.preamble(["refdiv4"]), f"Vdd VDDD 0 {vdd}",
        f"Vref REF 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)", f"Vfb FB 0 PULSE(0 {vdd} 4n 100p 100p 4.9n 10n)",
        "xref REF FB CC WD VDDD 0 refdiv4", "Ccc CC 0 10f", "Cwd WD 0 10f",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "tran 0.1n 121n 0 0.1n",
        "meas tran iref avg i(vdd) from=40n to=120n", "wrdata refdiv.dat v(ref) v(fb) v(cc) v(wd)",
        f"let power_refdiv_uw = -iref*{vdd}*1e6", "print power_refdiv_uw", ".endc", ".end"])


def _refdiv_ok(vdd):
    time, (ref, fb, cc, wd) = _load(ngs.workdir() / "refdiv.dat")
    ok = True
    for clk, out in ((ref, cc), (fb, wd)):
        ce = _crossings(time, clk, vdd / 2)
        orise = _crossings(time, out, vdd / 2)[1:]
        ofall = _crossings(time, out, vdd / 2, rising=False)
        if len(orise) < 2 or len(ofall) < 2:
            return 0
        ok &= bool(np.allclose(np.diff(orise), 40e-9, rtol=0.01))
        for e in orise:
            prior = ce[ce < e]
            ok &= bool(len(prior) and e - prior[-1] < 1e-9)
        highs = [fa - r for r in orise for fa in ofall[ofall > r][:1]]
        ok &= bool(highs and np.allclose(highs, 20e-9, rtol=0.02))
    return int(ok)


def measure(c):
    vdd = c["vdd"]
    top = f_top(c)
    runs = [("zero", top, [0, 0, 0, 0], None, 40)]
    for k, state in enumerate(STATES):
        r = random.Random(SEED + k)
        runs.append((f"s{''.join(map(str, state))}", top, state, r, 40))
    r = random.Random(SEED)
    runs.append(("rand", top, [r.randint(0, 1) for _ in range(4)], r, 40))
    runs.append(("low", F_LOW, [0, 0, 0, 0], None, 36))
    freqs = [g * 1e9 for g in (1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0, 3.25, 3.5, 3.75, 4.0, 4.5, 5.0)]
    jobs = [(f"div_{tag}", _ratio_deck(c, f, state, r, tag, cyc), [f"ran_{tag}_r{x}" for x in RATIOS])
            for tag, f, state, r, cyc in runs]
    jobs += [("div_fmax", _fmax_deck(c, freqs), ["ran_fmax_0"]),
             ("div_power", _power_deck(c), ["power_div_uw"]),
             ("div_refdiv", _refdiv_deck(c), ["power_refdiv_uw"])]
    results = ngs.run_many(jobs)
    out = {}
    div_ok, low_ok, startup, delays, caps = 1, 1, 0, [], []
    for tag, f, state, r, cyc in runs:
        for x in RATIOS:
            n = 4 + x
            a = _analyse(ngs.workdir() / f"{tag}_r{x}.dat", n, vdd)
            good = (a["settled"] and a["clean"] and a["high"] == n // 2 and abs(a["period"] - n) < 0.02
                    and a["start"] <= STARTUP_MAX)
            if tag == "low":
                low_ok &= int(good)
                continue
            div_ok &= int(good)
            startup = max(startup, a["start"])
            if tag == "zero":
                out[f"fb_high_cycles_N{n}"] = a["high"]
                out[f"fb_period_cycles_N{n}"] = a["period"]
                delays.append(a["delay"])
                caps.append(a["cap"])
    out["div_ok"] = div_ok
    out["div_low_ok"] = low_ok
    out["startup_cycles"] = startup
    if any(np.isnan(delays)):
        raise ngs.BenchError("divider: no FB rising edge to time")
    out["fb_delay_ps"] = max(delays) * 1e12
    out["fb_delay_spread_ps"] = (max(delays) - min(delays)) * 1e12
    out["clk_cap_ff"] = float(np.mean(caps)) * 1e15
    out["tspc_fmax_ghz"] = _fmax(c, freqs)
    out["power_div_uw"] = results[-2]["power_div_uw"]
    out["power_refdiv_uw"] = results[-1]["power_refdiv_uw"]
    out["refdiv_ok"] = _refdiv_ok(vdd)
    out["div_top_ghz"] = top / 1e9
    return out


if __name__ == "__main__":
    for key, value in sorted(measure(ngs.corner()).items()):
        print(f"{key} = {value:.6g}")
