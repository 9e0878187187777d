# Ramp: parts at the landing window's edges built outside the process box

- Symptom: the ramp's parts that land on an edge of the landing window were first the corner's ring
  scaled in speed (Kp/f and Ko/f kept), then blends with other corners extrapolated up to twice
  their distance, in the corner's own code. At the start temperature, before any ramp, their
  trimmed Gp ranged 0.06 to 1.43 with CPT and RCT at the ends of their ranges, and many cases
  fell back to the scaled ring (ramp rows of `model/ramp.py` on the recorded figures).
- Cause: a scaled ring is no process at all (its Kp/f belongs to another speed), and most edges
  are out of reach of the corner's own code within the process box: a part that lands on an edge
  there needs a process beyond ss or ff.
- Fix: the edge parts are blends from the corner 0 to 1 of the way to each other corner (inside
  the box), found wherever the band search, in whatever code, lands at read position 6 or 18; the
  corner itself stands in where no part of the box reaches an edge.
- Run that showed the fix: the ramp rows on the same figures: trimmed Gp at the start 0.24 to
  0.34 for the edge parts, and the gains through the ramp in docs/model.md, Results.
