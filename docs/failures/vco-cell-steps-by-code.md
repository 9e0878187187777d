# VCO: cell steps fall along the chain and from code 0 to code 3

- Symptom: with units growing 2^(1/24) a cell, the cell steps ran from 3.9 % (code 0, cell 0) to
  1.9 % (code 3, cell 23) of f at tt (design run of the VCO bench's deck, every position of every
  code), against 2.9 % ± 25 % (R4).
- Cause: the ring's f rises slower than its current at the top (f ∝ I^0.8 near 1.2 GHz), so a
  unit moves f by less per cent where the current is already large: further along the chain and
  in the higher codes. The band fingers scale code and DAC current together, so the code
  dependence cannot be sized away in the DAC.
- Fix (first attempt): each DAC unit's width scaled by the mean step over the four codes at its
  cell (units now grow about 4.8 % a cell), the total 3 % smaller. The fall along the chain is
  gone; the spread between codes stays.
- Runs that showed it (`SIELTO_GROUPS=vco signoff sim signoff/sielto.toml blocks --corner C`):
  tt 2.21 to 3.54 % (met); ss_hot 1.92 to 3.13 % (code 3 under 2.175 from cell 13 on);
  ff_cold 2.27 to 3.77 % (code 0 over 3.625 near the top), all on commit c1720bf.
- Open: the spread between codes (code 3 about 0.7 of code 0 at every corner) and between
  corners together exceed the ±25 % window; it needs a ring whose f is closer to proportional to
  its current at the top of code 3 (wider switches, or the top code's current shared over more
  stages), not a DAC change.
