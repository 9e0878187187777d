# Logic: the chain-end loss of lock had no test

- Symptom: with the lock detector's chain-end detection tied off, every test still passed
  (design review R32; on a copy of commit 5d7ed11 every test from before R32 passed with
  `assign at_end = 1'b0;`, `no_landing_fails` apart, whose expectation R32 changed).
- Cause: the only loss-of-lock test (`lol_recovery`) moves the landing six cells at once, which
  the 3-cell jump rule catches before the chain reaches its end.
- Fix: test `lol_at_chain_end`: the ring drifts one cell a lock window while locked, too slowly
  for the jump rule, until the landing leaves the chain at the top and, in a second case, at the
  bottom; LOL must rise at the end with LOCK held until then, and the rerun must lock in the next
  code.
- Run that showed it: the tie-off in a copy of commit 496a67b, `python3 benches/logic.py`:
  4 failures of 87, `lol_at_chain_end` at both ends on both simulators ("no LOL: the chain rests
  at 24.0 with LOCK 1", and at 0.0); without the tie-off (`signoff sim signoff/sielto.toml logic
  --corner tt` on commit 496a67b) LOL rises at cell 23.36 and 0.51.
