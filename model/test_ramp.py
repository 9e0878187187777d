import math

import pytest

from conftest import FixedTable
from ramp import EDGES, READ_LOW, edge_parts, ramp_rows, speed_span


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
    out, notes = ramp_rows(corner(), FixedTable(), [corner(speed=0.85), corner(speed=1.15)], ratios=(0,))
    assert out["ramp_lol_flags"] == 0.0
    assert out["ramp_margin_cells"] == pytest.approx(EDGES[0] - READ_LOW, abs=0.02)
    assert out["ramp_phase_err_ps"] < 1.0
    assert out["ramp_bw_min_mhz"] == pytest.approx(out["ramp_bw_max_mhz"], rel=1e-3)


def test_each_distinct_case_counts_once(corner):
    # the ring 34 % faster at 125 C than at -40 C: a part that lands low at -40 C runs off the
    # chain's bottom as it heats; four sign variants of one case are one flag
    out, notes = ramp_rows(corner(warm_share=0.3), FixedTable(),
                           [corner(speed=0.85, warm_share=0.3), corner(speed=1.25, warm_share=0.3)], ratios=(0,))
    flagged = [n for n in notes if "margin" in n]
    assert out["ramp_lol_flags"] == len(flagged) >= 1
    assert out["ramp_lol_flags"] <= out["ramp_cases"]
    assert any("from -40 C, scaled to edge 5.51 of code 1" in n and "LOL" in n for n in flagged)
    assert out["ramp_margin_cells"] < 0


def test_missing_chain_gain_fails(corner):
    c = corner()
    del c.figures["chain_odd_step_ps"]
    with pytest.raises(KeyError, match="chain_odd_step_ps"):
        ramp_rows(c, FixedTable(), [corner(speed=1.15)], ratios=(0,))
