"""Checks of the noise model against closed forms."""
import numpy as np

from noise import (cycle_time_psd, edge_time_psd, flicker_corner, freq_to_phase_psd, held_step_time_var,
                   input_shaping, l_dbc, phase_to_time_psd, ring_phase_psd, rms_time, vco_shaping)

F = np.logspace(3, 9, 61)


def test_white_isf_is_leeson_slope():
    # constant k and white current noise: S_phi = k^2 W / (2 pi f)^2, -20 dB a decade
    k = np.full(24, 1e13)
    w = np.full(24, 1e-23)
    pw, pf = ring_phase_psd(k, w, np.zeros((24, len(F))), F)
    assert np.allclose(pw, 1e26 * 1e-23 / (2 * np.pi * F) ** 2)
    assert np.all(pf == 0)
    assert abs((l_dbc(pw[10]) - l_dbc(pw[20])) - 20) < 1e-9


def test_flicker_sees_only_the_mean_of_k():
    # a k with zero mean upconverts no flicker; a constant one upconverts it all
    th = np.arange(24) / 24
    fl = np.tile(1e-20 / F, (24, 1))
    _, pf0 = ring_phase_psd(np.sin(2 * np.pi * th), np.zeros(24), fl, F)
    _, pf1 = ring_phase_psd(np.ones(24), np.zeros(24), fl, F)
    assert np.all(pf0 < 1e-12 * pf1)
    assert np.allclose(pf1, 1e-20 / F / (2 * np.pi * F) ** 2)


def test_flicker_corner():
    w = 1.0 / F ** 2
    fl = 1e6 / F ** 3
    assert abs(flicker_corner(F, w, fl) / 1e6 - 1) < 0.02


def test_frequency_noise():
    # 1 Hz^2/Hz of frequency noise is 1/f^2 rad^2/Hz of phase
    assert np.allclose(freq_to_phase_psd(np.ones_like(F), F), 1 / F ** 2)


def test_vco_shaping_and_input_shaping():
    # the loop removes the VCO's noise at low offsets and passes the input's
    assert vco_shaping(np.array([1e3]), 0.3, 0.016)[0] < 1e-6
    assert abs(input_shaping(np.array([1e3]), 0.3, 0.016)[0] - 1) < 1e-3
    assert abs(vco_shaping(np.array([4e7]), 0.3, 0.016)[0] - 1) < 0.5


def test_edge_noise_through_h_integrates_to_its_variance():
    # white edge noise of 1 ps rms over the whole band, through |H|^2 with a 6.8 MHz loop:
    # the share inside 10 kHz to 50 MHz is below 1 ps and above the share of a 6.8 MHz brick wall
    s2 = 1e-24
    f = np.logspace(3, np.log10(5e7), 400)
    rms = rms_time(edge_time_psd(s2, f) * input_shaping(f, 0.3, 0.016), f)
    assert np.sqrt(2 * s2 * 10e-9 * 6.8e6) < rms < 1e-12


def test_rms_of_a_flat_spectrum():
    f = np.logspace(4, np.log10(5e7), 50)
    assert abs(rms_time(np.full_like(f, 1e-30), f) - np.sqrt(1e-30 * (5e7 - 1e4))) < 1e-18


def test_held_step_is_a_period_error():
    # 1 mV held 5 ns at 150 MHz/V on 800 MHz moves the edge 0.94 ps; its random walk falls at -20 dB a decade
    s = held_step_time_var(150e6, 800e6, 1e-6, 5e-9)
    assert abs(np.sqrt(s) - 0.9375e-12) < 1e-16
    sx = cycle_time_psd(s, F)
    assert np.allclose(sx[:-1] / sx[1:], (F[1:] / F[:-1]) ** 2)


def test_phase_to_time():
    assert np.isclose(phase_to_time_psd(np.array([(2 * np.pi * 1e9) ** 2]), 1e9)[0], 1.0)
