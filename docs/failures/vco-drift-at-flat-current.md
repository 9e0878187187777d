# VCO: 32 % drift at a temperature-flat current

- Symptom: at a fixed, flat 100 uA the ring ran at 472 MHz at -40 C and 623 MHz at 125 C.
- Cause: a starved inverter's delay tracks the threshold voltage, which falls with temperature.
- Fix (partial): the degenerated mirror in vco_bias has a gain that falls with temperature, which
  cancels most of the rise at high current. Drift at mid-chain from -40 to 125 C is 8.6 % and
  3.4 % in codes 2 and 3 but 16.3 % and 15.2 % in codes 0 and 1 at tt: still open (R3 goal).
- Run that showed it: the VCO bench at tt (`drift_pct_code0..3`).
