# Logic: a reference lost before the first LOCK raised LOL

- Symptom: REF stopped in tracking before the try's first LOCK, the chain drained to cell 0, and
  on REF's return LOL and the sticky LOL_SEEN rose (cocotb test `ref_lost_before_lock`,
  `python3 benches/logic.py` on a copy of commit 5d7ed11, Icarus and Verilator).
- Cause: the lock detector raised LOL at a chain end whether or not it had locked, and the first
  reads after CLK_CTRL's return show the drained chain while tracking is still enabled.
- Fix: the lock detector judges nothing while the synchronised REFLOST is high (its window
  restarts) and raises LOL at an end only after its LOCK; a try that never locks is the
  sequencer's time-out (`rtl/sielto_lockdet.sv`, commit e194a02).
- Run that showed the fix: `signoff sim signoff/sielto.toml logic --corner tt` on commit 496a67b:
  no LOL and no LOL_SEEN, LOCK after REF's return, on both simulators. The same holds while
  locked when the chain drains to cell 0 (test `ref_lost_while_locked_drained`, a PFD whose slip
  flop never acts): its first drained read reaches the detector with the synchronised REFLOST.
  That test gave "LOL while the reference was lost" on the RTL of 6e86116 and, with the
  detector's REFLOST input ignored, on a copy of 496a67b (Icarus and Verilator).
