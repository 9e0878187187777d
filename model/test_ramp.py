import math

import numpy as np
import pytest

from chain import ChainGain
from conftest import FixedTable
from ramp import EDGES, READ_LOW, Case, Variant, burst, edge_parts, lock_path, ramp_rows, speed_span

GP = 0.15 * 0.4 * 5.0           # the synthetic corner at CPT 8: Kp/f, Icp/Cp, T_hold


def part(corner, offset_ps=0.0, **kw):
    """A synthetic corner with the pump's offset that the pump group prints."""
    c = corner(**kw)
    c.figures["pump_offset_sys_ps"] = offset_ps
    return c


def pinned(c, fast, t=125.0):
    """A variant at ratio 4 whose ring runs (1 + fast) x 400 MHz at the chain's bottom at t."""
    case = Case(c, 400.0 * (1 + fast) / c.f_mhz(0, 0.0, t), "pinned", 4, -40.0)
    v = Variant(case, 1.0, 1.0, FixedTable())
    assert not v.failed and v.code == 0
    grid = np.arange(-40.0, 125.01, 1.0)
    v.rest = lock_path(case, v.code, grid)[0]
    return v, grid


def held_error_ps(fast, offset_ps):
    """PROP holds the frequency: N/f - T = -Gp (e - t_off), with N/f = T/(1 + fast)."""
    return offset_ps - 10000.0 * (1 - 1 / (1 + fast)) / GP


def test_speed_span_of_the_corners(corner):
    c = corner()
    assert speed_span(c, [corner(speed=0.85), corner(speed=1.15)], 1, 27.0) == pytest.approx((0.85, 1.15))
    assert speed_span(c, [corner(speed=1.15), corner(speed=0.85)], 1, 27.0) == pytest.approx((0.85, 1.15))
    assert speed_span(c, [corner(speed=1.2)], 1, 27.0) == pytest.approx((1.0, 1.2))


def test_scaled_parts_stay_inside_the_span(corner):
    # 400 MHz lands at 7.56 in code 1: the ring 6.1 % faster lands on the lower edge, 27 % slower
    # on the upper one, outside a span of 0.85 to 1.15
    c = corner()
    found, left_out = edge_parts(c, [corner(speed=0.85), corner(speed=1.15)], 4, -40.0)
    scales = [s for _, s, label in found if label.startswith("scaled")]
    assert scales == [pytest.approx(400 / (330 * 1.38 * math.exp(0.029 * (EDGES[0] - 12))), rel=1e-3)]
    assert any("edge 18.49 of code 1" in s for s in left_out)


def test_flat_temperature_keeps_every_case(corner):
    # no drift with temperature: every case rests where it landed; the worst margin is the lower
    # edge's, 5.51 - 0.5 cells
    out, notes = ramp_rows(part(corner), FixedTable(), [corner(speed=0.85), corner(speed=1.15)], ratios=(0,))
    assert out["ramp_lol_flags"] == 0.0
    assert out["ramp_margin_cells"] == pytest.approx(EDGES[0] - READ_LOW, abs=0.02)
    assert out["ramp_phase_err_ps"] < 1.0
    assert out["ramp_bw_min_mhz"] == pytest.approx(out["ramp_bw_max_mhz"], rel=1e-3)


def test_each_distinct_case_counts_once(corner):
    # the ring 34 % faster at 125 C than at -40 C: a part that lands low at -40 C runs off the
    # chain's bottom as it heats; four sign variants of one case are one flag
    out, notes = ramp_rows(part(corner, warm_share=0.3), FixedTable(),
                           [corner(speed=0.85, warm_share=0.3), corner(speed=1.25, warm_share=0.3)], ratios=(0,))
    flagged = [n for n in notes if "margin" in n]
    assert out["ramp_lol_flags"] == len(flagged) >= 1
    assert out["ramp_lol_flags"] <= out["ramp_cases"]
    assert any("from -40 C, scaled to edge 5.51 of code 1" in n and "LOL" in n for n in flagged)
    assert out["ramp_margin_cells"] < 0


