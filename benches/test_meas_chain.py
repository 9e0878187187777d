import math

import numpy as np
import pytest

import meas_chain as mc
import ngs

DT_NS = 18.0


def chain(groups, step_ps, slope, drift_ps=0.0, offset_ps=0.0, sign=1.0):
    """Positions of a chain whose response a cycle, in ps of UP time, is sign(dT) step + slope dT,
    plus an offset drifting by drift_ps a cycle."""
    pos, cycle = [12.3], 0
    for dtp, n in groups:
        moved = 0.0
        for _ in range(n):
            w = dtp * 1e12
            r = (math.copysign(step_ps, w) if w else 0.0) + slope * w
            moved += (sign * r + offset_ps + drift_ps * cycle) / (DT_NS * 1e3)
            cycle += 1
        pos.append(pos[-1] + moved)
    return pos


def test_known_gain_and_odd_step():
    groups = mc.train_groups(mc.WIDTHS_PS)
    odd, zeros = mc.odd_even(groups, chain(groups, 140.0, 0.9, drift_ps=0.5, offset_ps=-30.0))
    f = mc.gain_figures(odd, DT_NS)
    for w in mc.WIDTHS_PS:
        assert f[f"chain_gain_w{w}"] == pytest.approx((140.0 + 0.9 * w) / w, rel=1e-9)
    assert f["chain_odd_step_ps"] == pytest.approx(140.0, abs=1e-6)
    assert f["chain_odd_slope"] == pytest.approx(0.9, rel=1e-9)


def test_drift_cancels_and_even_part_is_the_offset():
    groups = mc.train_groups([20, 200])
    odd, _ = mc.odd_even(groups, chain(groups, 0.0, 1.0, drift_ps=3.0))
    assert mc.gain_figures(odd, DT_NS)["chain_gain_w20"] == pytest.approx(1.0, rel=1e-9)
    odd, _ = mc.odd_even(groups, chain(groups, 0.0, 1.0, offset_ps=-25.0))
    assert odd[200.0][1] * DT_NS * 1e3 == pytest.approx(-25.0, rel=1e-9)


def test_swapped_edge_and_wrong_dt_show():
    groups = mc.train_groups([20, 100, 200])
    odd, _ = mc.odd_even(groups, chain(groups, 10.0, 1.0, sign=-1.0))
    f = mc.gain_figures(odd, DT_NS)
    assert f["chain_gain_w100"] == pytest.approx(-1.1, rel=1e-9)
    assert f["chain_odd_step_ps"] == pytest.approx(-10.0, abs=1e-6)
    odd, _ = mc.odd_even(groups, chain(groups, 10.0, 1.0))
    assert mc.gain_figures(odd, 2 * DT_NS)["chain_gain_w100"] == pytest.approx(2.2, rel=1e-9)


def rows(zeros, gains_p):
    """The group's figures on synthetic decks: held UP at every tap, DN at DT_NS."""
    held = {k: DT_NS * 1e-9 * 1.088 ** (k - 8) for k in mc.RCT_STEPS}
    odd = {float(w): (g * w / (DT_NS * 1e3), 0.0) for w, g in gains_p.items()}
    raw = {"odd": odd, "zeros": zeros, "position": 12.3, "vm_mv": 0.5, "dv_cell": 1.0,
           "overlap_ps": 200.0, "rails": (0.4, 1.4)}
    return mc.figures(held, DT_NS * 1e-9, 1e-5, raw)


def test_worst_of_unequal_values_in_both_orders():
    gains = {5: 3.0, 10: 2.0, 20: 1.2, 50: 1.0, 100: 1.0, 200: 1.0, 500: 1.0, 1000: 1.0}
    for zeros in ([0.001, -0.003], [-0.003, 0.001]):
        r = rows(zeros, gains)
        assert r["inj_mv_per_cycle"] == pytest.approx(3.0, rel=1e-9)
        assert r["train_gain_p20"] == pytest.approx(1.2 + 0.001 * DT_NS * 1e3 / 20, rel=1e-9)
        assert r["train_gain_m20"] == pytest.approx(1.2 - 0.001 * DT_NS * 1e3 / 20, rel=1e-9)
    assert rows([0.0, 0.0], gains)["dead_zone_ps"] == 20.0
    late = {**gains, 500: 0.3}
    assert rows([0.0, 0.0], late)["dead_zone_ps"] == 1000.0
    assert rows([0.0, 0.0], {**gains, 1000: 0.3})["dead_zone_ps"] == 1e4


def test_held_intervals():
    cross = [10.0, 13.0, 31.0, 49.0, 60.0, 78.0, 96.0]
    assert mc.held_intervals(cross, [0.0, 50.0, 100.0]) == pytest.approx([18.0, 18.0])
    with pytest.raises(ngs.BenchError):
        mc.held_intervals([10.0, 20.0], [0.0, 50.0, 100.0])


def test_garbled_decks_fail():
    groups = mc.train_groups([20, 200])
    pos = chain(groups, 0.0, 1.0)
    with pytest.raises(ngs.BenchError):
        mc.odd_even(groups, pos[:-1])                    # a position missing
    with pytest.raises(ngs.BenchError):
        mc.odd_even(groups, pos[:3] + [float("nan")] + pos[4:])
    with pytest.raises(ngs.BenchError):
        mc.odd_even(groups[:-2] + [(-200e-12, 2), (0.0, 4)], pos)   # unequal sides
    with pytest.raises(ngs.BenchError):
        mc.odd_even([g for g in groups if g[0] != 0.0], pos[:len(groups) - 1])   # no dT = 0
    odd, _ = mc.odd_even(groups, pos)
    with pytest.raises(ngs.BenchError):
        mc.gain_figures(odd, float("nan"))
    with pytest.raises(ngs.BenchError):
        mc.gain_figures({20.0: odd[20.0]}, DT_NS)       # one width: no line to w = 0


def test_schedule_leads():
    ref, fb, marks, end = mc.schedule([(0.0, 1), (50e-12, 1), (-50e-12, 1)], 100e-9)
    assert ref[1] == pytest.approx(110e-9) and fb[1] == pytest.approx(110.05e-9)    # REF leads: UP
    assert fb[2] == pytest.approx(120e-9) and ref[2] == pytest.approx(120.05e-9)
    assert marks == pytest.approx([99e-9, 109e-9, 119e-9, 129e-9]) and end == pytest.approx(130e-9)


def test_preset_move():
    assert mc.preset_move(12.0) == (11, (mc.T0, pytest.approx(mc.T0 + 1.5 * mc.DT_NOM)))
    assert mc.preset_move(1.3)[0] == 0 and mc.preset_move(23.3)[0] == 22
    for bad in (0.2, 23.8, float("nan")):
        with pytest.raises(ngs.BenchError):
            mc.preset_move(bad)
