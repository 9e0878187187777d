import math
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


def free_ring_only(tmp_path, loop):
    zero = np.zeros_like(F)
    op = dict(f0=F0, kp=170e6, ko=17e6, a=1e8, b=1e8, k_dc=np.full(4, 1e12), code=2, x=14.6)
    sens = dict(k=np.full((4, jitter.NPH), 1e12), floor=1e-15, shift_max=1e-13)
    ring = (F, A / F ** 2, zero, None)
    bias = (F, {"ring_bias": zero, "prop_path": zero}, None)
    pm = dict(gain=0.5, t_ov=160e-12, f=F, s_prop=zero, s_i=0.0, icp=2e-4, cp=4e-13)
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
