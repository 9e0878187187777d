"""Sielto's cycle model: the loop one reference cycle at a time (architecture, Loop equations and budget).

Edge n of REF comes at t_REF[n]; feedback's edge n at t_FB[n]; the phase error is
e[n] = t_FB[n] - t_REF[n] (positive: feedback late, so UP). In the linear loop

    s[n]       = s[n-1] + Gi * e[n]                      chain: every later period shorter
    t_FB[n+1]  = t_FB[n] + T - Gp * e[n] - s[n]          PROP pulse held for T_hold, then the chain

which is L(z) = (Gp + Gi/(1 - z^-1)) * z^-1/(1 - z^-1). The full model (CycleModel) replaces Gp and
Gi by the circuit: the PFD's overlap, Icp*dT/Cp held for T_hold on the VCO's curve f(code, pos,
PROP, T), and the chain's position moved by the net UP time over the pulse-train dt, each cell
with its own measured step and the DAC's local slope inside the cell.
"""
import numpy as np

T_REF_PS = 10000.0   # 100 MHz reference


def linear_errors(t_ref_ps, gp, gi):
    """Phase errors e[n] (ps) of the linear loop for reference edge deviations t_ref_ps[n] (ps, from
    the nominal n*T), starting in lock (t_FB = t_REF = 0, chain at rest)."""
    t_ref = np.asarray(t_ref_ps, dtype=float)
    e = np.empty(len(t_ref))
    t_fb, s = 0.0, 0.0
    for n in range(len(t_ref)):
        e[n] = t_fb - t_ref[n]
        s += gi * e[n]
        t_fb += -gp * e[n] - s
    return e


def step_sequence(gp, gi, step_ps=300.0, n_steady=50, n_between=40, n_after=40):
    """The specification's phase-step response as the model gives it: the phase-error deviations (ps)
    from the mean of the n_steady cycles before the first step, for the n_between cycles after the
    +step_ps step and the n_after cycles after the -step_ps step (80 values by default).

    A +step_ps step moves REF's edges step_ps later, from edge n_steady on; the -step_ps step moves
    them back, from edge n_steady + n_between on. The first judged cycle of each step is the first
    REF edge that carries it, so the sequence starts at -step_ps. The loop is linear: a bench that
    reads the step the other way round compares against the negated sequence."""
    ref = np.zeros(n_steady + n_between + n_after)
    ref[n_steady:n_steady + n_between] = step_ps
    e = linear_errors(ref, gp, gi)
    return e[n_steady:] - e[:n_steady].mean()
