# Logic: a band search with no landing was retried twice

- Symptom: when no range code lands, FAIL rose only after three band searches, six code trials
  (cocotb test `no_landing_fails`, 3 corners × 2 cases, `python3 benches/logic.py` on a copy of
  commit 5d7ed11, Icarus and Verilator: "3 tries before FAIL: [[2, 3], [2, 3], [2, 3]]").
- Cause: the sequencer counted a band failure as a failed try, like a calibration that ran out;
  the search reads the same curves each time and gives the same answer.
- Fix: a band failure raises FAIL at once; retries stay for the calibration, the tracking
  time-out and loss of lock (`rtl/sielto_seq.sv`, commit e194a02). The test now expects one search.
- Run that showed the fix: `signoff sim signoff/sielto.toml logic --corner tt` on commit 496a67b:
  one search of two codes, FAIL at cycle 162 in all six cases on both simulators.
