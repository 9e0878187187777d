# Pump layout: resistor joints shorted to ground through the guard rings

- Symptom: the first LVS of the drawn pump found 16 res_high_po in the layout against 12 in the
  schematic, port VDDA one resistor end short and VSS nine resistor ends too many.
- Cause: each resistor segment had its guard ring contacted in metal1 along the whole left side
  (the generator's `viagl`), and the metal1 joints between series segments crossed that strip, so
  every joint sat on VSS and no segments merged.
- Fix: the resistors' rings are contacted by one small local-interconnect and metal1 pad above the
  top head, clear of the joints; the transistors keep the full strip, which nothing crosses.
- Run that showed it: `signoff run signoff/cp.toml --only drc,lvs` on the script of commit f2b80cb
  before that commit; after the fix 63 devices and 14 ports match.
