# Pump layout: split tap resistors raised Icp's middle step

- Symptom: on the extracted pump Icp at code 8 was 209.3 uA against 205.2 uA on the schematic at
  tt, and the step from code 7 to 8 was 12.1 % against 8.6 %.
- Cause: R1A, R2A, R1E and R2E were drawn as two series segments each. Every segment carries its
  own pair of heads (about 0.96 kΩ in the kit's model), which the schematic's single resistor
  counts once; at code 8 R1 held two extra head pairs and R2 one. LVS compares the merged length,
  so the segments cannot be shortened to make up for it.
- Fix: the four long tap resistors are drawn in one segment each (21.5 and 16.9 um), below the
  row's other devices; Icp at codes 0, 7, 8 and 15 is within 0.6 % of the schematic's. RT and RB
  keep their segments (2.9 and 6.7 kΩ of extra heads, 5.5 and 6.7 %), which move the followers'
  bias together.
- Run that showed it: an operating-point deck of the pump at every code (now the bench
  `pump_cp`) on commit 9f4364c; after the fix `signoff sim signoff/cp.toml pump_cp --corner tt` on
  commit 213c5d8.
