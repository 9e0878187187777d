# PFD drawn: UP and DN 48 ps apart at ff_cold with the drawn pump as load

- Symptom: with the pump's extracted netlist in place of its schematic as the PFD's load,
  `pfd.overlap_ps` at ff_cold went from 86.1 to 86.4 ps to 48.6 to 96.6 ps, DN 48 ps narrower than
  UP; tt and ss_hot moved by 5 ps or less (153.6 to 163.9, 185.0 to 201.1 ps). Run:
  `signoff run signoff/pfd.toml` on the integration of the drawn PFD and pump, and again in the CI
  run of commit 7123c6c.
- Cause: at ff_cold the reset loop is about as fast as a flop's Q rise, so the reset clears the
  later flop while its Q is still rising and that output's pulse shrinks to a runt (the note on
  swallowed pulses). The drawn pump adds 6.4 fF of wire on REF and 7.4 fF on FB (the pump's
  layout note), a skew of a few ps, and the race turns it into 48 ps of UP/DN difference. The
  pump's own bench, with 15 fF standing in for refcur, gives an offset of -1.4 ps at ff_cold on the
  same netlists, so the difference depends on the loads' balance, not on the pump.
- Fix: not done. A reset loop whose delay does not race the flops' outputs needs room in the
  80 to 200 ps window, which the one-row floorplan's wires take (the note on the drawn overlap).
  The denser floorplan (n and p of a gate in one column, shorter RSTB, QU and QD) comes first.
