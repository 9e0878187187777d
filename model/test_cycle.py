import numpy as np
import pytest

from chain import ChainGain
from cycle import CycleModel, linear_errors, step_sequence
from loop import closed_loop


def test_step_sequence_shape():
    s = step_sequence(0.30, 0.016)
    assert len(s) == 80
    assert abs(s[0] + 300.0) < 1e-9          # the first REF edge that carries the step
    assert abs(s[40] - 300.0) < 20.0         # the way back starts from the first step's tail


def test_linear_errors_follow_h():
    # a sinusoidal reference phase: the error is (H - 1) times it, H from loop.closed_loop
    gp, gi, x = 0.30, 0.016, 0.02
    n = np.arange(4000)
    e = linear_errors(np.sin(2 * np.pi * x * n), gp, gi)[2000:]
    ref = np.exp(1j * 2 * np.pi * x * n[2000:])
    measured = 2 * np.mean(e * np.conj(ref))
    expected = (closed_loop(gp, gi, x) - 1) / 1j
    assert abs(measured - expected) < 0.01 * abs(expected)


def test_cycle_model_is_the_linear_loop_for_small_steps():
    # a straight ln f over the chain, unit pulse-train gain: Gp = kp Icp/Cp T_hold, Gi = ko T / dt
    pos = np.arange(25)
    ko = 0.029
    f = 400.0 * np.exp(ko * (pos - 12))
    kp = np.full(25, 0.15)
    m = CycleModel([f], [kp], 4, 0.4, 18.0, ChainGain.flat(1.0))
    x0 = m.rest(400.0)
    assert abs(x0[0] - 12.0) < 1e-9
    ref = np.zeros(130)
    ref[50:90] = 0.3
    e = m.run(ref, x0)[:, 0]
    got = (e[50:] - e[:50].mean()) * 1000.0
    want = step_sequence(0.15 * 0.4 * 5.0, ko * 10.0 / 18.0)
    assert np.max(np.abs(got - want)) < 0.01 * 300.0


def test_dead_zone_holds_the_chain():
    # no chain gain below 100 ps: a small step leaves the chain where it was
    pos = np.arange(25)
    f = 400.0 * np.exp(0.029 * (pos - 12))
    dead = ChainGain([0.0, 0.0, 0.0, 0.0, 1.0, 1.0, 1.0, 1.0], 0.0)
    m = CycleModel([f], [np.full(25, 0.15)], 4, 0.4, 18.0, dead)
    ref = np.zeros(60)
    ref[10:] = 0.05
    e, xs = m.run(ref, m.rest(400.0), keep_x=True)
    assert abs(xs[-1, 0] - 12.0) < 1e-9


def test_step_with_a_flat_chain_gain():
    assert np.allclose(step_sequence(0.30, 0.016, chain=ChainGain.flat(1.0)), step_sequence(0.30, 0.016))
    assert np.allclose(step_sequence(0.30, 0.016, chain=ChainGain.flat(2.0)), step_sequence(0.30, 0.032))
    assert not np.allclose(step_sequence(0.30, 0.016), step_sequence(0.30, 0.032), atol=5.0)


def test_step_with_an_odd_step():
    # a +200 ps step: the first cycle's DN of 200 ps is worth 200 + s0 to the chain, so the second
    # error is 200 Gp + Gi (200 + s0) - 200
    gp, gi, s0 = 0.30, 0.016, 20.0
    chain = ChainGain([1 + s0 / w for w in (5, 10, 20, 50, 100, 200, 500, 1000)], s0)
    seq = step_sequence(gp, gi, step_ps=200.0, chain=chain)
    assert seq[0] == pytest.approx(-200.0)
    assert seq[1] == pytest.approx(200 * gp + gi * (200 + s0) - 200, abs=1e-9)
    assert seq[1] > step_sequence(gp, gi, step_ps=200.0)[1]
