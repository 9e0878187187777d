# Jitter bench: the estimate was shaped by gains the product never runs at

- Symptom: the jitter bench shaped its sources with Gp 0.384, Gi 0.0145 and 8.78 MHz at tt (commit
  7015e3a), from Kp at its own landing (code 2, cell 16.26), Icp/Cp at CPT 8 and dt at RCT 8 on the
  chain bench's fixture. The gains bench on the same commit gives the product at ratio 8 behind the
  real bias CPT 5, RCT 8, Gp 0.508, Gi 0.0114 and 12.46 MHz at code 3, cell 6.66. Run:
  `signoff sim signoff/sielto.toml jitter --corner tt` and `... gains --corner tt` on commit 7015e3a.
- Cause: the bench measured its own loop gains on fixtures at CPT = RCT = 8 instead of where the
  logic's band search, calibration and trim table put the loop.
- Fix: the gains bench's per-ratio figures come from one function (`ratio_gains`), which the jitter
  bench calls for ratio 8 and shapes with; it prints `cpt_n8`, `rct_n8`, `gp_n8`, `gi_n8` and
  `bw_n8_mhz`, equal to the gains bench's at tt. On commit 0b2b069 the estimate reads 8.055 ps
  against 9.108 ps before, with the same sources.
- Left: the sources are still measured at the bench's own landing (code 2, cell 16.26, the chain's
  cells at 0 V and VDD) and the pump's noise at CPT 8 (at the product's since commit 4d5435e: the
  failure note on the noise sources measured where the product does not run); the product's
  bandwidth at these taps is over the specification's 10 MHz, and at the trim table's centre
  (Gp 0.30) the same spectra read 10.27 ps.
