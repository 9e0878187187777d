# Chain: each handover lagged by about 4 ns

- Symptom: held dt read 26 ns against 22 ns from the slope within a cell (development deck
  `dbg.sp`, tt).
- Cause: at rest the sink's source node floated up to VDD; each handover then kicked VBF by 13 mV
  and the new cell started late.
- Fix: dummies fed from the neighbours (the sink's from LEFT through a PMOS gated by RIGHT, the
  source's into RIGHT through an NMOS gated by LEFT), so every current source's channel stays formed.
- Run that showed the fix: the chain bench's held decks at tt.
