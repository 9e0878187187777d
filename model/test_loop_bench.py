import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load_bench():
    # benches/loop.py, not the model's loop module of the same name
    spec = importlib.util.spec_from_file_location("loop_bench", BENCHES / "loop.py")
    module = importlib.util.module_from_spec(spec)
    saved = list(sys.path)
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path[:] = saved
    return module


bench = load_bench()
T_REF = 10e-9
T_OUT = 1.25e-9


def modulated(n, amplitude, f_mod, t0=3e-9):
    k = np.arange(n)
    return t0 + k * T_OUT + amplitude * np.sin(2 * np.pi * f_mod * k * T_OUT)


# EDGE COUNTING

def test_rising_edges_of_a_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 400e6 * t)
    edges = bench.rising(t, v, 0.9)
    assert len(edges) == 3                        # the start at the level is no crossing
    assert np.allclose(np.diff(edges), 2.5e-9, atol=1e-13)
    assert abs(edges[0] - 2.5e-9) < 1e-12        # rising, not falling (1.25 ns)


def test_eight_edges_per_reference():
    ref = 1e-9 + np.arange(5) * T_REF
    out = 1.1e-9 + np.arange(40) * T_OUT
    assert list(bench.edges_per_reference(ref, out)) == [8, 8, 8, 8]
    assert list(bench.edges_per_reference(ref, out[::2])) == [4, 4, 4, 4]
    assert list(bench.edges_per_reference(ref, np.delete(out, 20))) == [8, 8, 7, 8]


def test_edge_count_needs_two_reference_edges():
    with pytest.raises(bench.ngs.BenchError):
        bench.edges_per_reference(np.array([1e-9]), np.arange(8) * T_OUT)


def test_phase_edges_from_a_cycle_count():
    t = np.linspace(0, 20e-9, 2001)
    cycles = np.where(t > 2e-9, (t - 2e-9) * 800e6, 0.0)
    edges = bench.phase_edges(t, cycles, 2.5e-9)
    assert np.allclose(np.diff(edges), T_OUT, atol=1e-15)
    assert abs(edges[0] - (2e-9 + T_OUT)) < 1e-15


def test_phase_edges_refuse_a_stalled_phase():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(bench.ngs.BenchError):
        bench.phase_edges(t, np.minimum(t * 800e6, 5.0), 1e-9)
    with pytest.raises(bench.ngs.BenchError):
        bench.phase_edges(t[:1], t[:1], 0.0)


# PHASE ERROR AND WANDER

def test_error_sign_and_missing_edge():
    t = np.linspace(0, 35e-9, 35001)
    ref = ((t % T_REF) < 5e-9) & (t > 1e-9)
    fb = (((t - 100e-12) % T_REF) < 5e-9) & (t > 1e-9)
    fb[(t > 19e-9) & (t < 26e-9)] = False          # one feedback edge lost
    w = dict(t=t, ref=1.8 * ref, fb=1.8 * fb)
    edges, e = bench.errors(w, 1.8, 5e-9, T_REF)
    assert len(edges) == 3
    assert abs(e[0] - 100e-12) < 2e-12             # FB late: positive
    assert np.isnan(e[1])
    assert abs(e[2] - 100e-12) < 2e-12


def test_wander_of_a_period_two_cycle():
    pp, rms = bench.wander(np.tile([-78e-12, 0.0], 25))
    assert abs(pp - 78e-12) < 1e-15
    assert abs(rms - 39e-12) < 1e-15
    pp, rms = bench.wander(np.tile([0.0, -78e-12], 25))
    assert abs(pp - 78e-12) < 1e-15


def test_wander_refuses_missing_edges():
    with pytest.raises(bench.ngs.BenchError):
        bench.wander(np.array([1e-12, np.nan, 2e-12]))
    with pytest.raises(bench.ngs.BenchError):
        bench.wander(np.array([]))


# SPURS

