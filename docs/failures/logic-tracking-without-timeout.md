# Logic: a landing that never settles kept the sequencer in tracking for ever

- Symptom: a landing at cell 13.0 whose reads dither by ±0.6 cell stayed in tracking with no
  LOCK, LOL or FAIL (cocotb test `tracking_timeout_fails`, `python3 benches/logic.py` on a copy of
  commit 5d7ed11, Icarus and Verilator: no FAIL in 4,872 CLK_CTRL cycles, 4,636 of them in
  tracking; design review R32 found 776 µs).
- Cause: reads of 12, 13 and 14 span two cells in every 64-cycle window, so the lock detector's
  quiet count never reaches four; LOL was judged only as loss after a lock or at a chain end, and
  the sequencer had no limit on tracking.
- Fix: the lock detector pulses at each window's end, and the sequencer fails a try that reaches
  no LOCK within 16 windows of tracking (1,024 cycles, 41 µs); FAIL follows the third failed try
  (`rtl/sielto_seq.sv`, commit e194a02).
- Run that showed the fix: `signoff sim signoff/sielto.toml logic --corner tt` on commit 496a67b:
  three tries of 1,025 tracking cycles each, FAIL at cycle 3,438, no LOCK or LOL; 87 tests,
  0 failures.
