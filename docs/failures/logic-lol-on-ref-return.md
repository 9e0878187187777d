# Logic: LOL right after REF's return restarted the whole acquisition (fixed)

- Symptom: after a REF stop and return, the loop relocked only through a new band search and
  calibration (cocotb test `ref_stop_and_return` on Icarus: "acquired again from the start").
- Cause: on return the synchroniser shows the drained chain at cell 0 in the same cycle in which
  the sequencer, still tracking, sees REFLOST; the lock detector had already latched LOL at the
  chain's end, and the sticky LOL restarted the sequence once tracking resumed.
- Fix: leaving holdover, the sequencer clears the lock detector (the drained reads are no loss of
  lock) and presets the held code before it tracks (`rtl/sielto_seq.sv`, state RESTORE).