def test_reference_spur_known_answer():
    # 2 ps of sinusoidal edge shift at 100 MHz on 800 MHz: beta = 2 pi 2 ps / 1.25 ns, sideband beta/2
    out = modulated(512, 2e-12, 100e6)
    s = bench.spurs(out, T_REF, 64)
    expected = 20 * np.log10(np.pi * 2e-12 / T_OUT)
    assert abs(s["spur_dbc"] - expected) < 0.1
    assert abs(s["f_out_mhz"] - 800) < 1e-3
    assert abs(s["spur_max_offset_mhz"] - 100) < 1e-6


def test_largest_spur_picks_the_larger_in_both_orders():
    for big, small in ((50e6, 100e6), (100e6, 50e6)):
        k = np.arange(512)
        out = 3e-9 + k * T_OUT + 4e-12 * np.sin(2 * np.pi * big * k * T_OUT) + 1e-12 * np.sin(
            2 * np.pi * small * k * T_OUT)
        s = bench.spurs(out, T_REF, 64)
        assert abs(s["spur_max_offset_mhz"] - big * 1e-6) < 1e-6
        assert abs(s["spur_max_dbc"] - 20 * np.log10(np.pi * 4e-12 / T_OUT)) < 0.1


def test_period_two_limit_cycle_shows_at_half_the_reference():
    # the error alternating -78 and 0 ps from cycle to cycle moves all eight edges of a cycle
    k = np.arange(512)
    out = 3e-9 + k * T_OUT - 78e-12 * ((k // 8) % 2)
    s = bench.spurs(out, T_REF, 64)
    assert abs(s["spur_max_offset_mhz"] - 50) < 1e-6
    assert s["spur_max_dbc"] > -25
    assert s["spur_dbc"] < s["spur_max_dbc"] - 20


def test_spurs_refuse_too_few_edges():
    with pytest.raises(bench.ngs.BenchError):
        bench.spurs(np.arange(5) * T_OUT, T_REF, 64)


# FIT

def test_fit_shift_moves_every_position():
    pos, f = [0, 4, 8, 12], [500.0, 560.0, 630.0, 700.0]
    props, g = [0.3, 0.9, 1.5], [0.9, 1.0, 1.1]
    plain = bench.osc_fit(1.8, pos, f, props, g)
    moved = bench.osc_fit(1.8, pos, f, props, g, shift=0.2)
    table = lambda text: [float(p.split(",")[0]) for p in text.split("pwl(v(POS), ")[1].split(")")[0].split(", ")]
    assert "0.0000,20.030" in plain and "0.2000,20.030" in moved
    assert "12.0000," in plain and "12.2000," in moved
    assert plain.count("pwl(") == moved.count("pwl(") == 2
    assert np.allclose(np.array(table(moved)) - table(plain), 0.2)



def fit_source(text, node, n):
    """Value of osc_fit's B source on node at output cycle count n."""
    line = next(l for l in text.splitlines() if l.startswith(f"B{node[0].lower()}") and f" {node} " in l)
    expr = line.split("V=", 1)[1].replace("v(PH)+8e+08*time", "n")
    return eval(expr, {"tanh": np.tanh, "sin": np.sin, "n": n})


def test_fit_clock_and_divider_input():
    text = bench.osc_fit(1.8, [0, 12, 24], [500.0, 600.0, 700.0], [0.9], [1.0])
    n = np.array([0.0, 0.9, 1.1, 4.9, 5.1])
    c4p = fit_source(text, "C4P", n)
    c4n = fit_source(text, "C4N", n)
    assert c4p[0] > 1.75 and c4p[1] > 0.9 > c4p[2] and c4p[3] > 0.9 > c4p[4]   # high at rest, falls at 1 and 5
    assert np.allclose(c4p + c4n, 1.8)                                          # outbuf_f rises with C4N
    d = fit_source(text, "D", np.array([1.0, 3.0, 5.0, 7.0, 9.0]))
    assert d[0] < 0.01 and d[2] > 1.79 and d[4] < 0.01                            # sampled low at 1, high at 5
    assert abs(d[1] - 0.9) < 0.01 and abs(d[3] - 0.9) < 0.01                      # changes halfway


# TRANSISTOR RUN'S JUDGE

def short_run(errors_ps, prop_step=0.05, current=-2e-3):
    """A run started in lock: REF every 10 ns from 10 ns, FB late by errors_ps, CLK_OUT at 800 MHz."""
    t = np.arange(0, 10e-9 * (len(errors_ps) + 2), 5e-12)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    for k, err in enumerate(errors_ps):
        t_ref = 10e-9 * (k + 1)
        ref[(t >= t_ref) & (t < t_ref + 5e-9)] = 1.8
        fb[(t >= t_ref + err * 1e-12) & (t < t_ref + err * 1e-12 + 5e-9)] = 1.8
    out = np.where(((t - 10.3e-9) % T_OUT) < T_OUT / 2, 1.8, 0.0)
    prop = 0.9 + prop_step * (t > 10.1e-9)
    w = dict(t=t, ref=ref, fb=fb, out=out, prop=prop, pos=np.full_like(t, 6.5),
             idda=np.full_like(t, current), iddd=np.full_like(t, current / 2))
    edges, e = bench.errors(w, 1.8, 9e-9, T_REF)
    return w, edges, e


def test_short_run_figures():
    errors_ps = [100, 40] + [-20, -30] * 15
    w, ref, e = short_run(errors_ps)
    fig = bench.judge_short(w, 1.8, ref[:31], e[:31], T_REF, 16)
    assert fig["edges_per_ref"] == 8 and fig["edge_count_misses"] == 0
    assert abs(fig["first_error_ps"] - 100) < 6
    assert abs(fig["error_change_ps"] + 60) < 6
    assert abs(fig["prop_step_mv"] - 50) < 1
    assert abs(fig["static_phase_ps"] + 25) < 6
    assert abs(fig["wander_pp_ps"] - 10) < 6
    assert abs(fig["power_mw"] - 1.8 * 3) < 0.01           # both supplies, 2 + 1 mA
    assert abs(fig["final_position"] - 6.5) < 1e-9


def test_short_run_counts_a_lost_edge():
    w, ref, e = short_run([100] + [0] * 30)
    w["out"][(w["t"] > 150.3e-9) & (w["t"] < 151.6e-9)] = 0.0
    fig = bench.judge_short(w, 1.8, ref[:31], e[:31], T_REF, 16)
    assert fig["edge_count_misses"] == 1
    assert fig["edges_per_ref"] < 8


def test_transition_times_known_ramps():
    t = np.arange(0, 20e-9, 1e-12)
    v = np.interp(t, [0, 2e-9, 2.5e-9, 7e-9, 7.2e-9, 12e-9, 12.5e-9],
                  [0, 0, 1.8, 1.8, 0, 0, 1.8])
    rise, fall = bench.transition_ps(t, v, 1.8)
    assert abs(rise - 400) < 2 and abs(fall - 160) < 2     # rise and fall not swapped
    with pytest.raises(bench.ngs.BenchError):
        bench.transition_ps(t, np.zeros_like(t), 1.8)


def test_shared_guess_keeps_the_shared_blocks_only():
    state = ["v(xs.xpfd.net11)=1.47", "v(xs.xint.xchain.x6.rs)=0.2", "v(xs.xdiv.xf0.a)=0.7", "v(xs.outp)=1.89",
             "v(fb)=1.89", "v(xs.xrefdiv.q)=0", "v(xs.xbias.vbn)=0.6", "v(xs.xcp.prop)=0.9"]
    kept = bench.shared_guess(state)
    assert kept == ["v(xs.xpfd.net11)=1.47", "v(xs.xint.xchain.x6.rs)=0.2", "v(xs.xrefdiv.q)=0",
                    "v(xs.xbias.vbn)=0.6", "v(xs.xcp.prop)=0.9"]
    assert bench.shared_guess([]) == []


def instances(path, subckt):
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        if line.startswith(".subckt " + subckt + " "):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line[:1].lower() == "x":
            lines.append(line.split())
    return {words[0].lower(): words for words in lines}


def test_settling_deck_keeps_every_block_but_the_ring_and_divider():
    # the top level's blocks, less ring, buffers and divider, with their nets
    top = instances(BENCHES.parent / "spice" / "sielto.spice", "sielto")
    settle = instances(BENCHES / "settle.spice", "sielto_settle")
    kept = {name: words for name, words in top.items()
            if name not in ("xvco", "xbuf_f", "xbuf_o", "xdiv")}
    assert set(kept) == {"xbias", "xpfd", "xcp", "xint", "xrefdiv"}
    for name, words in kept.items():
        assert settle.get(name) == words, name


# THE DIVIDER'S COUNT IN THE TRANSISTOR RUN

def counted_run(counts):
    """A run started in lock whose output gives counts[k] rising edges in reference cycle k (of 30),
    evenly spaced from 0.3 ns after REF's edge; 31 REF edges every 10 ns from 10 ns, FB 20 ps late."""
    w, edges, e = short_run([100] + [20] * len(counts))
    t = w["t"]
    out = np.zeros_like(t)
    for k, n in enumerate(counts):
        start, spacing = 10e-9 * (k + 1) + 0.3e-9, (10e-9 - 0.6e-9) / n
        for j in range(n):
            t_edge = start + j * spacing
            out[(t >= t_edge) & (t < t_edge + spacing / 2)] = 1.8
    w["out"] = out
    return w, edges, e


@pytest.mark.parametrize("counts, misses", [([8] * 30, 0), ([7] * 30, 30), ([8] * 10 + [7] * 3 + [8] * 17, 3),
                                            ([8] * 29 + [9], 1)])
def test_wrong_count_is_missed_in_every_cycle_it_happens(counts, misses):
    w, ref, e = counted_run(counts)
    fig = bench.judge_short(w, 1.8, ref[:31], e[:31], T_REF, 16)
    assert fig["edge_count_misses"] == misses
    assert fig["edges_per_ref"] == pytest.approx(np.mean(counts))


def test_divide_by_seven_prints_its_misses_under_the_row():
    w, ref, e = counted_run([7] * 30)
    t = bench.judge_short(w, 1.8, ref[:31], e[:31], T_REF, 16)
    s = dict(locked=1.0, lock_time_ns=75.0, static_phase_ps=-39.0, spur_dbc=-41.0, final_position=6.6)
    lines = bench.report(bench.combine(s, t, [0.9, 0.95, 1.0, 1.05, 1.1], 6.66, 0.0)).splitlines()
    assert "edge_count_misses_transistor = 30" in lines
    assert "edges_per_ref_transistor = 7" in lines


def test_rows_read_by_name():
    w, ref, e = counted_run([8] * 30)
    t = bench.judge_short(w, 1.8, ref[:31], e[:31], T_REF, 16)
    s = dict(locked=1.0, lock_time_ns=75.0, static_phase_ps=-39.0, spur_dbc=-41.0, final_position=6.6)
    fig = bench.combine(s, t, [0.9, 0.95, 1.0, 1.05, 1.1], 6.66, 0.0)
    names = {line.split(" = ")[0] for line in bench.report(fig).splitlines()}
    for row in ("locked", "lock_time_ns", "static_phase_ps", "spur_dbc", "power_mw", "edge_count_misses_transistor",
                "correction_right_transistor", "spur_max_dbc_transistor"):
        assert row in names, row
    assert fig["edge_count_misses_transistor"] == 0
    assert fig["correction_right_transistor"] == 1
    assert fig["locked"] == 1 and fig["static_phase_ps"] == -39.0 and fig["power_mw"] == t["power_mw"]


def test_correction_against_a_falling_ring_is_wrong():
    w, ref, e = counted_run([8] * 30)
    t = bench.judge_short(w, 1.8, ref[:31], e[:31], T_REF, 16)
    s = dict(final_position=6.6)
    assert bench.combine(s, t, [0.9, 0.95, 1.0, 1.05, 1.1], 6.66, 0.0)["correction_right_transistor"] == 1
    assert bench.combine(s, t, [1.1, 1.05, 1.0, 0.95, 0.9], 6.66, 0.0)["correction_right_transistor"] == 0


# THE BAND SEARCH'S READS

def test_band_reads_count_ones_at_the_last_clock_edges():
    # CLK_CTRL rises at 20 + 40 j ns; A changes at its falling edges, 20 ones at even j and 19 at odd
    t = np.arange(0, 1000e-9, 0.1e-9)
    count = np.where(np.floor(t / 40e-9) % 2 == 0, 20, 19)
    w = dict(t=t, clk_ctrl=np.where(t % 40e-9 >= 20e-9, 1.8, 0.0),
             a=np.array([1.8 * (k < count) for k in range(24)]).T)
    ones, read = bench.band_reads(w, 1.8)
    assert list(ones) == [19, 20] * 8                    # the last 16 of 25 edges, from j = 9
    assert read == 20                                     # the mean 19.5 rounds up, as in RTL
    with pytest.raises(bench.ngs.BenchError):
        bench.band_reads(dict(w, clk_ctrl=np.where(t < 500e-9, w["clk_ctrl"], 0.0)), 1.8)


# TAPS

class RecordingTable:
    cal_rct_slow = 12

    def __init__(self):
        self.asked = []

    def cpt(self, ratio, slow, moved, band, pos):
        self.asked.append(("cpt", ratio, slow, moved, band, pos))
        return 5

    def rct(self, ratio, slow, moved, band, pos):
        self.asked.append(("rct", ratio, slow, moved, band, pos))
        return 9


def test_taps_for_ratio_eight_at_the_read_position():
    table = RecordingTable()
    cal = bench.logic.Calibration(moved=17, slow=False, fail=False)
    assert bench.pick_taps(table, cal, 3, 6.66) == (5, 9)
    assert table.asked == [("cpt", 4, False, 17, 3, 7), ("rct", 4, False, 17, 3, 7)]
    table.asked.clear()
    bench.pick_taps(table, cal, 2, 6.34)
    assert table.asked[0][4:] == (2, 6)


def test_calibration_counts_cells_and_retries_at_the_slow_tap():
    asked = []

    def dt(values):
        def measure(c, cell, rct, name):
            asked.append((cell, rct))
            return values[rct]
        return measure

    dt_cal, dt_slow, cal = bench.calibration({}, 12, dt({8: 18.8}))
    assert (dt_cal, dt_slow, cal.moved, cal.slow) == (18.8, None, 17, False)   # 2 + 320/18.8 reads 19
    assert asked == [(3, 8)]                                                  # from the preset at cell 2
    asked.clear()
    dt_cal, dt_slow, cal = bench.calibration({}, 12, dt({8: 14.75, 12: 19.9}))
    assert (dt_slow, cal.moved, cal.slow) == (19.9, 16, True)                 # 23.7 reads 24: the slow tap
    assert asked == [(3, 8), (3, 12)]


@pytest.mark.parametrize("values", [{8: 9.0, 12: 10.0}, {8: float("nan")}, {8: -18.0}, {8: 14.0, 12: 0.0}])
def test_calibration_fails_when_it_cannot_count(values):
    with pytest.raises(bench.ngs.BenchError):
        bench.calibration({}, 12, lambda c, cell, rct, name: values[rct])


def test_taps_mode_refuses_an_unknown_setting(monkeypatch):
    monkeypatch.setenv("LOOP_TAPS", "centre")
    with pytest.raises(bench.ngs.BenchError):
        bench.taps_mode()
    monkeypatch.setenv("LOOP_TAPS", "middle")
    assert bench.taps({}, 3, 6.66, bench.start_calibration({}, None)) == (8, 8, dict(cpt=8, rct=8, taps_middle=1.0))
