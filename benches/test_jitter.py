import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import jitter  # noqa: E402
import ngs  # noqa: E402


def ratio8(gp=0.507716, gi=0.0113648, cpt=5, rct=8):
    """The gains bench's figures of ratio 8 as it prints them."""
    return {"band_n8": 3, "pos_n8": 6.65962, "cpt_n8": cpt, "rct_n8": rct, "kp_n8_mhz_per_v": 171.718,
            "ko_n8_mhz": 17.0327, "icp_n8_ua": 159.808, "prop_n8_v_per_ns": 0.473068, "dt_n8_ns": 18.7977,
            "gp_n8": gp, "gi_n8": gi, "bw_n8_mhz": 12.457, "peaking_n8_db": 0.316157,
            "gp_n4": 0.347807, "dt_cal_ns": 18.7977}


# SHAPING FROM THE GAINS BENCH
def test_shaping_takes_ratio_8_unchanged():
    loop = jitter.shaping(ratio8())
    assert loop["gp_n8"] == 0.507716 and loop["gi_n8"] == 0.0113648
    assert (loop["cpt_n8"], loop["rct_n8"]) == (5, 8)
    assert "gp_n4" not in loop and "dt_cal_ns" not in loop


@pytest.mark.parametrize("name", ["gp_n8", "gi_n8", "cpt_n8", "rct_n8", "bw_n8_mhz"])
def test_shaping_fails_on_a_missing_figure(name):
    figures = ratio8()
    del figures[name]
    with pytest.raises(ngs.BenchError, match=name):
        jitter.shaping(figures)


def test_shaping_fails_on_a_garbled_figure():
    for bad in (float("nan"), None, "0.5"):
        figures = ratio8()
        figures["gi_n8"] = bad
        with pytest.raises(ngs.BenchError):
            jitter.shaping(figures)


def test_shaping_fails_on_an_unstable_loop():
    with pytest.raises(ngs.BenchError):
        jitter.shaping(ratio8(gp=2.5))


# THE ESTIMATE AT THOSE GAINS
F = np.logspace(3, 10, 71)                 # the .noise grid, dec 10 1e3 1e10
F0 = 800e6
A = 2e3                                    # white S_phi = A / f^2: L(1 MHz) -90 dBc/Hz


def free_ring_only(tmp_path, loop, op_at={}, pm_at={}):
    zero = np.zeros_like(F)
    op = {**dict(f0=F0, kp=170e6, ko=17e6, a=1e8, b=1e8, k_dc=np.full(4, 1e12), code=3, x=6.65962), **op_at}
    sens = dict(k=np.full((4, jitter.NPH), 1e12), floor=1e-15, shift_max=1e-13)
    ring = (F, A / F ** 2, zero, None)
    bias = (F, {"ring_bias": zero, "prop_path": zero}, None)
    pm = {**dict(cpt=5, gain=0.5, t_ov=160e-12, f=F, s_prop=zero, s_i=0.0, icp=2e-4, cp=4e-13), **pm_at}
    fp = dict(var_dn=0.0, var_up=0.0)
    with np.errstate(divide="ignore"):
        return jitter.estimate({"name": "tt"}, op, sens, ring, bias, pm, loop, fp, tmp_path / "pn.png")


def ring_rms_ps(gp, gi):
    """The ring's white phase noise through 1 - H = 1 / (1 + L), 10 kHz to 50 MHz, in ps."""
    f = np.logspace(4, math.log10(50e6), 20001)
    zi = np.exp(-2j * np.pi * f * 10e-9)
    open_loop = (gp + gi / (1 - zi)) * zi / (1 - zi)
    s_x = A / f ** 2 / (2 * np.pi * F0) ** 2 * np.abs(1 / (1 + open_loop)) ** 2
    return math.sqrt(np.sum((s_x[1:] + s_x[:-1]) / 2 * np.diff(f))) * 1e12


