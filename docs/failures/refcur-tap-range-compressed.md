# refcur: the tap range compressed to 2.55:1

- Symptom: RCT 0 to 15 spanned dt 8.1 to 20.7 ns at tt (2.55:1) from a 3.5:1 resistor span
  (chain bench, first version).
- Cause: about 1 kOhm of switch resistance against a 3 kOhm resistor, and the mirror's Vsg error
  with only 0.45 V across the degeneration.
- Fix: the reference current runs straight through R_a and an amplifier holds the two resistor
  heads equal; switches W = 16 um with their resistance folded into each segment; the steering
  rail VH got a fixed bias of its own.
- Run that showed the fix: the chain bench (`chain_held_up_0`, `chain_held_up_15`): 3.75:1 at tt,
  3.86:1 at ss_hot, 3.72:1 at ff_cold; steps 7.0 to 9.4 %.
- Again after the redesign (open): RCT 0 to 15 spans dt 10.2 to 28.4 ns at tt (2.78:1) and 11.1 to
  28.9 ns at ss_hot (2.60:1), against 3:1 (chain bench, dt_rct0_ns and dt_rct15_ns, commit
  8717240). The fast end compresses (dt_rct0 10.2 ns against about 9 ns for 8 % steps); the cause
  is not isolated yet.
- With the steering in refcur (the cells' own sources gone): dt_rct15/dt_rct0 3.07 / 2.95 / 3.04
  at tt / ss_hot / ff_cold (chain group, commit ef25773, runs a4g_tt, a4g_ss_hot, a4g_ff_cold);
  ss_hot still under 3.
