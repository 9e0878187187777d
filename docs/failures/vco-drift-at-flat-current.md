# VCO: 32 % drift at a temperature-flat current

- Symptom: at a fixed, flat 100 uA the ring ran at 472 MHz at -40 C and 623 MHz at 125 C.
- Cause: a starved inverter's delay tracks the threshold voltage, which falls with temperature.
- Fix (partial): the degenerated mirror in vco_bias has a gain that falls with temperature, which
  cancels most of the rise at high current. Drift at mid-chain from -40 to 125 C is 8.6 % and
  3.4 % in codes 2 and 3 but 16.3 % and 15.2 % in codes 0 and 1 at tt: still open (R3 goal).
- Run that showed it: the VCO bench at tt (`drift_pct_code0..3`).
- Second pass: more degeneration in the temperature-correcting mirror cut the drift to 12.9 and
  9.5 % in codes 0 and 1 but raised every frequency by 23 to 31 % (code 0's bottom near the
  400 MHz limit), so it was not kept. The ring's own drift at a fixed current is curved (f(-40 C)
  is 0.76 of f(27 C) at code 0's current, f(125 C) 1.09 of it), and the bias's straight-line
  correction cannot remove a curve. Open: more ring current at the same frequency, or a curved
  correction stronger for the low codes.