def test_estimate_shapes_with_the_product_taps(tmp_path):
    loop = jitter.shaping(ratio8())
    out = free_ring_only(tmp_path, loop)
    assert (out["gp"], out["gi"], out["cpt_n8"], out["rct_n8"]) == (0.507716, 0.0113648, 5, 8)
    assert out["bw_mhz"] == 12.457 and out["peaking_db"] == 0.316157
    assert out["rms_ps"] == pytest.approx(ring_rms_ps(0.507716, 0.0113648), rel=0.02)
    assert (tmp_path / "pn.png").stat().st_size > 0


def test_estimate_follows_gp_and_gi_not_swapped(tmp_path):
    fixture = free_ring_only(tmp_path, jitter.shaping(ratio8(gp=0.371, gi=0.0159)))
    product = free_ring_only(tmp_path, jitter.shaping(ratio8()))
    assert fixture["rms_ps"] == pytest.approx(ring_rms_ps(0.371, 0.0159), rel=0.02)
    assert product["rms_ps"] < fixture["rms_ps"]          # a wider loop leaves less of the ring
    assert abs(ring_rms_ps(0.0159, 0.371) - fixture["rms_ps"]) > 0.2 * fixture["rms_ps"]


@pytest.mark.parametrize("op_at, pm_at", [({"code": 2, "x": 16.2579}, {}), ({"x": 7.65962}, {}), ({}, {"cpt": 8})])
def test_estimate_fails_on_sources_off_the_product(tmp_path, op_at, pm_at):
    with pytest.raises(ngs.BenchError, match="sources at"):
        free_ring_only(tmp_path, jitter.shaping(ratio8()), op_at, pm_at)


# THE LANDING OF RATIO 8
VDD = 1.8
LO, HI = 0.22 * VDD, 0.78 * VDD            # the chain's rails


def test_landing_from_the_gains_figures():
    assert jitter.landing(jitter.shaping(ratio8())) == (3, 6.65962)
    for band, pos in ((4, 6.6), (3, 24.5), (3, -0.1), (2.5, 6.6)):
        figures = ratio8()
        figures["band_n8"], figures["pos_n8"] = band, pos
        with pytest.raises(ngs.BenchError):
            jitter.landing(figures)


@pytest.fixture
def bare_preamble(monkeypatch):
    for module in (jitter.ngs, jitter.meas_pump.ngs):        # the pump bench's own import of ngs too
        monkeypatch.setattr(module, "preamble", lambda levels=(), temp=None: "* preamble")


def alters(deck, name):
    return [float(v) for v in re.findall(rf"alter {name} dc=([-+.\deE]+)", deck)]


def test_vco_deck_holds_b_on_the_chain_rails(bare_preamble):
    x = 6.65962                             # active pair: cells 6 and 7, 0.15962 of the way
    deck = jitter.vco_sweep_deck({"vdd": VDD}, 3, [(x, VDD / 2, {})], "t", 800e6)
    b = [alters(deck, f"VB{k}")[0] for k in range(24)]
    phi = x + 0.5 - 7
    assert b[:6] == pytest.approx([LO] * 6, abs=1e-5)
    assert b[6] == pytest.approx(VDD / 2 - (VDD / 2 - LO) * phi, abs=1e-5)
    assert b[7] == pytest.approx(HI - (HI - VDD / 2) * phi, abs=1e-5)
    assert b[8:] == pytest.approx([HI] * 16, abs=1e-5)
    assert "VBAND0 band0 0 1.8" in deck and "VBAND1 band1 0 1.8" in deck
    # each position: (24 HI - sum B) / (HI - LO) cells of charge
    assert (24 * HI - sum(b)) / (HI - LO) == pytest.approx(x, abs=1e-4)


def test_vco_deck_code_bits_not_swapped(bare_preamble):
    one = jitter.vco_sweep_deck({"vdd": VDD}, 1, [(6.0, VDD / 2, {})], "t", 800e6)
    two = jitter.vco_sweep_deck({"vdd": VDD}, 2, [(6.0, VDD / 2, {})], "t", 800e6)
    assert "VBAND0 band0 0 1.8" in one and "VBAND1 band1 0 0" in one
    assert "VBAND0 band0 0 0" in two and "VBAND1 band1 0 1.8" in two


