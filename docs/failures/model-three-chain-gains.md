# Model: three chain gains, none of them the chain's

- Symptom: the bandwidth rows took the chain at unit gain, the ramp read the pulse-train figures
  (`train_gain_pW`, `train_gain_mW`: 1.3 to 11.9 over 5 ps to 1 ns), and the step bench's fit found
  0.42 (R27). With the same figures the ramp's phase error was 6.0 / 2.8 / 15.6 ps while the
  bandwidth rows assumed a chain three to twelve times slower near lock
  (`tools/model_rows.py` at commit 6e86116 on the committed figures).
- Cause: the train figures took the dT = 0 rate once, while VM still recovered from a held-UP
  segment, so they were not the chain's small-signal gain, and each row read the chain its own way.
- Fix: `model/chain.py` reads one g(w) and the odd step of this run's interleaved ±w trains
  (`chain_gain_w5` to `chain_gain_w1000`, `chain_odd_step_ps`) and fails without them. The cycle
  model and the step sequence move the chain by u(e) = g(e)·e, and H(z) takes Gi times the
  describing function N(A) over 100 to 300 ps.
- Run that showed the fix: `python3 tools/model_rows.py --chain-gain 1` on the same figures gives
  the same bandwidth rows as before, and 34.9 / 36.6 / 37.1 ps of ramp phase error, the chain's
  zero-error drift no longer hidden by a gain of 3 to 12 (docs/model.md, Results). Without
  `--chain-gain` the tool stops at "no figure chain_gain_w5", as the blocks bench will on a run
  whose chain group prints no trains.
