import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngs  # noqa: E402
import preset  # noqa: E402

VDD = 1.8


def chain(t, counts):
    """A vectors for a count that steps through `counts` at the times t (one count a sample)."""
    return [np.where(np.asarray(counts) > k, VDD, 0.0) for k in range(preset.N)]


def test_count_known_answer():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    a = chain(t, [24, 20, 7, 2])
    assert preset.count_at(t, a, 0.0, VDD) == 24
    assert preset.count_at(t, a, 3e-9, VDD) == 2
    a[5][:] = 0.49 * VDD                                 # just below VDD/2 reads empty
    assert preset.count_at(t, a, 0.0, VDD) == 23


def test_count_refuses_missing_or_garbled_input():
    t = np.array([0.0, 1e-9])
    with pytest.raises(ngs.BenchError):
        preset.count_at(t, chain(t, [3, 3])[:-1], 0.0, VDD)         # a vector missing
    with pytest.raises(ngs.BenchError):
        preset.count_at(t, chain(t, [3, 3]), 2e-9, VDD)             # after the run
    a = chain(t, [3, 3])
    a[0][0] = np.nan
    with pytest.raises(ngs.BenchError):
        preset.count_at(t, a, 0.0, VDD)


def test_settle_time():
    t = np.arange(6) * 1e-9
    a = chain(t, [24, 24, 12, 2, 2, 2])
    assert preset.settle_time(t, a, 2, VDD, 0.0) == pytest.approx(3e-9)
    assert preset.settle_time(t, chain(t, [24, 2, 2, 2, 2, 3]), 2, VDD, 0.0) is None   # leaves again
    assert preset.settle_time(t, chain(t, [2] * 6), 2, VDD, 0.0) == 0.0


def test_miss_is_the_worst_case_in_either_order():
    one = {("full_cal", "tt"): (23, 2, None, 0.8, 0.9), ("cal_high", "tt"): (18, 18, 5e-9, 0.4, 1.4)}
    two = dict(reversed(list(one.items())))
    assert preset.figures(one)["preset_miss_cells"] == 21
    assert preset.figures(two)["preset_miss_cells"] == 21
    assert "preset_full_cal_tt_settle_ns" not in preset.figures(one)
    assert preset.figures(one)["preset_cal_high_tt_settle_ns"] == pytest.approx(5.0)
    with pytest.raises(ngs.BenchError):
        preset.figures({})


def test_cases_follow_the_logic():
    assert preset.CASES["full_cal"] == (24, 2)
    assert preset.CASES["cal_high"] == (2, 20)
    assert preset.CASES["full_low"][1] == 4
    assert [n for n, _, _ in preset.conditions(dict(name="ff_cold", process="ff", temp=-40.0, vdd=1.89))] == \
        ["ff_cold", "ff_hot_low"]
