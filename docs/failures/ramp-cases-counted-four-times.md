# Ramp: each failing case counted four times, and rings scaled outside the process

- Symptom: ramp_lol_flags read 12 / 8 / 16 of 128 cases. Each flag was one part, ratio and start
  counted once for each sign of the bias drift and of the chain's zero-error drift, though neither
  sign moves the rest position that the lock detector reads. The scaled rings ran at 0.63 to 1.61
  times the corner's speed, beyond the other corners, and 9 of the 60 rings scaled to an edge of
  their own code landed elsewhere, in another code or off the edge, while still labelled as edges
  (`tools/model_rows.py` at commit 6e86116; the ramp of `model/ramp.py` on a synthetic corner).
- Cause: the cases were the variants themselves, and the scale was whatever put the landing on the
  edge, with no look at the band search's own result or the corners' speeds.
- Fix: a case is a part, ratio, start and edge, flagged once when any of its four variants fails.
  A ring is scaled to an edge in any code only where the band search lands on that edge, and it is
  a case only inside the corners' speed span at the start temperature. The margin to a chain end is
  printed in cells.
- Run that showed the fix: `python3 tools/model_rows.py --chain-gain 1` on the same figures:
  1 of 19, 2 of 20 and 4 of 22 distinct cases, margins −0.05 / −0.05 / −0.50 cells, 123 scaled parts
  outside the span left out over the three corners; `model/test_ramp.py`.
