# Loop bench: the preset was not one cell off the real landing (open)

- Symptom: in the CI run of commit 36c73c4 the loop bench preset the chain one cell below where
  its fresh VCO curves put 800 MHz (cell 16.84 at ss_hot, 12.73 at ff_cold), but the transistor
  loop settled at cell 22.7 at ss_hot and 9.7 at ff_cold: 6 cells above and 3 below the
  prediction, so the start was about 6.7 and 2.3 cells off, not one. At tt (signoff sim of the
  loop) it predicted 13.15, preset 12 and settled at 14.7: 2.7 cells off.
- Cause: the bench's VCO curves come from the VCO fixture, which feeds VRN and VRP from an ideal,
  temperature-flat 10 uA; in the loop they come from the bias block (8.9 uA at ss_hot, 11.6 uA at
  ff_cold on the VBN unit by the pump bench's bias deck), and PROP rests a little below VDD/2.
- Fix: open. The loop bench should take its curves with the real bias in front of the VCO (the
  whole `vco` level with `bias`), so that "one cell off" is measured on the same circuit.
