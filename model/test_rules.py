"""Checks of the logic's rules as the model applies them (architecture, Blocks and ports)."""
import logic


class Line:
    """A plant whose code k runs 400 * 1.4**k MHz at cell 12, 2.9 % a cell."""

    def landing(self, band, f_mhz, temp=None):
        import math
        x = 12 + math.log(f_mhz / (400 * 1.4 ** band)) / math.log(1.029)
        return min(max(x, 0.0), 24.0)


def test_band_search_lands_mid_chain_or_fails():
    land = logic.band_search(Line(), 8)              # 800 MHz: code 2 at about 10
    assert land.band == 2 and 6 <= land.pos <= 18 and not land.fail
    assert logic.band_search(Line(), 4).band == 0    # from code 1 down to 0
    assert logic.band_search(Line(), 8, scale=0.3).fail


def test_calibration_retries_at_the_slow_tap():
    assert logic.calibrate(17.0, 23.0) == logic.Calibration(19, False, False)
    assert logic.calibrate(12.0, 16.0) == logic.Calibration(20, True, False)
    assert logic.calibrate(9.0, 12.0).fail


def test_lock_detector():
    ld = logic.LockDetector()
    for _ in range(3):
        assert ld.window(11, 12) == (False, False)
    assert ld.window(12, 12) == (True, False)
    assert ld.window(11, 13) == (True, False)        # two cells: no LOL while locked
    assert ld.window(10, 13) == (False, True)        # three cells in a window
    ld = logic.LockDetector()
    assert ld.window(0, 1)[1]                        # an end of the chain