def plant(x0=6.65962, kp=171.7e6, ko=17.0e6, a=-2.3e9, b=5.5e9, kk=(1e9, -2e9, 3e9, -4e9)):
    """(f, VCP, VCN) at a vco_op point of a linear plant: 800 MHz at x0, VCP and VCN moved by
    their own currents (VCP's also moves VCN), each kicked node's current moving f."""
    def point(x, prop, inj):
        ip, i_n = inj.get("IINJP", 0.0), inj.get("IINJN", 0.0)
        vcp = 0.8 + 1e4 * ip
        vcn = 0.6 + 5e3 * i_n + 2e3 * ip
        f = 800e6 + ko * (x - x0) + kp * (prop - VDD / 2) + a * (vcp - 0.8) + b * (vcn - 0.6)
        f += sum(k * inj.get(f"IINJK{j}", 0.0) for j, k in enumerate(kk))
        return f, vcp, vcn
    return point


def test_op_figures_known_answer():
    x = 6.65962
    point = plant()
    op = jitter.op_figures(3, x, [point(*p) for p in jitter.op_points(x, VDD)])
    assert (op["code"], op["x"], op["f0"]) == (3, x, 800e6)
    assert op["kp"] == pytest.approx(171.7e6, rel=1e-9)
    assert op["ko"] == pytest.approx(17.0e6, rel=1e-9)
    assert op["a"] == pytest.approx(-2.3e9, rel=1e-6) and op["b"] == pytest.approx(5.5e9, rel=1e-6)
    assert op["k_dc"] == pytest.approx(2 * np.pi * np.array([1e9, -2e9, 3e9, -4e9]), rel=1e-6)


def test_op_figures_sign_of_kp_and_ko():
    x = 6.65962
    op = jitter.op_figures(3, x, [plant(kp=-171.7e6, ko=-17e6)(*p) for p in jitter.op_points(x, VDD)])
    assert op["kp"] == pytest.approx(-171.7e6) and op["ko"] == pytest.approx(-17e6)


def test_op_figures_refuse_a_landing_off_800_mhz():
    x = 6.65962
    pts = [plant()(*p) for p in jitter.op_points(x, VDD)]
    jitter.op_figures(3, x, [(f * 1.019, vp, vn) for f, vp, vn in pts])
    for scale in (1.021, 0.979):
        with pytest.raises(ngs.BenchError, match="800 MHz"):
            jitter.op_figures(3, x, [(f * scale, vp, vn) for f, vp, vn in pts])


# THE PUMP AT THE CHOSEN CPT
def taps_in(deck):
    return [re.search(rf"^V{b} c{b} 0 (\S+)$", deck, re.M).group(1) for b in range(4)]


@pytest.mark.parametrize("cpt, bits", [(5, ["1.8", "0", "1.8", "0"]), (10, ["0", "1.8", "0", "1.8"]),
                                       (8, ["0", "0", "0", "1.8"])])
def test_pump_decks_at_the_chosen_tap(bare_preamble, cpt, bits):
    tran, dts, reset, on = jitter.pump_decks(VDD, cpt)
    for deck in (tran, reset, on):
        assert taps_in(deck) == bits
        assert "XB en vbn vbp vrn vrp vdda 0 bias" in deck and "IBN" not in deck   # VBN from the bias leaf
    assert tran.count(".options klu") == 1 and ".options klu" not in reset + on   # KLU breaks .noise
    assert list(dts[2:-2]) == list(jitter.DTS_PUMP_NS)


def test_pump_decks_fail_on_a_changed_pump_deck(bare_preamble, monkeypatch):
    deck, dts = jitter.meas_pump._deck_pump_tran(VDD, jitter.DTS_PUMP_NS)
    for old, new in (("V3 c3 0 {vdd}", "V3 c3 0 0"), (jitter.meas_pump._vbn_fixture(), "")):
        monkeypatch.setattr(jitter.meas_pump, "_deck_pump_tran", lambda vdd, d, t=deck.replace(old, new): (t, dts))
        with pytest.raises(ngs.BenchError, match="pump_tran"):
            jitter.pump_decks(VDD, 5)
    with pytest.raises(ngs.BenchError, match="CPT 16"):
        jitter.tap_lines(16, VDD)
