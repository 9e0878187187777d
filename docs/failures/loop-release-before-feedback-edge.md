# Loop bench: the release let a feedback edge reach the PFD before the first reference edge

- Symptom: on the behavioural stand-in loop at tt, the first phase error after release read
  −0.8 ns instead of the +2 ns the bench had set, and the chain first moved down, away from the
  landing cell (run: `python3 benches/loop.py --standin` with the tt header, first version).
- Cause: INIT fell at a fixed 60 ns, 2 ns after a feedback edge was due and 10 ns before the
  reference edge meant to lead the next one. The PFD saw that feedback edge first and held DN for
  8 ns, so the bench measured a different start from the one the specification asks for.
- Fix: the bench finds the feedback's phase in a first pass (preset only), places the first
  reference edge 2 ns before the first feedback edge after the release, and releases INIT 1 ns
  before that reference edge, after the feedback edge before it.
- Run that showed the fix: the same stand-in run; the first error read +2.0 ns and the loop locked
  (lock_time_ns = 411 on the stand-ins).
