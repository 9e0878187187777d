"""Checks of the cycle model against the loop's equations (architecture, Loop equations and budget)."""
import numpy as np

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
    one = lambda e: np.ones_like(e)
    m = CycleModel([f], [kp], 4, 0.4, 18.0, one, one)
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
    dead = lambda e: np.where(np.abs(e) < 100.0, 0.0, 1.0)
    m = CycleModel([f], [np.full(25, 0.15)], 4, 0.4, 18.0, dead, dead)
    ref = np.zeros(60)
    ref[10:] = 0.05
    e, xs = m.run(ref, m.rest(400.0), keep_x=True)
    assert abs(xs[-1, 0] - 12.0) < 1e-9
