# Jitter bench: the charge kicks injection-locked the ring

- Symptom: in the first ISF transient (96 kicks of 1 to 2 fC, four nodes, kick phases stepping by
  1/24 of a cycle every fourth kick) all but the first three kicks of each node landed at the same
  phase, 0.97 to 0.99 of a cycle, and every kick moved the edges by the same 5 to 10 ps. The
  sensitivity had one point, not 24. Run: `benches/jitter.py`'s isf step at tt in the development
  folder, before the bench's first commit.
- Cause: a periodic train of kicks is an injection. The planned phase step (1/24 of a cycle over
  four kicks, 0.065 rad a kick) was of the order of the phase a kick moves (0.05 rad), so the ring
  settled where each kick undid the step: it locked to the kick train.
- Fix: kick n lands at n x 0.618 of a cycle (golden-ratio offsets) on top of five cycles, so that
  successive kicks jump about half a cycle and no phase can hold; the phase of each kick is read
  afterwards from the edges around it, and the 24 points of each node are sorted and interpolated
  onto the cycle. The edges around a kick are taken only between its neighbours.
