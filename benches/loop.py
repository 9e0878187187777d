#!/usr/bin/env python3
"""Bench `loop`: the whole transistor loop locking at 800 MHz (ratio 8) at one corner.

Benches share nothing, so this one measures the VCO curves again with the real bias block in front
of the ring (meas_landing, design review R17), picks the range code where 800 MHz lands nearest
mid-chain, presets the chain one cell below the landing cell, and releases INIT so that the first
reference edge leads the feedback edge by 2 ns (both errors push the same way). Taps stay at the
middle (CPT = RCT = 8): the rows are untrimmed. REF enters through a kit inverter fed by the
bench's pulse source, and the phase is read at that inverter's output (R20). Everything runs with
the kit's default options from the preset's operating point (R18): INIT holds the ring stopped and
the divider cleared, so that state is defined in the circuit, and the release starts the ring.
Figures, as the specification reads them:
  locked          1 when, over the last 500 ns, |phase error| <= 150 ps and the chain moves < 1 cell
  lock_time_ns    from release to the first reference edge after which |error| stays <= 150 ps
  static_phase_ps mean phase error (t_FB - t_REF) over the last 50 reference cycles
  spur_dbc        phase modulation at 100 MHz from CLK_OUT's edge times over the last 64 cycles
  power_mw        mean supply power over the last 64 cycles, CLK_OUT into 100 fF
  landing_cell, final_position, landing_gap_cells   predicted and settled cell, and their gap
  wall_s          the bench's own wall time
LOOP_LANDING=0.875 (make loop-quarter) moves the reference a little off 100 MHz so that the
predicted landing falls at that fraction of its cell (design review R22).
`--standin` runs the behavioural loop of benches/standins.spice instead (a bench aid).
"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngs  # noqa: E402
import meas_landing  # noqa: E402

F_OUT = 800.0        # MHz, ratio 8
RATIO = 4            # N = 4 + RATIO = 8
TAP = 8              # middle tap of CPT and RCT: untrimmed
T_REL = 2e-9         # INIT's fall (the release) in both passes
T_PASS1 = 30e-9      # the first pass after the release, which finds the feedback's first edges
T_RUN = 2.0e-6       # after the release, within the plan's 3 us: lock within 1.5 us, then the 500 ns window
ERROR_WINDOW = 150e-12
LEVELS = ["chain", "intpath", "vco", "divider", "refdiv4", "sielto"]
PORTS = ("REF EN INIT HOLD FUP LOCK " + " ".join(f"PRE{k}" for k in range(24)) +
         " BAND0 BAND1 CPT0 CPT1 CPT2 CPT3 RCT0 RCT1 RCT2 RCT3 RATIO0 RATIO1 RATIO2 CLK_OUT FB CLK_CTRL CLK_WD " +
         " ".join(f"A{k}" for k in range(24)) + " VDDA VDDD VSS")


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def ref_source(vdd, t_first, t_ref):
    """The bench's pulse into the kit inverter: it falls at t_first, so REF rises one gate delay
    later; REF high for half a period (REF's duty cycle 50 %)."""
    return [f"Vrefin REFIN 0 PULSE({vdd} 0 {t_first - 25e-12:.6g} 50p 50p {t_ref / 2 - 50e-12:.6g} {t_ref:.6g})",
            "Xrefinv REFIN VSS VSS VDDD VDDD REF sky130_fd_sc_hd__inv_2"]


def deck(c, standin, band, preset, t_rel, t_ref0, t_stop, name, t_ref, ratio=RATIO, ics=(), step=25e-12,
         init=None, hold=None, cpt=TAP, rct=TAP):
    """The loop's deck. t_ref0: the first reference edge of a 100 MHz pulse, or the REF source's lines;
    init, hold: the INIT and HOLD sources in place of the preset's release and HOLD low."""
    vdd = c["vdd"]
    lines = [f"* Sielto loop, ratio {4 + ratio}, {c['name']}", ngs.preamble([] if standin else LEVELS)]
    if standin:
        lines.append(f'.include "{ngs.ROOT / "benches" / "standins.spice"}"')
        lines.append(f'.include "{Path(os.environ["PDK_ROOT"]) / ngs.KIT_CELLS}"')
    lines += [f"Vdda VDDA 0 {vdd}", f"Vddd VDDD 0 {vdd}", "Vss VSS 0 0", f"Ven EN 0 {vdd}",
              hold or "Vhold HOLD 0 0", "Vfup FUP 0 0",
              "Vlock LOCK 0 0",   # the logic's LOCK not simulated: slip flop held clear
              init or f"Vinit INIT 0 PWL(0 {vdd} {t_rel:.9e} {vdd} {t_rel + 50e-12:.9e} 0)"]
    lines += ref_source(vdd, t_ref0, t_ref) if isinstance(t_ref0, float) else t_ref0
    for k in range(24):
        lines.append(f"Vpre{k} PRE{k} 0 {vdd if k < preset else 0}")
    for name_, value, n in (("BAND", band, 2), ("CPT", cpt, 4), ("RCT", rct, 4), ("RATIO", ratio, 3)):
        lines += [f"V{name_.lower()}{k} {name_}{k} 0 {vdd * b}" for k, b in enumerate(bits(value, n))]
    lines += [f"xs {PORTS} {'sielto_bhv' if standin else 'sielto'}", "Cload CLK_OUT 0 100f"]
    pos = "v(xs.pos)" if standin else meas_landing.position(vdd)
    # Keep only what the analysis reads: the loop has about a thousand nodes.
    kept = ["v(ref)", "v(fb)", "v(clk_out)", "v(xs.prop)", "i(vdda)", "i(vddd)"]
    kept += ["v(xs.pos)"] if standin else [f"v(xs.b{k})" for k in range(24)]
    lines.append(".save " + " ".join(kept))
    if ics:
        lines.append(".ic " + " ".join(ics))
    # KLU is the solver, not a tolerance: the kit's default options otherwise.
    lines += [".options klu", f".tran {step:.3g} {t_stop:.6g} 0 {step:.3g}", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              f"let pos = {pos}", f"wrdata {name}.dat v(ref) v(fb) v(clk_out) v(xs.prop) pos i(vdda) i(vddd)",
              "echo done = 1", ".endc", ".end"]
    return "\n".join(lines)


# The starting state is the preset's operating point with the kit's default options: while INIT is
# high the ring is held stopped and the divider cleared (docs/failures/loop-operating-point.md,
# attempt 7). It is solved once, and every transient starts from it (uic, every node by .ic).


def _solve(name, head, minutes):
    """Node voltages of the operating point of the deck's head (kit's default options, KLU)."""
    lines = head + [".options klu", ".control", "set num_threads=1", "set wr_vecnames",
                    "set wr_singlescale", "op", f"wrdata {name}.dat all", "echo done = 1",
                    ".endc", ".end"]
    ngs.run(name, "\n".join(lines), minutes=minutes, expect=["done"])
    with open(ngs.workdir() / f"{name}.dat") as f:
        names = f.readline().split()
        first = [float(x) for x in f.readline().split()]
    if len(names) != len(first):
        raise ngs.BenchError(f"{name}: {len(names)} names and {len(first)} values in its operating point")
    state = []
    for k, v in zip(names, first):
        k = k.lower()
        if k.startswith("v(") and k.endswith(")"):
            k = k[2:-1]
        if k == "time" or "#" in k or "(" in k or ":" in k:
            continue
        state.append(f"v({k})={v:.6g}")
    if len(state) < 500:
        raise ngs.BenchError(f"{name}: the operating point gave only {len(state)} node voltages")
    return state


def start_state(name, text, minutes=30):
    """The deck's operating point (INIT high at time 0), as .ic entries of every node."""
    lines = [l for l in text.splitlines() if not l.startswith(".save")]
    head = lines[:next(i for i, l in enumerate(lines) if l.startswith(".options"))]
    return _solve(name, head, minutes)


def with_state(text, ics):
    """The deck started from a given state: uic, with every node's voltage by .ic."""
    out = []
    for l in text.splitlines():
        if l.startswith(".tran"):
            out += [".ic " + " ".join(ics[i:i + 8]) for i in range(0, len(ics), 8)]
            l += " uic"
        out.append(l)
    return "\n".join(out)


def simulate(c, name, text, t_stop, minutes=int(os.environ.get("LOOP_MINUTES", "105"))):
    ngs.run(name, text, minutes=minutes, expect=["done"])
    data = np.loadtxt(ngs.workdir() / f"{name}.dat", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 8 or data[-1, 0] < t_stop * 0.999:
        raise ngs.BenchError(f"{name}: the transient stopped early or wrote no data")
    return {k: data[:, i] for i, k in enumerate(["t", "ref", "fb", "out", "prop", "pos", "idda", "iddd"])}


def rising(t, v, level):
    """Times at which v rises through level, interpolated."""
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def errors(w, vdd, t_from, t_ref):
    """REF's rising edges from t_from and the phase error t_FB - t_REF at each (nan: no FB edge
    within half a cycle)."""
    ref = rising(w["t"], w["ref"], vdd / 2)
    fb = rising(w["t"], w["fb"], vdd / 2)
    ref = ref[ref >= t_from]
    e = []
    for t in ref:
        near = fb[np.abs(fb - t) < t_ref / 2]
        e.append(near[np.argmin(np.abs(near - t))] - t if len(near) else np.nan)
    return ref, np.asarray(e)


def largest_spur(out, phase, t_ref, cycles):
    """Largest phase-modulation tone of the output, in dBc, at offsets k/(cycles*t_ref) up to the
    reference frequency, and its offset in MHz."""
    tones = []
    for k in range(1, cycles + 1):
        f = k / (cycles * t_ref)
        tone = 2 * np.abs(np.sum(phase * np.exp(-2j * np.pi * f * out))) / len(out)
        tones.append((20 * np.log10(max(tone / 2, 1e-12)), f * 1e-6))
    return max(tones)


def analyse(w, vdd, t_rel, t_ref0, t_ref):
    ref, e = errors(w, vdd, t_ref0 - 1e-9, t_ref)
    if len(ref) < 90:
        raise ngs.BenchError(f"too few reference edges: {len(ref)}")
    t_end = w["t"][-1]
    last = ref > t_end - 500e-9 - 1e-12
    win = w["t"] >= t_end - 500e-9
    chain_move = float(w["pos"][win].max() - w["pos"][win].min())
    locked = bool(np.all(np.isfinite(e[last])) and np.all(np.abs(e[last]) <= ERROR_WINDOW) and chain_move < 1)
    bad = np.nonzero(~(np.abs(e) <= ERROR_WINDOW))[0]
    lock_index = 0 if len(bad) == 0 else bad[-1] + 1
    fig = dict(locked=1.0 if locked else 0.0, chain_move_cells=chain_move,
               final_position=float(np.mean(w["pos"][win])),
               max_abs_error_last500_ps=float(np.nanmax(np.abs(e[last])) * 1e12) if np.any(np.isfinite(e[last])) else 1e4)
    if locked and lock_index < len(ref):
        fig["lock_time_ns"] = (ref[lock_index] - t_rel) * 1e9
    if np.all(np.isfinite(e[-50:])):
        fig["static_phase_ps"] = float(np.mean(e[-50:]) * 1e12)
    # Spur: the output's edge times over the last 64 reference cycles, less a straight line.
    t0 = ref[-64]
    out = rising(w["t"], w["out"], vdd / 2)
    out = out[out >= t0]
    k = np.arange(len(out))
    period = np.polyfit(k, out, 1)[0]
    dev = out - np.polyval(np.polyfit(k, out, 1), k)
    phase = 2 * np.pi * dev / period
    tone = 2 * np.abs(np.sum(phase * np.exp(-2j * np.pi * out / t_ref))) / len(out)
    fig["spur_dbc"] = float(20 * np.log10(max(tone / 2, 1e-12)))
    fig["f_out_mhz"] = 1e-6 / period
    worst, offset = largest_spur(out, phase, t_ref, 64)
    fig["spur_max_dbc"], fig["spur_max_offset_mhz"] = worst, offset
    # Wander: the noiseless loop's phase error over its last 50 cycles
    last50 = e[-50:]
    if np.all(np.isfinite(last50)):
        fig["wander_pp_ps"] = float(np.ptp(last50) * 1e12)
        fig["wander_rms_ps"] = float(np.std(last50) * 1e12)
    # Power: mean of the supplies' power over the same cycles (the bench's REF inverter included).
    sel = w["t"] >= t0
    p = -vdd * (w["idda"][sel] + w["iddd"][sel])
    fig["power_mw"] = float(np.trapezoid(p, w["t"][sel]) / (w["t"][sel][-1] - w["t"][sel][0]) * 1e3)
    return fig, ref, e


def plot(w, ref, e, t_rel, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, ax = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    ax[0].plot((ref - t_rel) * 1e9, e * 1e12, ".", ms=2)
    ax[0].axhline(150, color="grey", lw=0.5)
    ax[0].axhline(-150, color="grey", lw=0.5)
    ax[0].set_ylabel("t_FB - t_REF (ps)")
    ax[0].set_ylim(-2500, 2500)
    ax[1].plot((w["t"] - t_rel) * 1e9, w["pos"], lw=0.8)
    ax[1].set_ylabel("chain position (cells)")
    ax[2].plot((w["t"] - t_rel) * 1e9, w["prop"], lw=0.3)
    ax[2].set_ylabel("PROP (V)")
    ax[2].set_xlabel("time from release (ns)")
    ax[0].set_title(title, fontsize=9)
    f.tight_layout()
    f.savefig(path, dpi=80)
    plt.close(f)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standin", action="store_true", help="the behavioural loop (a bench aid)")
    args = parser.parse_args()
    c = ngs.corner()
    start = time.time()
    quarter = os.environ.get("LOOP_LANDING")
    if args.standin:
        band, land, f_ref = 0, 24 * np.log2(F_OUT / 560.0), 100.0
    else:
        curves, band, land = meas_landing.curves(c, F_OUT)
        f_ref = 100.0
        if quarter:
            # the reference that puts the landing at the fraction `quarter` of its cell
            x = np.floor(land) + float(quarter)
            pos, f = curves[band]
            f_ref = float(np.exp(np.interp(x, pos, np.log(f)))) / 8
            land = x
    t_ref = 1e-6 / f_ref
    preset = int(round(land)) - 1
    print(f"* band {band}, {8 * f_ref:.1f} MHz lands at cell {land:.2f}, preset {preset}, REF {f_ref:.3f} MHz",
          file=sys.stderr)
    # Pass 0: the preset's operating point (INIT high: the ring stopped, the divider cleared).
    # Pass 1: the release with no REF, to find the feedback's first edges from the stopped ring.
    t_rel = T_REL
    d = deck(c, args.standin, band, preset, t_rel, 1e-3, t_rel + T_PASS1, "loop_preset", t_ref)
    ics = start_state("loop_op", d)
    pre = simulate(c, "loop_preset", with_state(d, ics), t_rel + T_PASS1)
    fb = rising(pre["t"], pre["fb"], c["vdd"] / 2)
    fb = fb[fb > t_rel]
    if len(fb) < 2:
        raise ngs.BenchError("the feedback does not run after the release")
    period = float(np.mean(np.diff(fb)))
    # The first reference edge leads a feedback edge by 2 ns and comes at least 1 ns after the
    # release (the PFD's reset released first); pass 2 is identical to pass 1 until that edge. The
    # pulse falls one inverter delay (about 30 ps, read in pass 2) before REF rises.
    later = fb[fb >= t_rel + 3e-9]
    if not len(later):
        raise ngs.BenchError("no feedback edge 3 ns or more after the release in the first pass")
    t_ref0 = float(later[0]) - 2e-9
    # Pass 2: the whole loop; identical to pass 1 until the release.
    w = simulate(c, "loop", with_state(deck(c, args.standin, band, preset, t_rel, t_ref0, t_rel + T_RUN, "loop", t_ref), ics),
                 t_rel + T_RUN)
    fig, ref, e = analyse(w, c["vdd"], t_rel, t_ref0, t_ref)
    fig.update(band=band, landing_cell=land, preset_cell=preset, f_preset_fb_mhz=1e-6 / period,
               first_fb_ns=(fb[0] - t_rel) * 1e9,
               landing_gap_cells=fig["final_position"] - land, f_ref_mhz=f_ref, first_error_ps=e[0] * 1e12)
    tag = "" if not quarter else "_quarter"
    plot(w, ref, e, t_rel, ngs.workdir() / f"lock_{c['name']}{tag}.png",
         f"Sielto {'stand-ins' if args.standin else 'transistors'}, {c['name']}, {8 * f_ref:.1f} MHz: "
         f"band {band}, predicted {land:.2f}, preset {preset}")
    fig["wall_s"] = time.time() - start
    for key in sorted(fig):
        print(f"{key} = {fig[key]:.6g}")
    print(f"* loop at {c['name']}: {fig['wall_s']:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ngs.BenchError as error:
        sys.exit(f"loop: {error}")
