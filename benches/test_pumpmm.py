import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngs  # noqa: E402
import pumpmm  # noqa: E402

VDD = 1.8


# ZERO CROSSING

def test_zero_crossing_between_the_bracketing_groups():
    # charge per cycle 2 mV/ps about an offset of +20 ps: zero at dT = 20, in either order
    dts = [0, 50, -50]
    steps = [2.0 * (d - 20) for d in dts]
    assert pumpmm.zero_crossing(dts, steps) == pytest.approx(20.0)
    assert pumpmm.zero_crossing(dts[::-1], steps[::-1]) == pytest.approx(20.0)


def test_zero_crossing_keeps_the_sign():
    dts = [0, 50, -50]
    assert pumpmm.zero_crossing(dts, [2.0 * (d + 30) for d in dts]) == pytest.approx(-30.0)


def test_zero_crossing_beyond_the_groups_is_the_line_root():
    dts = [0, 50, -50]
    assert pumpmm.zero_crossing(dts, [1.5 * (d - 80) for d in dts]) == pytest.approx(80.0)


def test_zero_crossing_refuses_garbled_input():
    with pytest.raises(ngs.BenchError):
        pumpmm.zero_crossing([0, 50, -50], [1.0, float("nan"), -1.0])
    with pytest.raises(ngs.BenchError):
        pumpmm.zero_crossing([0, 50], [1.0])
    with pytest.raises(ngs.BenchError):
        pumpmm.zero_crossing([], [])


# PLAN AND CLOCK

def test_plan_covers_every_group():
    cycles, t_stop = pumpmm.plan()
    assert len(cycles) == pumpmm.CYCLES * len(pumpmm.DTS_PS)
    assert [round(dt * 1e12) for _, dt in cycles[::pumpmm.CYCLES]] == pumpmm.DTS_PS
    assert t_stop == pytest.approx(pumpmm.T_START + len(cycles) * pumpmm.T_REF)
    assert cycles[0][0] > pumpmm.T_FUP[1]          # the settling hold ends before the first edge


