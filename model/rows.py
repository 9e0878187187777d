import math

from chain import AMPLITUDES_PS, ChainGain
from curves import blend
from logic import CAL_RCT, band_search, calibrate
from loop import response, stable
from plant import Plant
from trim import RATIOS

F_REF_MHZ = 100.0
BLEND_WEIGHTS = (0.25, 0.5, 0.75)       # of the way to another corner
CAL_TEMPS = (-40.0, 125.0)              # taps frozen from either extreme
BLEND_TEMPS = (-40.0, 27.0, 125.0)


def trimmed(plant, table, n, temp=None, scale=1.0, cal_temp=None):
    """Landing, calibration and taps at ratio N, as the logic picks them from the cells that FUP
    moves at this part's held-UP dt (calibrated at cal_temp, the corner's by default)."""
    land = band_search(plant, n, temp, scale)
    cal = calibrate(plant.dt_ns(CAL_RCT, cal_temp), plant.dt_ns(table.cal_rct_slow, cal_temp))
    cpt = table.cpt(n - 4, cal.slow, cal.moved, land.band, land.pos)
    rct = table.rct(n - 4, cal.slow, cal.moved, land.band, land.pos)
    return land, cal, cpt, rct


class Worst:
    """Bandwidth and peaking extremes over the loops seen. An unstable loop has no H(z): it counts
    as half the reference in bandwidth and infinite peaking, so both rows fail."""

    def __init__(self, points=20000):
        self.points = points
        self.bw_min, self.bw_max, self.peaking = math.inf, -math.inf, -math.inf
        self.gp_min, self.gp_max, self.gi_min, self.gi_max = math.inf, -math.inf, math.inf, -math.inf
        self.unstable, self.uncrossed = 0, 0

    def add(self, gp, gi):
        self.gp_min, self.gp_max = min(self.gp_min, gp), max(self.gp_max, gp)
        self.gi_min, self.gi_max = min(self.gi_min, gi), max(self.gi_max, gi)
        if not stable(gp, gi):
            self.unstable += 1
            self.bw_max, self.peaking = max(self.bw_max, F_REF_MHZ / 2), math.inf
            return
        r = response(gp, gi, F_REF_MHZ, self.points)
        self.uncrossed += not r.crossed
        self.bw_min, self.bw_max = min(self.bw_min, r.bandwidth_mhz), max(self.bw_max, r.bandwidth_mhz)
        self.peaking = max(self.peaking, r.peaking_db)


def chain_figures(chain):
    n = {a: chain.describing(a) for a in AMPLITUDES_PS}
    out = {f"chain_df_a{a}": v for a, v in n.items()}
    out["chain_df_min"], out["chain_df_max"] = min(n.values()), max(n.values())
    return out, sorted(set(n.values()))


def bandwidth_rows(plant, table, chain=None, others=()):
    """bw_min_mhz, bw_max_mhz, peaking_max_db over ratios 4 to 8 and both DAC slope extremes at the
    held-UP chain gain, and beside them chain_* with the chain's describing function over
    AMPLITUDES_PS; with others (the other corners' curves), the blended parts' figures."""
    chain = ChainGain.from_figures(plant.curves.figures) if chain is None else chain
    out, dfs = chain_figures(chain)
    out["dt_cal_ns"] = plant.dt_ns(CAL_RCT)
    # The rows keep the held-UP gain until the chain's odd step is repaired; with the measured g
    # the same sweep is printed beside them (chain_*), so a reader sees how far it is.
    held, worst = Worst(), Worst()
    failed = []
    for r in RATIOS:
        n = r + 4
        land, cal, cpt, rct = trimmed(plant, table, n)
        if land.fail or cal.fail:
            failed.append(f"N={n}: {'band search' if land.fail else 'calibration'} failed")
            continue
        gp = plant.gp(land.band, land.x, cpt)
        out.update({f"cpt_n{n}": cpt, f"rct_n{n}": rct, f"band_n{n}": land.band, f"pos_n{n}": land.x,
                    f"moved_n{n}": cal.moved, f"gp_n{n}": gp})
        for tag, slope in (("lo", plant.slope_min), ("hi", plant.slope_max)):
            gi = plant.gi(land.band, land.x, rct, slope)
            out[f"gi_{tag}_n{n}"] = gi
            held.add(gp, gi)
            for df in dfs:
                worst.add(gp, df * gi)
    out.update(bw_min_mhz=held.bw_min, bw_max_mhz=held.bw_max, peaking_max_db=held.peaking,
               gp_trim_min=held.gp_min, gp_trim_max=held.gp_max, gi_trim_min=held.gi_min,
               gi_trim_max=held.gi_max, loop_unstable=float(held.unstable),
               loop_uncrossed=float(held.uncrossed))
    out.update(chain_bw_min_mhz=worst.bw_min, chain_bw_max_mhz=worst.bw_max, chain_peaking_max_db=worst.peaking,
               chain_gi_trim_min=worst.gi_min, chain_gi_trim_max=worst.gi_max,
               chain_loop_unstable=float(worst.unstable))
    if others:
        out.update(blend_figures(plant.curves, table, others, chain))
    return out, failed


def blend_figures(curves, table, others, chain):
    """C1: parts between this corner and each other one, calibrated at either temperature extreme
    with their taps then frozen, at every temperature; bias drift either way. Figures, not rows."""
    _, dfs = chain_figures(chain)
    worst = Worst(points=4000)
    failed = 0
    for other in others:
        for w in BLEND_WEIGHTS:
            part = blend(curves, other, w)
            for drift in (+1.0, -1.0):
                plant = Plant(part, drift_sign=drift)
                for cal_temp in CAL_TEMPS:
                    for r in RATIOS:
                        n = r + 4
                        land, cal, cpt, rct = trimmed(plant, table, n, cal_temp, cal_temp=cal_temp)
                        if land.fail or cal.fail:
                            failed += 1
                            continue
                        for temp in BLEND_TEMPS:
                            x = plant.landing(land.band, n * 100.0, temp)
                            gp = plant.gp(land.band, x, cpt, temp)
                            for slope in (plant.slope_min, plant.slope_max):
                                gi = plant.gi(land.band, x, rct, slope, temp)
                                for df in dfs:
                                    worst.add(gp, df * gi)
    return {"blend_bw_min_mhz": worst.bw_min, "blend_bw_max_mhz": worst.bw_max,
            "blend_peaking_max_db": worst.peaking, "blend_gp_min": worst.gp_min, "blend_gp_max": worst.gp_max,
            "blend_gi_min": worst.gi_min, "blend_gi_max": worst.gi_max,
            "blend_unstable": float(worst.unstable), "blend_failed": float(failed)}
