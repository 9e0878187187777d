import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import gains  # noqa: E402
from logic import band_search  # noqa: E402


def geometric(f0, step, positions):
    return [f0 * step ** p for p in positions]


# CURVES
def test_coarse_landing_known_answer():
    curve = gains.Coarse([0, 8, 16, 24], {0: geometric(400.0, 1.03, [0, 8, 16, 24])})
    assert curve.landing(0, 400.0 * 1.03 ** 10) == pytest.approx(10.0, abs=1e-9)
    assert curve.landing(0, 300.0) == 0.0          # held at the chain's ends
    assert curve.landing(0, 2000.0) == 24.0


def test_coarse_refuses_garbled_curves():
    with pytest.raises(ValueError):
        gains.Coarse([0, 8, 16, 24], {0: [400.0, 390.0, 420.0, 450.0]})     # not monotonic
    with pytest.raises(ValueError):
        gains.Coarse([0, 8, 16, 24], {0: [400.0, 420.0, 450.0]})            # a point missing
    with pytest.raises(ValueError):
        gains.Coarse([0, 8, 16, 24], {0: [400.0, float("nan"), 450.0, 480.0]})
    with pytest.raises(ValueError):
        gains.Coarse([0, 8, 16, 24], {0: geometric(400.0, 1.03, [0, 8, 16, 24])}).landing(0, 500.0, temp=125)


def test_band_search_on_measured_curves_moves_the_right_way():
    # code k runs 1.3 x code k - 1; 800 MHz reads cell 20 in code 2, so the search steps up to
    # code 3; 400 MHz lies below code 1, so it steps down to code 0
    step, base = 1.02, 319.5
    curves = {k: geometric(base * 1.3 ** k, step, [0, 8, 16, 24]) for k in range(4)}
    land = band_search(gains.Coarse([0, 8, 16, 24], curves), 8)
    assert not land.fail and land.band == 3
    assert base * 1.3 ** 3 * step ** land.x == pytest.approx(800.0, rel=1e-9)
    land = band_search(gains.Coarse([0, 8, 16, 24], curves), 4)
    assert not land.fail and land.band == 0


def test_landing_in_cell():
    assert gains.landing_in_cell(800.0, 824.0, 7, 812.0) == pytest.approx(7 + math.log(812 / 800) / math.log(824 / 800))
    assert gains.landing_in_cell(800.0, 824.0, 7, 830.0) is None
    with pytest.raises(ValueError):
        gains.landing_in_cell(824.0, 800.0, 7, 812.0)     # swapped points


def test_log_slope_known_answer_and_sign():
    assert gains.log_slope(790.0, 810.0, 0.2) == pytest.approx(math.log(810 / 790) / 0.2)
    assert gains.log_slope(810.0, 790.0, 0.2) < 0          # a falling curve keeps its sign
    with pytest.raises(ValueError):
        gains.log_slope(0.0, 810.0, 0.2)


# LOOP FIGURES
def test_loop_response_design_centre():
    bw, peak = gains.loop_response(0.30, 0.016)            # 6.8 MHz, 1.0 dB at the design centre
    assert bw == pytest.approx(6.8, abs=0.3)
    assert peak == pytest.approx(1.0, abs=0.2)
    bw2, _ = gains.loop_response(0.60, 0.016)
    assert bw2 > 1.5 * bw                                  # a doubled Gp is seen


def test_loop_response_unstable_fails_the_rows():
    assert gains.loop_response(2.5, 0.016) == (gains.BW_FAIL_MHZ, gains.PEAK_FAIL_DB)


def test_worst_in_both_orders():
    a = {4: [(6.0, 1.0), (7.0, 0.8)], 8: [(9.5, 1.9), (5.5, 0.5)]}
    b = {8: [(5.5, 0.5), (9.5, 1.9)], 4: [(7.0, 0.8), (6.0, 1.0)]}
    for per in (a, b):
        assert gains.worst(per) == {"bw_min_mhz": 5.5, "bw_max_mhz": 9.5, "peaking_max_db": 1.9}


def test_worst_refuses_missing_or_garbled():
    with pytest.raises(ValueError):
        gains.worst({})
    with pytest.raises(ValueError):
        gains.worst({4: []})
    with pytest.raises(ValueError):
        gains.worst({4: [(float("nan"), 1.0)]})


# HELD-UP DT
def ramps(crossings, t):
    """One node a crossing: each falls through 0.9 V at its time with 1 V/ns."""
    import numpy as np
    return [np.clip(0.9 - (t - tc) * 1e9, 0.0, 1.8) for tc in crossings]


def test_segment_dt_known_answer_per_tap():
    import numpy as np
    t = np.arange(0, 200e-9, 10e-12)
    # tap 8 from 30 ns: cells every 18 ns (the first after 5 ns); tap 12 from 100 ns: every 25 ns
    first = [35e-9, 53e-9, 71e-9, 89e-9]
    second = [107e-9, 132e-9, 157e-9, 182e-9]
    out = gains.segment_dt(t, ramps(first + second, t), 0.9, [30e-9, 100e-9, 200e-9], [8, 12])
    assert out[8] == pytest.approx(18.0, rel=1e-3)
    assert out[12] == pytest.approx(25.0, rel=1e-3)


def test_segment_dt_refuses_a_segment_without_whole_cells():
    import numpy as np
    t = np.arange(0, 200e-9, 10e-12)
    with pytest.raises(gains.ngs.BenchError):
        gains.segment_dt(t, ramps([35e-9, 53e-9], t), 0.9, [30e-9, 100e-9], [8])


