# Logic: a relock after holdover outside the landing window was kept

- Symptom: REF returned 12 % high after holdover (the stand-in's ring scaled by 1/1.12); the loop
  relocked at cell 19.6, above the landing window of cells 6 to 18, and LOCK stayed there with no
  band search (cocotb test `holdover_relock_outside_window`, `python3 benches/logic.py` on a copy
  of commit 5d7ed11, Icarus and Verilator).
- Cause: after holdover the sequencer tracked from the held code and accepted any LOCK; only the
  band search applies the landing window, so a relock near an end kept 4.4 cells of room.
- Fix: at the relock's LOCK the sequencer takes the rounded mean of the last 8 position reads;
  outside cells 6 to 18 it reruns from preset (band search, calibration, trim), and LOCK stays
  low until that check has passed (`rtl/sielto_seq.sv`, `rtl/sielto_logic.sv`, commit e194a02).
- Run that showed the fix: `signoff sim signoff/sielto.toml logic --corner tt` on commit 496a67b:
  no LOCK at cell 19.6; the band search landed in code 3 at cell 10, LOCK 793 CLK_CTRL cycles
  after REF's return, on both simulators; `ref_stop_and_return` (a relock inside the window)
  still relocks without a preset.
