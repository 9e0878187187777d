# Pump-mismatch bench: a sample took five minutes

- Symptom: on the merged integral path one pumpmm sample took 295 s at tt (`signoff sim
  signoff/sielto.toml pumpmm --corner tt --samples 0`, commit 63537dc), so 30 samples on two cores
  needed about 80 minutes, against the aim of 2 minutes a sample.
- Cause: the deck included the kit's whole standard-cell library for two inverters, and ngspice
  spent 61 s expanding it; the new chain has about 6000 equations, which the default sparse solver
  takes at about 50 ms a time point; seven phase groups.
- Fix: the kit's inv_2 alone is copied into the run folder, KLU solves the transient (no .noise
  here), and five phase groups (0, ±50, ±150 ps) of two cycles remain.
- Run that showed the fix: the same command on commit 24e614b: 148 s (expansion 37 s, 3350 time
  points), and about 150 s a sample with two samples at a time in the 30-sample run.
