# Chain: the preset left every cell stuck near 0 V

- Symptom: after INIT, B sat at about 0.2 V in every cell instead of the preset pattern (chain
  development deck `held_tt_up_8`, tt).
- Cause: the preset pull-ups were weaker than the neighbours' holds, and a cell held at 0 holds its
  left neighbour's RIGHT input high, so the cells held each other down.
- Fix: a full PMOS pull-up and a local INIT inverter, sized to override the holds.
- Run that showed the fix: the chain bench's held decks (`chain_held_up_8`) preset the pattern.