def test_missing_chain_gain_fails(corner):
    c = part(corner)
    del c.figures["chain_odd_step_ps"]
    with pytest.raises(KeyError, match="chain_odd_step_ps"):
        ramp_rows(c, FixedTable(), [corner(speed=1.15)], ratios=(0,))


def test_no_part_judged_fails(corner):
    # a ring at a fifth of the speed reaches no ratio: every band search fails, nothing is judged
    c = part(corner, speed=0.2)
    with pytest.raises(RuntimeError, match="no part judged"):
        ramp_rows(c, FixedTable(), [corner(speed=0.17), corner(speed=0.23)], ratios=(0,))
    with pytest.raises(RuntimeError, match="no part judged"):
        ramp_rows(part(corner), FixedTable(), [corner(speed=0.85)], ratios=())


def test_missing_or_garbled_offset_fails(corner):
    c = corner()
    with pytest.raises(KeyError, match="pump_offset_sys_ps"):
        ramp_rows(c, FixedTable(), [corner(speed=1.15)], ratios=(0,))
    c.figures["cp_offset_ps"] = 0.0            # the mismatch bench's figure is not the pump's
    with pytest.raises(KeyError, match="pump_offset_sys_ps"):
        ramp_rows(c, FixedTable(), [corner(speed=1.15)], ratios=(0,))
    c.figures["pump_offset_sys_ps"] = float("nan")
    with pytest.raises(ValueError, match="pump_offset_sys_ps"):
        ramp_rows(c, FixedTable(), [corner(speed=1.15)], ratios=(0,))


@pytest.mark.parametrize("offset_ps", [25.0, -25.0])
def test_pinned_part_holds_its_error_on_prop(corner, offset_ps):
    # the ring 1 % fast at the chain's bottom at 125 C: PROP holds -330 ps plus the offset
    c = part(corner, offset_ps, warm_share=0.3)
    v, grid = pinned(c, 0.01)
    assert v.rest[-1] == 0.0
    err, end = burst([v], 125.0, 1.0, grid, ChainGain.flat(1.0), 0.0, offset_ps / 1000.0)
    assert err[0] == pytest.approx(abs(held_error_ps(0.01, offset_ps)), rel=1e-3)
    assert end[0]


def test_each_pinned_part_keeps_its_own_error(corner):
    # 1 % and 2 % fast, in both orders; a ring 5 % fast outruns PROP's 0.4 V and slips
    c = part(corner, warm_share=0.3)
    (a, grid), (b, _), (s, _) = pinned(c, 0.01), pinned(c, 0.02), pinned(c, 0.05)
    want = {id(a): abs(held_error_ps(0.01, 0.0)), id(b): abs(held_error_ps(0.02, 0.0)), id(s): 10000.0}
    for order in ([a, b, s], [s, b, a]):
        err, _ = burst(order, 125.0, -1.0, grid, ChainGain.flat(1.0), 0.0, 0.0)
        assert list(err) == pytest.approx([want[id(v)] for v in order], rel=1e-3)


def test_pinned_parts_stay_in_the_figure(corner):
    # heated from -40 C, the ring on the lower edge of code 1 runs off the chain's bottom and
    # outruns PROP: a slip, one reference period, named with its case
    out, notes = ramp_rows(part(corner, warm_share=0.3), FixedTable(),
                           [corner(speed=0.85, warm_share=0.3), corner(speed=1.25, warm_share=0.3)], ratios=(0,))
    assert out["ramp_phase_err_ps"] == 10000.0
    case = "N=4 from -40 C, scaled to edge 5.51 of code 1"
    assert any(n.startswith(f"largest phase error 10000.0 ps: {case}") for n in notes)
    assert any(n.startswith(case) and "LOL" in n and "phase error up to 10000 ps" in n for n in notes)
