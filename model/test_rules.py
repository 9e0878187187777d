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


class Fixed:
    """A plant that lands every ratio at one cell per code, and counts the codes read."""

    def __init__(self, cells):
        self.cells, self.read = cells, []

    def landing(self, band, f_mhz, temp=None):
        self.read.append(band)
        return self.cells[band]


def search(cells, n):
    plant = Fixed(cells)
    land = logic.band_search(plant, n)
    return (land.band, land.pos, land.fail), plant.read


def test_band_search_lands_a_gap_on_the_nearer_code():
    # 500 MHz at code 1 cell 19.6 and code 2 cell 5.0 (ss, 125 C, 1.76 V): code 2 is nearer
    assert search({0: 24.0, 1: 19.6, 2: 5.0, 3: 0.0}, 5) == ((2, 5, False), [1, 2])
    # code 1 at 19.4 is nearer than code 2 at 4.2: back to code 1, read once
    assert search({0: 24.0, 1: 19.4, 2: 4.2, 3: 0.0}, 5) == ((1, 19, False), [1, 2])
    # the same from code 2 at N = 8, with code 3 above
    assert search({0: 24.0, 1: 24.0, 2: 19.6, 3: 5.0}, 8) == ((3, 5, False), [2, 3])
    assert search({0: 24.0, 1: 24.0, 2: 19.4, 3: 4.2}, 8) == ((2, 19, False), [2, 3])
    # a tie keeps the code read last
    assert search({0: 24.0, 1: 19.0, 2: 5.0, 3: 0.0}, 5) == ((2, 5, False), [1, 2])


def test_band_search_fails_outside_the_keep_window():
    # a gap wider than 4 to 20: both codes read outside it
    assert search({0: 24.0, 1: 21.0, 2: 3.0, 3: 0.0}, 5)[0] == (2, 3, True)
    # the top code with no code above: 20 lands, 21 fails
    assert search({0: 24.0, 1: 24.0, 2: 24.0, 3: 20.0}, 8)[0] == (3, 20, False)
    assert search({0: 24.0, 1: 24.0, 2: 24.0, 3: 21.0}, 8)[0] == (3, 21, True)
    # the bottom code with no code below
    assert search({0: 4.0, 1: 3.0, 2: 0.0, 3: 0.0}, 4) == ((0, 4, False), [1, 0])
    assert search({0: 3.0, 1: 2.0, 2: 0.0, 3: 0.0}, 4)[0] == (0, 3, True)
    assert logic.landing_cells() == (logic.KEEP_LOW, logic.KEEP_HIGH) == (4, 20)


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
