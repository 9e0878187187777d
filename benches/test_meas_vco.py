import math

import numpy as np
import pytest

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


# B ON THE CHAIN'S RAILS
def test_chain_empty_rests_on_vhi_and_full_is_passed_on_vlo():
    vdd = 1.8
    assert meas_vco._bvals(0, vdd) == pytest.approx([0.78 * vdd] * 24)
    assert meas_vco._bvals(24, vdd) == pytest.approx([0.22 * vdd] * 24)
    mid = meas_vco._bvals(12, vdd)
    assert mid[:11] == pytest.approx([0.22 * vdd] * 11)
    assert mid[13:] == pytest.approx([0.78 * vdd] * 11)
    assert mid[11] < vdd / 2 < mid[12]          # the active pair straddles VDD/2


def test_position_reads_back_the_charge():
    vdd = 1.71
    for x in (0.0, 0.3, 5.5, 6.66, 12.0, 17.25, 23.8, 24.0):
        assert meas_vco._position(meas_vco._bvals(x, vdd), vdd) == pytest.approx(x, abs=1e-9)
    # B at 0 and VDD reads as a whole cell each, not two
    assert meas_vco._position([0.0] * 10 + [vdd] * 14, vdd) == pytest.approx(10.0)


def test_sizes_read_the_position_on_the_rails():
    vdd = 1.8
    (_, tstop), = meas_vco._sizes(2, [(meas_vco._bvals(6.0, vdd), vdd / 2)], vdd, [1e9])
    assert math.isclose(tstop, 9 / (0.8 * meas_vco.F_EXPECT[2] * 2 ** (6 / 24)))


# LANDING AT RATIO 8
KO = 0.029


def synthetic(base=330.0, spacing=1.38):
    return [[base * spacing ** k * math.exp(KO * (p - 12)) for p in range(25)] for k in range(4)]


def test_landing_steps_up_from_code_2_to_the_known_cell():
    # code 2 puts 800 MHz at cell 20.3 (upper quarter), so the search takes code 3
    band, x, fail = meas_vco.land_at_ratio(synthetic(), 8)
    assert (band, fail) == (3, False)
    assert x == pytest.approx(12 + math.log(800 / (330 * 1.38 ** 3)) / KO, abs=1e-6)


def test_landing_stays_in_code_2_mid_chain():
    f = synthetic(base=800 / 1.38 ** 2 * math.exp(-KO * 3))   # 800 MHz at cell 15 of code 2
    band, x, fail = meas_vco.land_at_ratio(f, 8)
    assert (band, fail) == (2, False)
    assert x == pytest.approx(15.0, abs=1e-6)


def test_landing_steps_down_at_a_low_ratio():
    # code 1 puts 400 MHz at cell 2.7 (lower quarter), so the search takes code 0
    band, x, fail = meas_vco.land_at_ratio(synthetic(base=380.0), 4)
    assert (band, fail) == (0, False)
    assert x == pytest.approx(12 + math.log(400 / 380) / KO, abs=1e-6)


def test_landing_fails_when_no_code_reaches():
    band, x, fail = meas_vco.land_at_ratio(synthetic(base=100.0), 8)
    assert fail and band == 3 and x == 24.0


def test_landing_refuses_garbled_curves():
    f = synthetic()
    f[2][10] = f[2][9] * 0.99                      # falls along the chain
    with pytest.raises(ValueError):
        meas_vco.land_at_ratio(f, 8)
    with pytest.raises(ValueError):
        meas_vco.land_at_ratio([row[:24] for row in synthetic()], 8)
    g = synthetic()
    g[3][5] = float("nan")
    with pytest.raises(ValueError):
        meas_vco.land_at_ratio(g, 8)


# RANGE ROWS
def test_range_takes_the_worst_temperature_in_either_order():
    temps = (-40.0, 125.0)
    ends = {(k, t): (300e6 * 1.4 ** k, 600e6 * 1.4 ** k) for k in range(4) for t in temps}
    ends[(0, -40.0)] = (280e6, 600e6)
    ends[(3, 125.0)] = (300e6 * 1.4 ** 3, 1500e6)
    ends[(1, 125.0)] = (460e6, 600e6 * 1.4)         # code 0's top 600 over code 1's bottom 460
    a = meas_vco.range_figures(ends, temps)
    swapped = {(k, temps[1 - temps.index(t)]): v for (k, t), v in ends.items()}
    b = meas_vco.range_figures(swapped, temps)
    for r in (a, b):
        assert r["f_low_mhz"] == pytest.approx(300.0)          # the higher of 280 and 300
        assert r["f_high_mhz"] == pytest.approx(1500.0)        # the lower of 1646.4 and 1500
        assert r["overlap_min_pct"] == pytest.approx(100 * (600 - 460) / 460)


def test_range_reads_empty_for_low_and_full_for_high():
    temps = (27.0,)
    ends = {(k, 27.0): (300e6 * 1.4 ** k, 650e6 * 1.4 ** k) for k in range(4)}
    r = meas_vco.range_figures(ends, temps)
    assert r["f_low_mhz"] == pytest.approx(300.0)
    assert r["f_high_mhz"] == pytest.approx(650.0 * 1.4 ** 3)
    assert r["overlap_min_pct"] == pytest.approx(100 * (650 - 420) / 420)


def test_range_refuses_a_missing_code():
    ends = {(k, 27.0): (300e6, 600e6) for k in (0, 1, 3)}
    with pytest.raises(KeyError):
        meas_vco.range_figures(ends, (27.0,))
