import numpy as np
import pytest

from chain import WIDTHS_PS
from curves import NPOS, Curves

KO = 0.029                    # ln f a cell
CODE_F_MHZ = 330.0            # code 0 at cell 12; codes 1.38 apart
POSITIONS = np.arange(NPOS)


def synthetic_record(name="syn", speed=1.0, warm_share=0.0, g=1.0, odd_step_ps=0.0, gains=None):
    """A corner whose gains sit at the design centre at CPT = RCT = 8: Kp/f 0.15 /V, Icp/Cp 0.4 V/ns,
    T_hold 5 ns (Gp 0.30); Ko/f 0.029, dt 18.125 ns (Gi 0.016). The ring runs warm_share faster at
    125 C than at -40 C, linear in temperature."""
    rows = lambda t: [list(speed * CODE_F_MHZ * 1.38 ** k * np.exp(KO * (POSITIONS - 12))
                           * (1 + warm_share * (t - 27.0) / 165.0)) for k in range(4)]
    by_temp = {str(t): {"positions": list(range(0, NPOS, 4)), "f_mhz": [r[::4] for r in rows(t)]}
               for t in (-40.0, 27.0, 125.0)}
    figures = {"kp_mhz_per_v": 120.0, "f_op_mhz": 800.0, "prop_gain_v_per_ns": 0.4,
               "icp_tap_min_ua": 100.0, "icp_ua": 200.0, "icp_tap_max_ua": 400.0,
               "dt_tap_min_ns": 10.0, "dt_ns": 18.125, "dt_tap_max_ns": 30.0,
               "dac_slope_min": 1.0, "dac_slope_max": 1.0, "bias_drift_pct": 0.0, "inj_mv_per_cycle": 0.0,
               "chain_odd_step_ps": odd_step_ps}
    figures.update({f"chain_gain_w{w}": v for w, v in zip(WIDTHS_PS, gains or [g] * len(WIDTHS_PS))})
    return {"corner": name, "vdd": 1.8, "temp": 27.0, "figures": figures,
            "curves": {"f_mhz": rows(27.0), "by_temp": by_temp}}


class FixedTable:
    """Taps by ratio, whatever calibration and landing say."""

    cal_rct_slow = 12

    def __init__(self, cpt=None, rct=None):
        self.cpts, self.rcts = cpt or {}, rct or {}

    def cpt(self, ratio, slow, moved, band, pos):
        return self.cpts.get(ratio, 8)

    def rct(self, ratio, slow, moved, band, pos):
        return self.rcts.get(ratio, 8)


@pytest.fixture
def corner():
    return lambda **kw: Curves(synthetic_record(**kw))
