import math

import meas_vco


def test_sizes_give_fifty_steps_a_period_of_the_top_frequency():
    vdd = 1.8
    points = [(meas_vco._bvals(p, vdd), vdd / 2) for p in (0, 12, 24)]
    tops = [300e6, 420e6, 600e6]
    for (tmax, tstop), top, p in zip(meas_vco._sizes(1, points, vdd, tops), tops, (0, 12, 24)):
        assert math.isclose(tmax * top, 1 / 50)
        assert math.isclose(tstop, 9 / (0.8 * meas_vco.F_EXPECT[1] * 2 ** (p / 24)))


def test_sizes_without_curves_keep_the_expected_frequency_rule():
    vdd = 1.8
    points = [(meas_vco._bvals(24, vdd), vdd / 2)]
    (tmax, tstop), = meas_vco._sizes(3, points, vdd)
    assert math.isclose(tmax, 1 / (50 * 1.4 * meas_vco.F_EXPECT[3] * 2))
    assert math.isclose(tstop, 9 / (0.8 * meas_vco.F_EXPECT[3] * 2))


def test_committed_curves_of_an_unknown_corner_are_none():
    assert meas_vco._committed("no_such_corner") is None
