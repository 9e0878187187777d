import math

import pytest

from chain import ChainGain
from conftest import FixedTable
from loop import response
from plant import Plant
from rows import Worst, bandwidth_rows

CENTRE = response(0.30, 0.016)


def rows(curves, table=None, chain=None, others=()):
    out, failed = bandwidth_rows(Plant(curves), table or FixedTable(), chain, others)
    assert not failed
    return out


def test_design_centre_at_every_ratio(corner):
    out = rows(corner())
    assert out["gp_trim_min"] == pytest.approx(0.30, rel=1e-3) and out["gp_trim_max"] == pytest.approx(0.30, rel=1e-3)
    assert out["gi_trim_min"] == pytest.approx(0.016, rel=1e-3) and out["gi_trim_max"] == pytest.approx(0.016, rel=1e-3)
    assert out["bw_min_mhz"] == pytest.approx(CENTRE.bandwidth_mhz, rel=1e-3)
    assert out["bw_max_mhz"] == pytest.approx(CENTRE.bandwidth_mhz, rel=1e-3)
    assert out["peaking_max_db"] == pytest.approx(CENTRE.peaking_db, rel=1e-3)
    assert out["chain_df_min"] == pytest.approx(1.0, rel=1e-3)
    assert out["moved_n4"] == 18 and out["dt_cal_ns"] == pytest.approx(18.125)


def test_chain_gain_multiplies_gi(corner):
    out = rows(corner(g=2.0))
    two = response(0.30, 0.032)
    assert out["chain_gi_trim_max"] == pytest.approx(0.032, rel=1e-3)
    assert out["chain_bw_max_mhz"] == pytest.approx(two.bandwidth_mhz, rel=1e-3)
    assert out["chain_peaking_max_db"] == pytest.approx(two.peaking_db, rel=1e-3)
    assert out["chain_peaking_max_db"] > CENTRE.peaking_db + 0.5
    # the rows keep the held-UP gain
    assert out["gi_trim_max"] == pytest.approx(0.016, rel=1e-3)
    assert out["peaking_max_db"] == pytest.approx(CENTRE.peaking_db, rel=1e-3)


def test_odd_step_reads_at_the_smallest_amplitude(corner):
    s0 = 20.0
    out = rows(corner(gains=[1 + s0 / w for w in (5, 10, 20, 50, 100, 200, 500, 1000)], odd_step_ps=s0))
    high = 1 + 80 / (math.pi * 100)
    assert out["chain_df_max"] == pytest.approx(high, rel=0.02)
    assert out["chain_gi_trim_max"] == pytest.approx(0.016 * out["chain_df_max"], rel=1e-6)
    assert out["chain_bw_max_mhz"] == pytest.approx(response(0.30, 0.016 * out["chain_df_max"]).bandwidth_mhz, rel=1e-3)
    assert out["chain_bw_min_mhz"] == pytest.approx(response(0.30, 0.016 * out["chain_df_min"]).bandwidth_mhz, rel=1e-3)


@pytest.mark.parametrize("odd_ratio", [0, 4])
def test_worst_ratio_in_either_order(corner, odd_ratio):
    # one ratio at CPT 15 (Gp 0.60), one at RCT 0 (Gi 0.029): first or last in the sweep
    other = 4 - odd_ratio
    out = rows(corner(), FixedTable(cpt={odd_ratio: 15}, rct={other: 0}))
    fast = response(0.60, 0.016)
    peaky = response(0.30, 0.016 * 18.125 / 10.0)
    assert out["bw_max_mhz"] == pytest.approx(max(fast.bandwidth_mhz, peaky.bandwidth_mhz), rel=1e-3)
    assert out["bw_min_mhz"] == pytest.approx(CENTRE.bandwidth_mhz, rel=1e-3)
    assert out["peaking_max_db"] == pytest.approx(max(fast.peaking_db, peaky.peaking_db), rel=1e-3)
    assert out[f"cpt_n{odd_ratio + 4}"] == 15 and out[f"rct_n{other + 4}"] == 0


def test_taps_follow_the_measured_dt(corner):
    # calibration counts the cells FUP moves at this part's own dt: a slower chain moves fewer
    fast, slow = corner(), corner()
    slow.figures["dt_ns"] = 22.0
    assert rows(fast)["moved_n4"] > rows(slow)["moved_n4"]


