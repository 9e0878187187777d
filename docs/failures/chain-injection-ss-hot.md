# Chain: the active cells drift by 8.8 mV a cycle at ss_hot (open)

- Symptom: with UP and DN pulsing together (dT = 0), B of the active pair rises by 8.8 mV a cycle
  at ss_hot, against 0.055 at tt and 0.002 at ff_cold (chain bench, `inj_mv_per_cycle`). On C_s of
  157 fF that is about 180 ps of equivalent phase error each cycle.
- Cause: not isolated. The rate depends on where the pair sits (about 1.5 mV per 10 ns per cell at
  0.41 and 1.22 V, about 7 mV on a cell at 1.41 V, above the source's window), which points to
  leakage and the source leaving saturation at 125 C.
- Fix: open.
- Redesign: the holds now sit on rails with 0.4 V of reverse gate drive and the active pair stays
  inside VLO..VHI; the dT = 0 drift of the active pair is 3.3 mV a cycle at tt, 2.7 at ss_hot and 4.2 at ff_cold
  against 0.5, largest next to a handover and in the first 100 ns after a held UP (chain bench,
  chain group, commit 8717240). Still open: it follows the steering-gate runts and the unequal
  held rates (notes on steering-gate runts and on held DN slower than held UP).
- Steering in refcur (note on steering-gate runts, attempt 7): the drift is 2.64 / 4.77 / 5.02 mV a
  cycle at tt / ss_hot / ff_cold (chain group, commit ef25773, runs a4g_tt, a4g_ss_hot, a4g_ff_cold); it is the dT = 0 balance of the UP and DN sides, set at
  tt, which DN wins at ss_hot and UP at ff_cold. Still open.
