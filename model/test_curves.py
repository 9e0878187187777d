"""Checks of the curve loader on the committed figures."""
import numpy as np
import pytest

import curves


@pytest.mark.parametrize("corner", curves.CORNERS)
def test_measured_points_come_back(corner):
    c = curves.load(corner)
    raw = c.f_tc
    for code in range(c.codes):
        for pos in range(curves.NPOS):
            assert abs(c.f_mhz(code, pos) - raw[code][pos]) < 1e-9
    for t in c.temps:
        for code in range(c.codes):
            assert abs(c.f_mhz(code, 12, t) / raw[code][12] - c.ratio_t(code, 12, t)) < 1e-12


@pytest.mark.parametrize("corner", curves.CORNERS)
def test_position_inverts_frequency(corner):
    c = curves.load(corner)
    for code in range(c.codes):
        f = c.f_mhz(code, 7.3)
        assert abs(c.position(code, f) - 7.3) < 0.05


@pytest.mark.parametrize("corner", curves.CORNERS)
def test_temperature_is_linear_between_measurements(corner):
    c = curves.load(corner)
    a, b = c.f_mhz(1, 12, -40.0), c.f_mhz(1, 12, 27.0)
    assert abs(c.f_mhz(1, 12, -6.5) - (a + b) / 2) < 1e-6 * a
    assert np.isclose(c.f_mhz(1, 12, 200.0), c.f_mhz(1, 12, 125.0))
