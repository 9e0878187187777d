# Logic: a reference lost before the first LOCK raised LOL

- Symptom: REF stopped in tracking before the try's first LOCK, the chain drained to cell 0, and
  on REF's return LOL and the sticky LOL_SEEN rose (cocotb test `ref_lost_before_lock`,
  `python3 benches/logic.py` on a copy of commit 5d7ed11, Icarus and Verilator).
- Cause: the lock detector raised LOL at a chain end whether or not it had locked, and the first
  reads after CLK_CTRL's return show the drained chain while tracking is still enabled.
- Fix: the lock detector judges nothing while the synchronised REFLOST is high (its window
  restarts) and raises LOL at an end only after its LOCK; a try that never locks is the
  sequencer's time-out (`rtl/sielto_lockdet.sv`, commit e194a02).
- Run that showed the fix: `signoff sim signoff/sielto.toml logic --corner tt` on commit f8a6756:
  no LOL and no LOL_SEEN, LOCK after REF's return, on both simulators.
