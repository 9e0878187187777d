import numpy as np

from loop import acquire, closed_loop, gains, response, stable


def test_design_centre():
    # design centre: Gp 0.30, Gi 0.016 gives 6.8 MHz and 1.0 dB
    r = response(0.30, 0.016)
    assert abs(r.bandwidth_mhz - 6.8) < 0.3
    assert abs(r.peaking_db - 1.0) < 0.2


def test_gain_box_corners():
    # The box Gp 0.24..0.38, Gi 0.011..0.020 stays within 5.3 to 9.0 MHz and 1.7 dB.
    for gp in (0.24, 0.38):
        for gi in (0.011, 0.020):
            r = response(gp, gi)
            assert 5.2 <= r.bandwidth_mhz <= 9.1, (gp, gi, r)
            assert r.peaking_db <= 1.8, (gp, gi, r)


def test_review_failing_points():
    # R7: the points the old window admitted fall outside 5 to 10 MHz.
    assert response(0.42, 0.061).bandwidth_mhz > 10
    assert response(0.23, 0.005).bandwidth_mhz < 5


def test_budget_gains():
    # Kp 120 MHz/V at 800 MHz, Icp 200 uA on 0.5 pF, T_hold 5 ns, 2.9 % a cell, dt 18 ns.
    gp, gi = gains(120 / 800, 200e-6 / 0.5e-12 * 1e-9, 5.0, 0.029, 18.0)
    assert abs(gp - 0.30) < 0.01 and abs(gi - 0.016) < 0.001


def test_dc_gain_is_one():
    assert abs(abs(closed_loop(0.3, 0.016, 1e-6)) - 1) < 1e-3


def test_stability_edge():
    assert stable(0.3, 0.016)
    assert not stable(2.1, 0.016)


def test_acquisition_from_one_cell_off():
    # One cell (2.9 %) off at 800 MHz is 0.29 ns of feedback period a reference cycle; 2 ns of
    # initial error. The review expects lock within 0.2 to 1.0 us.
    e, settled = acquire(0.30, 0.016, 2.0, 0.29, 300)
    assert settled is not None and 20 <= settled <= 100
    assert np.all(np.abs(e[settled:]) <= 0.150)
