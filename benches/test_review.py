import json

import pytest

import ngs
import review


def gains(g20, g200, g1000, step):
    return {"chain_gain_w20": g20, "chain_gain_w200": g200, "chain_gain_w1000": g1000, "chain_odd_step_ps": step}


def test_trains_worst_in_both_orders():
    a, b = gains(1.1, 0.9, 0.95, 12.0), gains(1.3, 0.8, 0.99, -30.0)
    for order in ({1.3: a, 6.3: b}, {1.3: b, 6.3: a}):
        f = review.train_figures(order)
        assert f["chain_gain_min"] == 0.8 and f["chain_gain_max"] == 1.3
        assert f["chain_odd_step_max_ps"] == -30.0
    assert f["chain_gain_w200_p6"] == (0.8 if order[6.3] is b else 0.9)
    with pytest.raises(ngs.BenchError):
        review.train_figures({1.3: gains(1.0, float("nan"), 1.0, 0.0)})
    with pytest.raises(KeyError):
        review.train_figures({1.3: {"chain_gain_w20": 1.0}})


def test_offset_known_answer_both_orders():
    for rates in ([0.002, -0.001], [-0.001, 0.002]):
        f = review.offset_figures(rates, 5e-3, 2e-3, 18.0, 1.0)
        assert f["chain_offset_min_ps"] == pytest.approx(-36.0) and f["chain_offset_max_ps"] == pytest.approx(18.0)
        assert f["inj_stop_mv_per_cycle"] == pytest.approx(2.0) and f["vbf_kick_mv"] == pytest.approx(5.0)
    for bad in (([], 18.0), ([0.001, float("nan")], 18.0), ([0.001], 0.0)):
        with pytest.raises(ngs.BenchError):
            review.offset_figures(bad[0], 0.0, 0.0, bad[1], 1.0)


def test_table_fails_on_a_missing_or_failed_corner(tmp_path, capsys):
    good = tmp_path / "tt.json"
    good.write_text(json.dumps({"corner": "tt", "failed": [], "figures": {"dt_ns": 18.0}, "cpu_s": {"a": 10.0}}))
    review.table([str(good)])
    assert "| `dt_ns` | 18 |" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        review.table([str(good), str(tmp_path / "ss_hot.json")])
    bad = tmp_path / "ff.json"
    bad.write_text(json.dumps({"corner": "ff_cold", "failed": ["div"], "figures": {}, "cpu_s": {}}))
    with pytest.raises(SystemExit):
        review.table([str(good), str(bad)])
    garbled = tmp_path / "g.json"
    garbled.write_text("{not json")
    with pytest.raises(SystemExit):
        review.table([str(garbled)])
