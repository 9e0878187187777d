import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngs  # noqa: E402
import pumpmm  # noqa: E402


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


def test_plan_covers_every_group():
    cycles, t_stop = pumpmm.plan()
    assert len(cycles) == pumpmm.CYCLES * len(pumpmm.DTS_PS)
    assert [round(dt * 1e12) for _, dt in cycles[::pumpmm.CYCLES]] == pumpmm.DTS_PS
    assert t_stop == pytest.approx(pumpmm.T_START + len(cycles) * pumpmm.T_REF)
    assert cycles[0][0] > pumpmm.T_FUP[1]          # the settling hold ends before the first edge
