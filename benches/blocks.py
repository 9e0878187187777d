#!/usr/bin/env python3
"""Bench `blocks`: every block bench at one corner, then the phase-domain model on their figures.

signoff runs it once a corner (a command bench): it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST
through benches/ngs.py and prints 'name = number' lines. The specification's rows read f_low_mhz,
f_high_mhz, overlap_min_pct, step_over_prop, kp_mhz_per_v, ko_mhz, dt_ns and icp_ua; the rest are
the design review's figures (goals) and the model's gains. A group whose simulation fails prints
nothing of its own, says why on stderr, and the bench exits non-zero.
"""
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import ngs  # noqa: E402
import meas_chain  # noqa: E402
import meas_div  # noqa: E402
import meas_pump  # noqa: E402
import meas_vco  # noqa: E402
from loop import gains, response, stable  # noqa: E402

GROUPS = {"vco": meas_vco, "chain": meas_chain, "pump": meas_pump, "div": meas_div}
F_OP_MHZ = 800.0  # kp and ko are measured at the 800 MHz operating point
T_HOLD_NS = 5.0  # REF's high time: FB is high floor(N/2) VCO cycles, so it falls no later than REF


def main():
    c = ngs.corner()
    start = time.time()
    failed, figures = [], {}

    def one(name):
        t0 = time.time()
        try:
            return name, GROUPS[name].measure(c), None, time.time() - t0
        except Exception as error:  # a group that can't simulate is reported, never guessed
            return name, None, f"{type(error).__name__}: {error}\n{traceback.format_exc()}", time.time() - t0

    with ThreadPoolExecutor(max_workers=2) as pool:
        for name, values, error, seconds in pool.map(one, GROUPS):
            print(f"* group {name}: {seconds:.0f} s", file=sys.stderr)
            if error:
                failed.append(name)
                print(f"blocks: group {name} failed: {error}", file=sys.stderr)
            else:
                figures.update({k: v for k, v in values.items() if isinstance(v, (int, float))})

    if not {"vco", "chain", "pump"} & set(failed):
        # The model on the bench figures, at the middle taps (untrimmed: the trim table comes with the logic).
        kp_share = figures["kp_mhz_per_v"] / F_OP_MHZ
        ko_share = figures["ko_mhz"] / F_OP_MHZ
        gp, gi = gains(kp_share, figures["prop_gain_v_per_ns"], T_HOLD_NS, ko_share, figures["dt_ns"])
        figures["gp_untrimmed"], figures["gi_untrimmed"] = gp, gi
        figures["loop_stable_untrimmed"] = 1.0 if stable(gp, gi) else 0.0
        if stable(gp, gi):
            r = response(gp, gi)
            figures["bw_untrimmed_mhz"], figures["peaking_untrimmed_db"] = r.bandwidth_mhz, r.peaking_db

    for key in sorted(figures):
        print(f"{key} = {figures[key]:.6g}")
    print(f"* blocks at {c['name']}: {time.time() - start:.0f} s", file=sys.stderr)
    if failed:
        sys.exit(f"blocks: {', '.join(failed)} could not be measured")


if __name__ == "__main__":
    main()
