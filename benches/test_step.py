import math

import numpy as np
import pytest

import step
import cycle
from chain import ChainGain
import logic
import ngs


def seq(gp, gi):
    return cycle.step_sequence(gp, gi, step_ps=300.0, n_steady=50, n_between=40, n_after=40)


# WANDER AND TRANSIENT
def test_wander_known_answer():
    pp, rms = step.wander([0.0, 10.0] * 25)
    assert pp == pytest.approx(10.0)
    assert rms == pytest.approx(5.0)


def test_wander_both_orders():
    values = [-7.0, 3.0, 12.0, 1.0]
    for s in (values, values[::-1]):
        pp, rms = step.wander(s)
        assert pp == pytest.approx(19.0)
        assert rms == pytest.approx(np.std(values))


def test_transient_from_steady_mean():
    e = np.r_[130.0, 90.0, np.full(50, 100.0), np.zeros(80)]
    assert step.transient(e, 2, 52) == pytest.approx(30.0)
    e[0], e[1] = 90.0, 60.0
    assert step.transient(e, 2, 52) == pytest.approx(40.0)


def test_transient_both_orders_and_inside_steady():
    early = np.r_[-25.0, 10.0, np.zeros(50)]
    late = np.r_[10.0, -25.0, np.zeros(50)]
    for e in (early, late):
        assert step.transient(e, 2, 52) == pytest.approx(25.0)
    e = np.r_[0.0, 0.0, np.zeros(49), 50.0]
    assert step.transient(e, 2, 52) == pytest.approx(49.0)


@pytest.mark.parametrize("bad", [[], [1.0], [1.0, np.nan, 2.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_wander_garbled_fails(bad):
    with pytest.raises(ValueError):
        step.wander(bad)


@pytest.mark.parametrize("e, first, last", [(np.r_[np.nan, np.zeros(9)], 2, 10), (np.zeros(10), 2, 11),
                                            (np.zeros(10), 5, 5), ([], 0, 1)])
def test_transient_garbled_fails(e, first, last):
    with pytest.raises(ValueError):
        step.transient(e, first, last)


# TAIL GAIN
@pytest.mark.parametrize("gi", [0.016, 0.008])
def test_tail_gi_known_answer_each_step(gi):
    dev = seq(0.30, gi)
    assert step.tail_gi(dev, lambda g: seq(0.30, g), 3, 40) == pytest.approx(gi, rel=0.01)
    assert step.tail_gi(dev, lambda g: seq(0.30, g), 43, 80) == pytest.approx(gi, rel=0.01)


def test_tail_gi_steps_told_apart():
    dev = np.r_[seq(0.30, 0.016)[:40], seq(0.30, 0.008)[40:]]
    up = step.tail_gi(dev, lambda g: seq(0.30, g), 3, 40)
    down = step.tail_gi(dev, lambda g: seq(0.30, g), 43, 80)
    assert up == pytest.approx(0.016, rel=0.05)
    assert down < 0.012


def test_tail_gi_sign_swapped_misses():
    fitted = step.tail_gi(-seq(0.30, 0.016), lambda g: seq(0.30, g), 3, 40)
    assert not 0.008 < fitted < 0.032


@pytest.mark.parametrize("first, last", [(3, 81), (40, 40)])
def test_tail_gi_bad_window_fails(first, last):
    with pytest.raises(ValueError):
        step.tail_gi(seq(0.30, 0.016), lambda g: seq(0.30, g), first, last)


def test_tail_gi_missing_value_fails():
    dev = seq(0.30, 0.016)
    dev[10] = np.nan
    with pytest.raises(ValueError):
        step.tail_gi(dev, lambda g: seq(0.30, g), 3, 40)


# LANDING ON THE MEASURED CURVES
def curves(shift):
    pos = list(range(0, 25, 4))
    return {code: (pos, [f0 * 2 ** (p / 24) for p in pos]) for code, f0 in enumerate(shift)}


def test_band_search_moves_down_from_start_code():
    cur = curves([400 / 2 ** (14 / 24), 400 / 2 ** (3 / 24), 250, 300])
    found = logic.band_search(step.MeasuredCurves(cur), 4)
    assert (found.band, found.fail) == (0, False)
    assert found.x == pytest.approx(14.0, abs=1e-6)


def test_band_search_stays_on_start_code_inside_window():
    cur = curves([400 / 2 ** (20 / 24), 400 / 2 ** (7 / 24), 250, 300])
    found = logic.band_search(step.MeasuredCurves(cur), 4)
    assert (found.band, found.x) == (1, pytest.approx(7.0, abs=1e-6))


def test_measured_curve_not_monotonic_fails():
    cur = curves([300, 300, 300, 300])
    cur[1] = (cur[1][0], [300, 320, 310, 340, 360, 380, 400])
    with pytest.raises(ngs.BenchError):
        step.MeasuredCurves(cur).landing(1, 350.0)


def test_log_slope_known_answer():
    cur = curves([300, 300, 300, 300])
    assert step.log_slope(cur, 2, 13.4) == pytest.approx(math.log(2) / 24)
    assert step.log_slope(cur, 2, 24.0) == pytest.approx(math.log(2) / 24)


# THE MODEL'S CHAIN GAIN
def test_step_sequence_with_chain_gain():
    assert np.allclose(seq(0.30, 0.016), cycle.step_sequence(0.30, 0.016, chain=ChainGain.flat(1.0)))
    assert np.allclose(seq(0.30, 0.016), cycle.step_sequence(0.30, 0.008, chain=ChainGain.flat(2.0)))
    assert not np.allclose(seq(0.30, 0.016), cycle.step_sequence(0.30, 0.016, chain=ChainGain.flat(2.0)))


def test_band_search_measures_only_the_codes_it_reads():
    every = curves([400 / 2 ** (14 / 24), 400 / 2 ** (3 / 24), 250, 300])
    read = []
    measure = lambda code: read.append(code) or every[code]
    found = logic.band_search(step.MeasuredCurves({}, measure), 4)
    assert (found.band, read) == (0, [1, 0])
