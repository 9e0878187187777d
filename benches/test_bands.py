import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bands  # noqa: E402

CELLS = (6, 18)
WIN = [(100.0, 210.0), (200.0, 400.0), (410.0, 800.0), (700.0, 1400.0)]


def freqs_of(win, low=5.5, high=18.5, middle=None):
    """{code: {position: MHz}} with the window's ends at low and high, and the middle half's."""
    out = {}
    for code, (bottom, top) in enumerate(win):
        out[code] = {low: bottom, high: top}
        if middle is not None:
            out[code].update({5.5: middle[code][0], 18.5: middle[code][1]})
    return out


def curve(f_at_12, step=0.029):
    return [f_at_12 * math.exp(step * (p - 12)) for p in range(25)]


# WINDOWS AND OVERLAPS
def test_overlaps_known_answer():
    got = bands.overlaps(WIN)
    assert got == pytest.approx([5.0, -100 * 10 / 410, 100 * 100 / 700])
    assert got[1] < 0                                   # a gap reads negative


def test_windows_take_the_landing_cells_edges():
    assert bands.edges((6, 18)) == (5.5, 18.5)
    assert bands.edges((4, 20)) == (3.5, 20.5)
    wide = freqs_of(WIN, 3.5, 20.5, middle=[(b * 1.1, t * 0.9) for b, t in WIN])
    assert bands.windows(wide, (4, 20)) == WIN
    assert bands.windows(wide, (6, 18))[0] == pytest.approx((110.0, 189.0))


def test_positions_simulated():
    assert bands.positions(CELLS, False) == [5.5, 18.5]
    assert bands.positions((4, 20), False) == [3.5, 5.5, 18.5, 20.5]
    assert bands.positions(CELLS, True) == sorted(set(range(25)) | {5.5, 18.5})


def test_garbled_windows_raise():
    with pytest.raises(bands.BandsError):
        bands.windows({k: v for k, v in freqs_of(WIN).items() if k != 2}, CELLS)    # a code missing
    short = freqs_of(WIN)
    del short[1][18.5]
    with pytest.raises(bands.BandsError):
        bands.windows(short, CELLS)                                                  # an edge missing
    with pytest.raises(bands.BandsError):
        bands.windows(freqs_of([WIN[0], (400.0, 200.0), WIN[2], WIN[3]]), CELLS)   # falls
    with pytest.raises(bands.BandsError):
        bands.windows(freqs_of([WIN[0], (200.0, math.nan), WIN[2], WIN[3]]), CELLS)
    with pytest.raises(bands.BandsError):
        bands.overlaps(WIN[:1])
    for cells in ((18, 6), (0, 18), (6, 24), (6.0, 18)):
        with pytest.raises(bands.BandsError):
            bands.edges(cells)


# LANDING MISSES
def test_misses_known_answer():
    win = [(250.0, 420.0), (400.0, 498.0), (505.0, 700.0), (690.0, 900.0)]
    assert bands.misses(win) == [5]                                    # the gap at 498 to 505
    assert bands.misses(list(reversed(win))) == [5]
    assert bands.misses([(395.0, 420.0)] + win[1:]) == [4, 5]          # below the lowest bottom
    assert bands.misses(win[:3] + [(690.0, 810.0)]) == [5, 8]          # above the highest top


def test_misses_hold_the_dither_margin():
    def gap(lo, hi):
        return bands.misses([(250.0, 420.0), (400.0, lo), (hi, 700.0), (690.0, 900.0)])
    assert gap(511.0, 515.0) == []                  # above 500 x 1.02
    assert gap(489.0, 490.0) == []                  # below 500 / 1.02
    assert gap(509.0, 511.0) == [5]
    assert gap(490.0, 490.5) == [5]
    assert gap(586.0, 588.0) == []                  # ratio 6's band starts at 588.2


# FIGURES OVER CONDITIONS
def test_figures_pick_the_worst_condition_in_either_order():
    good = freqs_of([(250.0, 420.0), (400.0, 560.0), (540.0, 760.0), (740.0, 900.0)])
    bad = freqs_of([(250.0, 420.0), (400.0, 498.0), (505.0, 700.0), (690.0, 900.0)])
    for order in ((("a", good), ("b", bad)), (("b", bad), ("a", good))):
        out = bands.figures(dict(order), CELLS)
        assert out["overlap_min_pct"] == pytest.approx(100 * (498 - 505) / 505)
        assert out["middle_overlap_min_pct"] == pytest.approx(out["overlap_min_pct"])
        assert out["land_miss"] == 1
    assert bands.figures({"a": bad, "b": bad}, CELLS)["land_miss"] == 2


