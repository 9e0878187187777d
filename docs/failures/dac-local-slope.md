# DAC: local slope 0.50 to 1.42 of its mean across a handover

- Symptom: the frequency's slope along the chain's own motion (two cells together, offset by
  VDD/2) ranged 0.50 to 1.42 of its mean at tt (VCO bench's DAC sweep, first version), against
  0.7 to 1.4 (design review R8).
- Cause: the unit's transfer (pair W/L 1, VMID at 0.278 VDD) was narrower than the VDD/2 offset
  between the two moving cells, and centred low, so one cell at a time carried the current and the
  slope jumped at each handover.
- Fix: steering pair W/L 0.4 (W 1, L 2.5) and VMID at 0.36 VDD, which widens the transfer.
- Run that showed the fix: the VCO bench: 0.94 to 1.07 at tt, 0.90 to 1.17 at ss_hot, 0.74 to
  1.23 at ff_cold.