def test_no_minus_3_db_point_fails_the_row(corner):
    # Gp 1.2 (CPT 15 with Icp(15) = 4 Icp(8)): |H| stays above -3 dB to half the reference
    c = corner()
    c.figures["icp_tap_max_ua"] = 800.0
    out = rows(c, FixedTable(cpt={2: 15}))
    assert out["bw_max_mhz"] == pytest.approx(50.0) and out["loop_uncrossed"] >= 1
    assert out["bw_max_mhz"] > 10.0


def test_unstable_loop_fails_both_rows(corner):
    c = corner()
    c.figures["icp_tap_max_ua"] = 1400.0      # Gp 2.1
    out = rows(c, FixedTable(cpt={3: 15}))
    assert out["loop_unstable"] == 2.0         # both slope extremes
    assert out["bw_max_mhz"] > 10.0 and out["peaking_max_db"] == math.inf


def test_missing_or_garbled_chain_gain_fails(corner):
    c = corner()
    del c.figures["chain_gain_w200"]
    with pytest.raises(KeyError, match="chain_gain_w200"):
        rows(c)
    c = corner()
    c.figures["chain_odd_step_ps"] = math.nan
    with pytest.raises(ValueError, match="chain_odd_step_ps"):
        rows(c)


def test_blends_between_corners(corner):
    # parts between a corner and one 10 % faster: the ring's speed alone moves neither Kp/f nor
    # Ko/f here, so every blend at fixed taps is the design centre
    out = rows(corner(), others=[corner(speed=1.1)])
    assert out["blend_bw_min_mhz"] == pytest.approx(CENTRE.bandwidth_mhz, rel=0.01)
    assert out["blend_bw_max_mhz"] == pytest.approx(CENTRE.bandwidth_mhz, rel=0.01)
    assert out["blend_failed"] == 0.0


def test_blends_see_a_drifting_bias(corner):
    # pump and chain currents 10 % apart over -40 to 125 C, either sign, taps frozen: at 125 C Gp
    # and Gi move by 10 % * 98 / 165 either way from the corner's 27 C
    c, fast = corner(), corner(speed=1.1)
    c.figures["bias_drift_pct"] = fast.figures["bias_drift_pct"] = 10.0
    out = rows(c, others=[fast])
    assert out["blend_gp_max"] == pytest.approx(0.30 * (1 + 0.1 * 98 / 165), rel=1e-3)
    assert out["blend_gp_min"] == pytest.approx(0.30 * (1 - 0.1 * 98 / 165), rel=1e-3)
    assert out["blend_gi_max"] == pytest.approx(0.016 * (1 + 0.1 * 98 / 165), rel=1e-3)
    assert out["blend_bw_min_mhz"] < CENTRE.bandwidth_mhz < out["blend_bw_max_mhz"]


@pytest.mark.parametrize("order", [(0.30, 0.60), (0.60, 0.30)])
def test_worst_in_either_order(order):
    w = Worst()
    for gp in order:
        w.add(gp, 0.016)
    fast, centre = response(0.60, 0.016), response(0.30, 0.016)
    assert (w.bw_min, w.bw_max) == pytest.approx((centre.bandwidth_mhz, fast.bandwidth_mhz), rel=1e-6)
    assert w.peaking == pytest.approx(max(fast.peaking_db, centre.peaking_db), rel=1e-6)
    assert (w.gp_min, w.gp_max) == (0.30, 0.60)


@pytest.mark.parametrize("slopes", [(0.8, 1.25), (1.25, 0.8)])
def test_dac_slope_extremes_in_either_order(corner, slopes):
    c = corner()
    c.figures["dac_slope_min"], c.figures["dac_slope_max"] = slopes
    out = rows(c)
    assert out["gi_trim_min"] == pytest.approx(0.016 * 0.8, rel=1e-3)
    assert out["gi_trim_max"] == pytest.approx(0.016 * 1.25, rel=1e-3)
    assert out["peaking_max_db"] == pytest.approx(response(0.30, 0.02).peaking_db, rel=1e-3)


def test_rows_do_not_read_the_corner_name(corner):
    a, b = rows(corner(name="tt")), rows(corner(name="ff_cold"))
    assert a == b