def test_figures_pick_the_worst_pair_in_either_place():
    first = freqs_of([(250.0, 404.0), (400.0, 560.0), (540.0, 760.0), (740.0, 900.0)])
    last = freqs_of([(250.0, 420.0), (400.0, 560.0), (540.0, 760.0), (752.0, 900.0)])
    assert bands.figures({"x": first}, CELLS)["overlap_min_pct"] == pytest.approx(1.0)
    assert bands.figures({"x": last}, CELLS)["overlap_min_pct"] == pytest.approx(100 * 8 / 752)


def test_middle_overlap_reads_cells_6_to_18():
    wide = freqs_of(WIN, 3.5, 20.5, middle=[(100.0, 190.0), (200.0, 380.0), (420.0, 760.0), (800.0, 1300.0)])
    out = bands.figures({"x": wide}, (4, 20))
    assert out["overlap_min_pct"] == pytest.approx(-100 * 10 / 410)
    assert out["middle_overlap_min_pct"] == pytest.approx(100 * (380 - 420) / 420)


def test_figures_refuse_no_condition():
    with pytest.raises(bands.BandsError):
        bands.figures({}, CELLS)


# CONDITIONS
def test_conditions_of_each_process():
    tt = bands.conditions(dict(name="tt", process="tt", temp=27.0, vdd=1.8))
    assert tt == [("tt", 27.0, 1.8)]
    ss = bands.conditions(dict(name="ss_hot", process="ss", temp=125.0, vdd=1.71))
    assert ss[0] == ("ss_hot", 125.0, 1.71) and ss[-1] == ("case", 125.0, 1.76)
    assert len(ss) == 7 and len({(t, v) for _, t, v in ss}) == 7
    ff = bands.conditions(dict(name="ff_cold", process="ff", temp=-40.0, vdd=1.89))
    assert ff[0] == ("ff_cold", -40.0, 1.89) and len(ff) == 6
    assert {(t, v) for _, t, v in ff} == {(t, v) for t in (-40.0, 125.0) for v in (1.71, 1.80, 1.89)}


# THE CASE
def test_case_lands_on_the_nearer_code_between_codes():
    # ratio 5: code 1 reads 20 (up), code 2 reads 5 with code 1 read: code 2 is nearer cell 12
    one, two = curve(500 * math.exp(-0.029 * 7.7)), curve(500 * math.exp(0.029 * 7.0))
    out = bands.case_figures({1: one, 2: two})
    assert out["case_fail"] == 0 and out["case_band"] == 2
    assert out["case_cell"] == pytest.approx(5.0, abs=0.01)


def test_case_fails_between_codes_read_outside_the_keep_window():
    # code 1 reads 22, code 2 reads 2: the nearer read lies outside cells 4 to 20
    one, two = curve(500 * math.exp(-0.029 * 10.2)), curve(500 * math.exp(0.029 * 10.4))
    out = bands.case_figures({1: one, 2: two})
    assert out["case_fail"] == 1 and out["case_band"] == 2


def test_case_lands_where_a_code_reads_the_middle():
    out = bands.case_figures({1: curve(500 * math.exp(-0.029 * 2.0)), 2: curve(700.0)})
    assert out == {"case_fail": 0, "case_band": 1, "case_cell": pytest.approx(14.0, abs=0.01)}


def test_case_refuses_an_unmeasured_code_or_a_garbled_curve():
    with pytest.raises(bands.BandsError):           # code 2 reads 21: the search asks for code 3
        bands.case_figures({1: curve(300.0), 2: curve(380.0)})
    with pytest.raises(bands.BandsError):
        bands.case_figures({1: curve(450.0)[:24], 2: curve(620.0)})
    with pytest.raises(bands.BandsError):
        bands.case_figures({1: list(reversed(curve(450.0))), 2: curve(620.0)})
    with pytest.raises(bands.BandsError):
        bands.case_figures({})


# THE RUN'S OWN CONDITIONS
def test_check_run_reads_supplies_and_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deck = "* d\nVDDA vdda 0 1.76\nVDDD vddd 0 1.76\nVDDB vddb 0 1.76\n"
    (tmp_path / "d.sp").write_text(deck)
    (tmp_path / "d.log").write_text("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" * 2)
    bands.check_run("d", 125.0, 1.76)
    with pytest.raises(bands.BandsError):
        bands.check_run("d", 27.0, 1.76)
    with pytest.raises(bands.BandsError):
        bands.check_run("d", 125.0, 1.71)
    (tmp_path / "d.log").write_text("Doing analysis at TEMP = 125.0\nDoing analysis at TEMP = 27.0\n")
    with pytest.raises(bands.BandsError):
        bands.check_run("d", 125.0, 1.76)           # the header's .temp won once
    (tmp_path / "d.log").write_text("no analysis\n")
    with pytest.raises(bands.BandsError):
        bands.check_run("d", 125.0, 1.76)
    (tmp_path / "d.sp").write_text(deck.replace("VDDB vddb 0 1.76\n", ""))
    with pytest.raises(bands.BandsError):
        bands.check_run("d", 125.0, 1.76)
