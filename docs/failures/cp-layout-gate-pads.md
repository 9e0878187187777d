# Pump layout: unused gate contacts under the minimum metal1 area

- Symptom: the first DRC of the drawn pump gave 174 metal1 minimum-area errors in Magic and 58 in
  the KLayout deck, and 78 local-interconnect spacing errors at the resistors' ring pads.
- Cause: the transistor generator puts a poly contact at both ends of each gate; the script joined
  only the top ones, so every bottom contact kept a lone 0.29 x 0.23 um metal1 pad (0.067 um²
  against 0.083). The ring pads of the resistors left a notch under 0.17 um in the ring.
- Fix: gates contacted at the top only (`botc 0`), and the ring pad drawn up to the ring's edge.
  Without the bottom contacts the generator moves the device down by 0.155 um; the first script
  still put its via pads at the old stripe ends (1256 metal1 spacing errors against the gate bus)
  until the stripe top was taken as w/2 - 0.155 um from the device's origin.
- Run that showed it: `signoff run signoff/cp.toml --only drc,lvs` before commit f2b80cb; after the
  fix no violation in either deck.
