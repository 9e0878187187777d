# Chain: the active cells drift by 8.8 mV a cycle at ss_hot (open)

- Symptom: with UP and DN pulsing together (dT = 0), B of the active pair rises by 8.8 mV a cycle
  at ss_hot, against 0.055 at tt and 0.002 at ff_cold (chain bench, `inj_mv_per_cycle`). On C_s of
  157 fF that is about 180 ps of equivalent phase error each cycle.
- Cause: not isolated. The rate depends on where the pair sits (about 1.5 mV per 10 ns per cell at
  0.41 and 1.22 V, about 7 mV on a cell at 1.41 V, above the source's window), which points to
  leakage and the source leaving saturation at 125 C.
- Fix: open.
- Redesign: the holds now sit on rails with 0.4 V of reverse gate drive and the active pair stays
  inside VLO..VHI; the dT = 0 drift of the active pair is 3.3 mV a cycle at tt and 2.7 at ss_hot
  against 0.5, largest next to a handover and in the first 100 ns after a held UP (chain bench,
  chain group, commit 8717240). Still open: it follows the steering-gate runts and the source's
  window (notes on steering-line runts and on the source out of its window).
