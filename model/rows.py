"""The model's rows at one corner: bandwidth and peaking after trim, and the temperature ramp.

Bandwidth and peaking (specification, How the rows are read): at each ratio 4 to 8 the band search
lands f = N x 100 MHz, calibration counts the cells moved, the committed tap table gives CPT and
RCT, and H(z) is taken with Gp at the landing and Gi at both ends of the DAC's local slope, with
the held-UP dt that calibration measures. As a diagnostic, bw_train_min_mhz and bw_train_max_mhz
also take the chain's pulse-train dt at its extremes (dt_train_ratio_min/max of the chain bench).
"""
import math

from logic import CAL_RCT, band_search, calibrate
from loop import response, stable
from trim import RATIOS


def trimmed(plant, table, n, temp=None, scale=1.0, cal_temp=None):
    """Landing, calibration and taps at ratio N (calibrated at cal_temp, the corner's by default)."""
    land = band_search(plant, n, temp, scale)
    cal = calibrate(plant.dt_ns(CAL_RCT, cal_temp), plant.dt_ns(table.cal_rct_slow, cal_temp))
    cpt = table.cpt(n - 4, cal.slow, cal.moved, land.band, land.pos)
    rct = table.rct(n - 4, cal.slow, cal.moved, land.band, land.pos)
    return land, cal, cpt, rct


def bandwidth_rows(plant, table):
    """bw_min_mhz, bw_max_mhz, peaking_max_db over ratios and slope extremes, with the gains."""
    out = {"bw_min_mhz": math.inf, "bw_max_mhz": -math.inf, "peaking_max_db": -math.inf,
           "gp_trim_min": math.inf, "gp_trim_max": -math.inf, "gi_trim_min": math.inf, "gi_trim_max": -math.inf}
    failed = []
    for r in RATIOS:
        n = r + 4
        land, cal, cpt, rct = trimmed(plant, table, n)
        if land.fail or cal.fail:
            failed.append(f"N={n}: {'band search' if land.fail else 'calibration'} failed")
            continue
        gp = plant.gp(land.band, land.x, cpt)
        out[f"cpt_n{n}"], out[f"rct_n{n}"], out[f"band_n{n}"], out[f"pos_n{n}"] = cpt, rct, land.band, land.x
        out[f"moved_n{n}"] = cal.moved
        for tag, slope in (("lo", plant.slope_min), ("hi", plant.slope_max)):
            gi = plant.gi(land.band, land.x, rct, slope)
            out[f"gp_n{n}"], out[f"gi_{tag}_n{n}"] = gp, gi
            for key, v in (("gp_trim", gp), ("gi_trim", gi)):
                out[key + "_min"], out[key + "_max"] = min(out[key + "_min"], v), max(out[key + "_max"], v)
            if not stable(gp, gi):
                failed.append(f"N={n}: unstable at Gp {gp:.3f}, Gi {gi:.4f}")
                continue
            resp = response(gp, gi)
            out["bw_min_mhz"] = min(out["bw_min_mhz"], resp.bandwidth_mhz)
            out["bw_max_mhz"] = max(out["bw_max_mhz"], resp.bandwidth_mhz)
            out["peaking_max_db"] = max(out["peaking_max_db"], resp.peaking_db)
            ratios = [plant.curves.figures.get(k) for k in ("dt_train_ratio_min", "dt_train_ratio_max")]
            for ratio in ratios:
                if ratio and 0.2 < ratio < 5 and stable(gp, gi / ratio):
                    bw = response(gp, gi / ratio).bandwidth_mhz
                    out["bw_train_min_mhz"] = min(out.get("bw_train_min_mhz", math.inf), bw)
                    out["bw_train_max_mhz"] = max(out.get("bw_train_max_mhz", -math.inf), bw)
    return out, failed