def crossings(points, level, up):
    """Times at which a PWL passes level, rising or falling."""
    t, v = np.array(points).T
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level) if up else (v[:-1] > level) & (v[1:] <= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def flop(outp, d):
    """FB of an ideal rising-edge flop behind an inverting buffer: D sampled where OUTP falls."""
    clock = crossings(outp, VDD / 2, up=False)
    t, v = np.array(d).T
    return clock, (np.interp(clock, t, v) > VDD / 2).astype(int)


def test_clock_plan_clears_fb_then_follows_ref():
    cycles, t_stop = pumpmm.plan()
    edges, levels = pumpmm.clock_plan(cycles, t_stop)
    assert edges[0] == pytest.approx(pumpmm.T_CLEAR) and levels[0] == 0
    assert pumpmm.T_INIT < pumpmm.T_CLEAR < pumpmm.T_FUP[0]
    aims = [t + pumpmm.REF_DELAY + dt - pumpmm.FB_DELAY for t, dt in cycles]
    assert np.allclose(edges[1::2], aims, atol=1e-15)
    assert np.allclose(edges[2::2] - edges[1::2], pumpmm.T_REF / 2, atol=1e-15)
    assert levels[1:] == [1, 0] * len(cycles)
    assert np.all(np.diff(edges) >= 2e-9)


def test_clock_sources_give_the_planned_fb():
    cycles, t_stop = pumpmm.plan()
    edges, levels = pumpmm.clock_plan(cycles, t_stop)
    outp, outn, d = pumpmm.clock_sources(edges, levels, VDD)
    assert outp[0] == (0.0, VDD) and outn[0] == (0.0, 0.0)     # OUTP high at rest: the flop's clock low
    clock, fb = flop(outp, d)
    assert np.allclose(clock, edges, atol=1e-15)               # OUTP falls exactly at each edge
    assert list(fb) == levels
    # the flop's clock is low (QB floating) at most a quarter cycle after it clears FB
    lows = crossings(outp, VDD / 2, up=True)
    assert np.all(clock[1:] - lows[:-1] <= pumpmm.T_REF / 4 + 1e-15)
    # D changes only while the flop's clock is low, at least 2 ns from its edges
    changes = np.r_[crossings(d, VDD / 2, up=True), crossings(d, VDD / 2, up=False)]
    assert all(np.any((lows - 1e-15 <= c) & (c < lows + pumpmm.T_REF / 4)) for c in changes)
    assert min(np.min(np.abs(edges - c)) for c in changes) >= 2e-9
    # OUTN mirrors OUTP
    assert all(p[0] == n[0] and p[1] + n[1] == pytest.approx(VDD) for p, n in zip(outp, outn))


def test_clock_sources_refuse_a_first_edge_that_sets_fb():
    with pytest.raises(ngs.BenchError):
        pumpmm.clock_sources(np.array([4e-9, 9e-9]), [1, 0], VDD)


def test_clock_plan_refuses_crowded_edges(monkeypatch):
    monkeypatch.setattr(pumpmm, "DTS_PS", [0, 3000, -3000])
    cycles, t_stop = pumpmm.plan()
    with pytest.raises(ngs.BenchError):
        pumpmm.clock_plan(cycles, t_stop)


# INPUT PHASE

def ramps(t, rises, rise_time, width=5e-9, fall_time=50e-12):
    """A logic signal with linear edges rising at `rises` (vdd/2 crossings)."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - r) / rise_time + 0.5, 0, 1)
        down = np.clip((t - r - width) / fall_time + 0.5, 0, 1)
        v = np.maximum(v, VDD * (up - down))
    return v


def test_input_phase_known_answer_both_signs():
    t = np.arange(0, 40e-9, 5e-12)
    starts = [5e-9, 15e-9, 25e-9]
    ref_at = [s + 133e-12 for s in starts]
    dts = [37e-12, -23e-12, 0.0]
    ref = ramps(t, ref_at, 40e-12)
    fb = ramps(t, [r + d for r, d in zip(ref_at, dts)], 600e-12)   # FB's slow rise: its middle counts
    got = pumpmm.input_phase(t, ref, fb, VDD, starts)
    assert [r for r, _ in got] == pytest.approx(ref_at, abs=1e-14)
    assert [d for _, d in got] == pytest.approx(dts, abs=1e-14)


def test_input_phase_swapped_inputs_flip_the_sign():
    t = np.arange(0, 20e-9, 5e-12)
    ref = ramps(t, [5e-9], 40e-12)
    fb = ramps(t, [5.06e-9], 40e-12)
    assert pumpmm.input_phase(t, ref, fb, VDD, [5e-9])[0][1] == pytest.approx(60e-12, abs=1e-14)
    assert pumpmm.input_phase(t, fb, ref, VDD, [5e-9])[0][1] == pytest.approx(-60e-12, abs=1e-14)


def test_input_phase_missing_or_garbled_fails():
    t = np.arange(0, 40e-9, 5e-12)
    ref = ramps(t, [5e-9, 15e-9], 40e-12)
    fb = ramps(t, [5e-9], 40e-12)
    with pytest.raises(ngs.BenchError):
        pumpmm.input_phase(t, ref, fb, VDD, [5e-9, 15e-9])            # no FB edge in the second cycle
    with pytest.raises(ngs.BenchError):
        pumpmm.input_phase(t, ref, ref, VDD, [5e-9, 25e-9])           # no REF edge near 25 ns
    bad = ref.copy()
    bad[100] = np.nan
    with pytest.raises(ngs.BenchError):
        pumpmm.input_phase(t, bad, ref, VDD, [5e-9])
    with pytest.raises(ngs.BenchError):
        pumpmm.input_phase(t, ref[:-1], ref, VDD, [5e-9])


# OFFSETS FROM WAVEFORMS

def run(cp_offset_ps, chain_offset_ps, skew_ps=(0, 3, -2, 4, 1, -3, 2, -1, 1), fb_shift=None):
    """Waveforms of a run whose pump and pair charge per cycle are lines through the given offsets;
    FB lands skew_ps off its aim in each cycle (mismatch of its path)."""
    cycles, t_stop = pumpmm.plan()
    t = np.arange(0, t_stop, 5e-12)
    ref_at = np.array([s + 130e-12 for s, _ in cycles])
    dts = np.array([dt + 1e-12 * k for (_, dt), k in zip(cycles, skew_ps)])
    if fb_shift is not None:
        dts[fb_shift[0]] += fb_shift[1]
    ref = ramps(t, ref_at, 40e-12)
    fb = ramps(t, ref_at + dts, 600e-12)
    prop = np.full_like(t, 0.9)
    cells = np.array([np.full_like(t, pumpmm.RAILS[0 if k < pumpmm.PRESET else 1] * VDD) for k in range(pumpmm.N)])
    hold = (t > pumpmm.T_FUP[0]) & (t < pumpmm.T_FUP[1])
    cells[11] -= np.where(hold, 0.3 * (t - pumpmm.T_FUP[0]) / 25e-9, np.where(t >= pumpmm.T_FUP[1], 0.3, 0))
    cells[12] -= np.where(t >= pumpmm.T_FUP[1], 0.05, 0)
    for r, dt in zip(ref_at, dts):
        prop += np.where((t > r + 0.5e-9) & (t < r + 6e-9), 2e-3 * (1e12 * dt - cp_offset_ps), 0.0)
        cells[11] -= np.where(t > r + 0.5e-9, 250e-6 * (1e12 * dt - chain_offset_ps), 0.0)
    return t, prop, ref, fb, cells


@pytest.mark.parametrize("cp, chain", [(12.0, -20.0), (-31.0, 8.0)])
def test_offsets_known_answer(cp, chain):
    out = pumpmm.offsets(*run(cp, chain), VDD)
    assert out["cp_offset_ps"] == pytest.approx(cp, abs=0.05)
    assert out["chain_offset_ps"] == pytest.approx(chain, abs=0.05)
    assert out["cp_gain_mv_per_ps"] == pytest.approx(2.0, rel=1e-3)
    assert out["chain_gain_uv_per_ps"] == pytest.approx(-250.0, rel=1e-3)
    assert (out["chain_pair_lo"], out["chain_pair_hi"]) == (11.0, 12.0)
    assert out["dt_m50_ps"] == pytest.approx(-51.0, abs=0.01)          # measured, not the aim
    assert out["fb_aim_error_max_ps"] == pytest.approx(4.0, abs=0.01)
    assert out["ref_delay_ps"] == pytest.approx(130.0, abs=0.01)
    assert out["fb_delay_ps"] == pytest.approx(130.0 - 134.0 + 530.0 + 5 / 9, abs=0.01)


def test_offsets_fail_when_fb_misses_its_aim():
    with pytest.raises(ngs.BenchError):
        pumpmm.offsets(*run(0.0, 0.0, fb_shift=(4, 40e-12)), VDD)     # 41 ps off
    pumpmm.offsets(*run(0.0, 0.0, fb_shift=(4, 38e-12)), VDD)         # 39 ps off: measured, kept


def test_offsets_fail_on_a_pump_of_the_wrong_sign():
    t, prop, ref, fb, cells = run(0.0, 0.0)
    with pytest.raises(ngs.BenchError):
        pumpmm.offsets(t, 1.8 - prop, ref, fb, cells, VDD)


# LEAVES

def test_check_leaves(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {leaf} A B\n.ends\n" for leaf in pumpmm.LEAVES))
    pumpmm.check_leaves(netlist)
    netlist.write_text("".join(f".subckt {leaf} A B\n.ends\n" for leaf in pumpmm.LEAVES if leaf != "bias"))
    with pytest.raises(ngs.BenchError, match="bias"):
        pumpmm.check_leaves(netlist)
    with pytest.raises(FileNotFoundError):
        pumpmm.check_leaves(tmp_path / "none.spice")
