# Loop bench: the preset was not one cell off the real landing

- Symptom: in the CI run of commit 36c73c4 the loop bench preset the chain one cell below where
  its fresh VCO curves put 800 MHz (cell 16.84 at ss_hot, 12.73 at ff_cold), but the transistor
  loop settled at cell 22.7 at ss_hot and 9.7 at ff_cold: 6 cells above and 3 below the
  prediction, so the start was about 6.7 and 2.3 cells off, not one. At tt (signoff sim of the
  loop) it predicted 13.15, preset 12 and settled at 14.7: 2.7 cells off.
- Cause: the bench's VCO curves came from the VCO fixture, which fed VRN and VRP from an ideal,
  temperature-flat 10 uA; in the loop they come from the bias block (8.9 uA at ss_hot, 11.6 uA at
  ff_cold on the VBN unit by the pump bench's bias deck).
- Fix: the loop and step benches measure their curves on the bias block and the `vco` level with
  both output buffers (benches/meas_landing.py, design review R17), and the loop prints the
  predicted cell, the settled cell and their gap.
- Run that showed the fix: `signoff sim signoff/sielto.toml loop --corner tt` of commit 9ebb3f8:
  predicted 14.25, settled 14.58, gap 0.33 cell (limit 0.5). ss_hot and ff_cold: docs/loop.md.
