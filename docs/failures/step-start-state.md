# Step bench: the loop did not start where the landing was predicted

- Symptom: the step bench's first pass (HOLD high, so the chain should sit still at the predicted
  landing, 12.16 cells at tt, ratio 4) read the chain at 2.17 cells in its first version and at
  11.66 cells in its second (`signoff sim signoff/sielto.toml step --corner tt`, both stopped at
  pass 1 on 2026-12-20).
- Cause: (1) the starting state was solved by ngspice's `op` command, which ignores `.ic`: the
  active cells' storage nodes, which only leakage defines while UP and DN are idle, went where the
  solver left them, and most cells rested. (2) The initial conditions put the active pair at the
  VCO curves' old pattern, in which a fractional position x means x - 0.5 cells of charge.
- Fix: the starting state is the operating point of a transient (`tran` without `uic`), which
  holds the `.ic` nodes while it is solved; every position, whole or not, is now in cells of charge
  with the active pair where the chain holds it at lock (meas_landing.bvals), for the curves, Kp and
  the initial conditions alike.
- Run that showed the fix: the same command, pass 1 (figure in docs/loop.md).
