# Ramp: parts at the landing window's edges built outside the process box

- Symptom: the ramp's parts that land on an edge of the landing window were first blends with the
  other corners extrapolated up to twice their distance, in the corner's own code. At the start
  temperature, before any ramp, their trimmed Gp ranged 0.06 to 1.43, with CPT and RCT at the ends
  of their ranges (ramp rows of `model/ramp.py` on the recorded figures). Kept inside the process
  box (blends 0 to 1), one part in ten reached an edge: the rest fell back to the corner, and the
  edges of R11 went untested.
- Cause: within the box the landing at one ratio and temperature spans only a few cells (ff_cold
  and tt land within two cells of each other), so a part on an edge needs a process beyond ss or
  ff, where the table's planes extrapolate.
- Fix: three kinds of part, each case printed with its kind: the corner; the corner's ring scaled
  in speed to land on each edge in its own code (a ring's wiring load scales f, Kp and Ko alike,
  so Kp/f and Ko/f stay the corner's); and the box's own parts wherever they reach an edge.
- Run that showed the fix: the ramp rows on the same figures: every ratio has both edges; trimmed
  Gp at the start 0.24 to 0.33 for the corners, 0.15 to 0.50 for the scaled rings (the table
  reads their speed as another process), 0.34 for the two box parts that reach an edge.
