# Pump-mismatch bench: the offsets followed the time step with the flop's FB

- Symptom: with FB from the divider's flop the nominal sample at tt read cp_offset −49.9 ps and
  chain_offset −65.3 ps at the old longest step of 50 ps, and −41.7 and −57.5 ps at 10 ps. With
  the kit inverter's FB, 50 ps had been within 0.5 ps of 20 ps.
- Cause: the group at −50 ps sits where the PFD's later pulse is marginal, and its width there
  follows a few ps of FB's and REF's edges, which the coarse step moves.
- Fix: trtol 1, so that the truncation error sets the steps on the edges: −44.0 and −59.1 ps at
  50 ps, within 2.3 ps of the 10 ps step (commit 5dba258). The longest step then only sets the
  quiet part of each cycle, and 200 ps reads within 0.1 ps of 50 ps with 24 % fewer time points
  (commit 58c792e).
- Run that showed it: the nominal sample at tt on the working tree of commit 5dba258 at each
  step (`docs/pumpmm.md`, Step size).
