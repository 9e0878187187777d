#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import blocks  # noqa: E402
from chain import WIDTHS_PS  # noqa: E402

ROWS = ("bw_min_mhz", "bw_max_mhz", "peaking_max_db", "ramp_lol_flags", "ramp_phase_err_ps",
        "chain_df_min", "chain_df_max", "gp_trim_min", "gp_trim_max", "gi_trim_min", "gi_trim_max",
        "blend_bw_min_mhz", "blend_bw_max_mhz", "blend_peaking_max_db", "ramp_cases", "ramp_margin_cells",
        "ramp_bw_min_mhz", "ramp_bw_max_mhz", "ramp_peaking_max_db")

ap = argparse.ArgumentParser(description="The blocks bench's model rows on recorded figures, with the "
                             "committed trim table (benches/blocks.py, model_rows).")
ap.add_argument("folder", nargs="?", help="a blocks run's folder (CORNER/figures_CORNER.json); "
                "default: the committed model/data/CORNER.json")
ap.add_argument("--out", help="also write OUT/blocks/CORNER/command.log, as tools/results.py reads")
ap.add_argument("--chain-gain", type=float, metavar="G",
                help="an assumed flat chain gain G with no odd step, for figures recorded without the "
                "chain's trains; printed as assumed")
ap.add_argument("--odd-step-ps", type=float, default=0.0, help="the assumed odd step with --chain-gain")
args = ap.parse_args()

for corner in ("tt", "ss_hot", "ff_cold"):
    path = (Path(args.folder) / corner / f"figures_{corner}.json" if args.folder
            else ROOT / "model" / "data" / f"{corner}.json")
    record = json.loads(path.read_text())
    # a record holds the bench's figures alone; drop any model row a later writer added
    record["figures"] = {k: v for k, v in record["figures"].items()
                         if not re.match(r"(gp_|gi_|loop_stable|bw_|peaking_|ramp_|blend_|chain_df_)", k)}
    if args.chain_gain is not None:
        if any(k.startswith("chain_gain_w") for k in record["figures"]):
            sys.exit(f"{path}: the record has its own chain gains; --chain-gain would hide them")
        record["figures"].update({f"chain_gain_w{w}": args.chain_gain for w in WIDTHS_PS},
                                 chain_odd_step_ps=args.odd_step_ps)
    out = blocks.model_rows(record)
    assumed = "" if args.chain_gain is None else f" (assumed g {args.chain_gain:g}, odd step {args.odd_step_ps:g} ps)"
    print(corner + assumed, " ".join(f"{k}={float(out[k]):.4g}" for k in ROWS))
    if args.out:
        log = Path(args.out) / "blocks" / corner / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("".join(f"{k} = {float(out[k]):.6g}\n" for k in ROWS))
