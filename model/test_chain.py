import math

import numpy as np
import pytest

from chain import WIDTHS_PS, ChainGain
from conftest import synthetic_record


def odd_step_gains(s0):
    return [1 + s0 / w for w in WIDTHS_PS]       # U(w) = w + s0 at every measured width


def test_flat_gain_is_its_own_describing_function():
    for g in (1.0, 2.0):
        chain = ChainGain.flat(g)
        assert chain.equivalent_ps(50.0) == pytest.approx(50.0 * g)
        for a in (100, 300):
            assert chain.describing(a) == pytest.approx(g, rel=1e-3)


def test_odd_step_adds_a_relay():
    # U(w) = w + 20 ps: N(A) = 1 + 4 * 20 / (pi A)
    chain = ChainGain(odd_step_gains(20.0), 20.0)
    for a in (100, 300):
        assert chain.describing(a) == pytest.approx(1 + 80 / (math.pi * a), rel=0.02)
    assert chain.describing(100) > chain.describing(300)
    backwards = ChainGain(odd_step_gains(-20.0), -20.0)
    assert backwards.describing(100) == pytest.approx(1 - 80 / (math.pi * 100), rel=0.03)


def test_equivalent_time_is_odd_and_follows_the_sign():
    chain = ChainGain(odd_step_gains(20.0), 20.0)
    assert chain.equivalent_ps(0.0) == 0.0
    assert chain.equivalent_ps(30.0) > 0 > chain.equivalent_ps(-30.0)
    assert chain.equivalent_ps(-30.0) == pytest.approx(-chain.equivalent_ps(30.0))
    assert chain.equivalent_ps(1e-3) == pytest.approx(20.0, abs=0.01)      # the odd step at w -> 0
    assert chain.equivalent_ps(2000.0) == pytest.approx(2000.0 * (1 + 20 / 1000))


def test_gain_falling_or_rising_with_width():
    rising = ChainGain([0.8, 0.8, 0.8, 0.8, 0.8, 1.6, 1.6, 1.6], 0.0)
    falling = ChainGain([1.6, 1.6, 1.6, 1.6, 1.6, 0.8, 0.8, 0.8], 0.0)
    assert rising.describing(100) < rising.describing(300)
    assert falling.describing(100) > falling.describing(300)
    assert rising.describing_range() == pytest.approx((rising.describing(100), rising.describing(300)))
    assert falling.describing_range() == pytest.approx((falling.describing(300), falling.describing(100)))


@pytest.mark.parametrize("key", [f"chain_gain_w{w}" for w in WIDTHS_PS] + ["chain_odd_step_ps"])
def test_missing_figure_fails(key):
    figures = synthetic_record()["figures"]
    del figures[key]
    with pytest.raises(KeyError, match=key):
        ChainGain.from_figures(figures)


@pytest.mark.parametrize("value", ["1.2", None, True, math.nan, math.inf, [1.0]])
def test_garbled_figure_fails(value):
    figures = synthetic_record()["figures"]
    figures["chain_gain_w50"] = value
    with pytest.raises(ValueError, match="chain_gain_w50"):
        ChainGain.from_figures(figures)


def test_old_train_figures_are_not_read():
    figures = {k: v for k, v in synthetic_record()["figures"].items() if not k.startswith("chain_")}
    figures.update({f"train_gain_p{w}": 1.0 for w in WIDTHS_PS})
    figures.update({f"train_gain_m{w}": 1.0 for w in WIDTHS_PS})
    with pytest.raises(KeyError):
        ChainGain.from_figures(figures)
    assert np.all(ChainGain.from_figures(synthetic_record(g=1.3)["figures"]).gains == 1.3)
