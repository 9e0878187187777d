# Loop: the ff_cold run past the bench's time-out on the drawn blocks

- Symptom: in the whole `.ci/run` on a clean clone of commit 2f130f8, the loop bench at ff_cold
  stopped with "ngspice ran past 80 minutes", so lock_800, static_phase and ref_spur had no value
  there and the run failed. The same deck had finished in the CI run of 7123c6c (5062 s for the
  whole bench, locked, −38.7 ps); tt and ss_hot took 5308 and 5121 s in the 2f130f8 run against
  3786 and 3696 s on the schematics (CI run of 274bc04).
- Cause: the extracted PFD and pump add their wiring capacitances as elements and nodes, and the
  2 µs transistor loop slows by about a third; with ten benches on eight cores the ff_cold run
  crossed the 80-minute limit that benches/loop.py set on its ngspice run (70 minutes in the step
  bench, whose ff_cold run took 3954 s).
- Fix: the time-outs follow the drawn blocks: loop's ngspice run 105 minutes and its bench 130,
  step's run 95 minutes and its bench 120. No deck changed. Not yet shown by a whole run: the next
  CI run is the one that shows it. Shortening the run after the release back to 1 µs (the lock
  times are 44 to 124 ns on the drawn blocks) would halve the loop's time; it is not tried here.