# AT A LANDING
ICP = {k: 100.0 + 10.0 * k for k in range(16)}             # uA a CPT tap: 180 at CPT 8
DT = {k: 18.0 * 1.088 ** (k - 8) for k in range(16)}      # ns a RCT tap


def test_at_landing_known_answer():
    f_pts = [790.0, 810.0, 800.0 * 0.985, 800.0 * 1.015]   # cell 6, cell 7, PROP -+ 0.1 V
    out = gains.at_landing(8, 3, 6.6, (5, 9), f_pts, ICP, 0.5, DT)
    kp_share = math.log(1.015 / 0.985) / 0.2
    prop = 0.5 * 150.0 / 180.0
    assert out["pos_n8"] == pytest.approx(6 + math.log(800 / 790) / math.log(810 / 790))
    assert out["prop_n8_v_per_ns"] == pytest.approx(prop)
    assert out["gp_n8"] == pytest.approx(kp_share * prop * 5.0)
    assert out["gi_n8"] == pytest.approx(math.log(810 / 790) * 10.0 / DT[9])
    assert out["kp_n8_mhz_per_v"] == pytest.approx(kp_share * 800.0)
    assert (out["band_n8"], out["cpt_n8"], out["rct_n8"]) == (3, 5, 9)
    assert (out["icp_n8_ua"], out["dt_n8_ns"], out["ko_n8_mhz"]) == (150.0, DT[9], 20.0)
    assert (out["bw_n8_mhz"], out["peaking_n8_db"]) == gains.loop_response(out["gp_n8"], out["gi_n8"])


def test_at_landing_taps_not_swapped():
    f_pts = [790.0, 810.0, 800.0 * 0.985, 800.0 * 1.015]
    a = gains.at_landing(8, 3, 6.6, (5, 9), f_pts, ICP, 0.5, DT)
    b = gains.at_landing(8, 3, 6.6, (9, 5), f_pts, ICP, 0.5, DT)
    assert b["gp_n8"] / a["gp_n8"] == pytest.approx(ICP[9] / ICP[5])
    assert b["gi_n8"] / a["gi_n8"] == pytest.approx(DT[9] / DT[5])


def test_at_landing_refuses_a_landing_outside_its_cell():
    with pytest.raises(gains.ngs.BenchError):
        gains.at_landing(8, 3, 6.6, (5, 9), [810.0, 830.0, 790.0, 810.0], ICP, 0.5, DT)
    with pytest.raises(KeyError):
        gains.at_landing(8, 3, 6.6, (5, 16), [790.0, 810.0, 790.0, 810.0], ICP, 0.5, DT)   # no such tap


# THE PER-RATIO FIGURES
def fake_decks(monkeypatch, runs):
    """A plant of codes 1.35 apart and 3 % a cell, Kp/f 0.15 /V; every deck call recorded."""
    def f_mhz(code, x, prop):
        return 330.0 * 1.35 ** code * 1.03 ** x * math.exp(0.15 * (prop - 0.9))

    def vco_points(c, tag, code, points):
        runs.append(tag)
        return [f_mhz(code, x, prop) for x, prop in points]

    def held_up_dt(c, taps, name, dt8_ns=gains.DT8_NS, preset=gains.CAL_PRESET, guess=()):
        runs.append(name)
        return {k: DT[k] for k in taps}

    monkeypatch.setattr(gains, "vco_points", vco_points)
    monkeypatch.setattr(gains, "held_up_guess", lambda c: runs.append("gains_op27") or ["v(x.a)=0.5"])
    monkeypatch.setattr(gains, "held_up_dt", held_up_dt)
    monkeypatch.setattr(gains, "icp_ua", lambda c, taps: runs.append("gains_icp") or {k: ICP[k] for k in taps})
    monkeypatch.setattr(gains.meas_landing, "prop_v_per_ns", lambda c, *a: runs.append("gains_prop") or 0.5)


def test_ratio_gains_one_ratio_equals_the_whole_set(monkeypatch):
    c = {"name": "tt", "vdd": 1.8}
    runs_all, runs_8 = [], []
    fake_decks(monkeypatch, runs_all)
    every = gains.ratio_gains(c, range(4, 9))
    fake_decks(monkeypatch, runs_8)
    one = gains.ratio_gains(c, [8])
    assert {k: v for k, v in every.items() if not any(k.endswith(f"_n{n}") or f"_n{n}_" in k for n in range(4, 8))} == one
    assert 0.1 < one["gp_n8"] < 1.0 and 0.005 < one["gi_n8"] < 0.05
    landings = [r for r in runs_8 if r.startswith("gains_n")]
    assert landings == ["gains_n8"]                        # one landing deck for one ratio
    assert sorted(r for r in runs_8 if r[:7] == "gains_c" and r[7:].isdigit()) == [f"gains_c{k}" for k in range(4)]


def test_main_fails_on_a_missing_ratio(monkeypatch, capsys):
    monkeypatch.setattr(gains.ngs, "corner", lambda: {"name": "tt", "vdd": 1.8})
    fake_decks(monkeypatch, [])
    full = gains.ratio_gains
    monkeypatch.setattr(gains, "ratio_gains", lambda c, ratios: {k: v for k, v in full(c, ratios).items()
                                                                 if k != "bw_n6_mhz"})
    with pytest.raises(KeyError):
        gains.main()
    assert "bw_min_mhz" not in capsys.readouterr().out
