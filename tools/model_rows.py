#!/usr/bin/env python3
"""The blocks bench's model rows on the figures a run recorded, with the committed table.

    python3 tools/model_rows.py build/signoff/sielto/spec/blocks [OUT]

Reads BLOCKS/CORNER/figures_CORNER.json of each corner and prints the rows the bench would print
after its groups (benches/blocks.py, model_rows) with rtl/sielto_trim_pkg.sv as committed now; with
OUT, also as OUT/blocks/CORNER/command.log, which tools/results.py reads.
"""
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import blocks  # noqa: E402

ROWS = ("bw_min_mhz", "bw_max_mhz", "peaking_max_db", "ramp_lol_flags", "ramp_phase_err_ps",
        "gp_trim_min", "gp_trim_max", "gi_trim_min", "gi_trim_max", "ramp_bw_min_mhz", "ramp_bw_max_mhz",
        "ramp_peaking_max_db")

folder = Path(sys.argv[1])
for corner in ("tt", "ss_hot", "ff_cold"):
    record = json.loads((folder / corner / f"figures_{corner}.json").read_text())
    # a record written before the model ran holds the bench figures alone; drop any model row
    record["figures"] = {k: v for k, v in record["figures"].items()
                         if not re.match(r"(gp_|gi_|loop_stable|bw_|peaking_|ramp_)", k)}
    out = blocks.model_rows(record)
    print(corner, " ".join(f"{k}={float(out[k]):.4g}" for k in ROWS))
    if len(sys.argv) > 2:
        log = Path(sys.argv[2]) / "blocks" / corner / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("".join(f"{k} = {float(out[k]):.6g}\n" for k in ROWS))
