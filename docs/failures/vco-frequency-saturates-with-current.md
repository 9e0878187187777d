# VCO: frequency grew only as I^0.45 to I^0.85

- Symptom: in the first cell the frequency rose far less than the current (f ~ I^0.45 to 0.85),
  so the 2:1 chain span and the per-cent steps could not both be had.
- Cause: the stage's load was dominated by fixed capacitance of small devices, and at high current
  the starving devices left their saturation region.
- Fix: a larger stage and a resistor-degenerated mirror in vco_bias whose gain rises with current,
  straightening f against the summed current.
- Run that showed the fix: the VCO bench at tt: spans 1.73 to 2.19 over the four codes.
