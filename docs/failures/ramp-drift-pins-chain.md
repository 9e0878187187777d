# Ramp: the tt part at N = 4 runs out of chain when heated from −40 °C

- Symptom: the model's ramp rows raise LOL in 24 of 124 cases at tt and 22 of 120 at ss_hot
  (0 of 124 at ff_cold), and the largest phase error while tracking is 37 / 177 / 11 ps at
  tt / ss_hot / ff_cold (the blocks bench's model rows on the figures of `make figures`).
- Cause: at N = 4 the tt part lands at cell 7.3 of code 0 at −40 °C; heated to 125 °C, code 0 runs
  16.5 % faster (VCO drift at fixed code, design review R3, unmet: docs/failures/
  vco-drift-at-flat-current.md), so its rest position falls to 0.2 and the lock detector reads the
  chain's end. At ss_hot the chain's own drift at zero error (8.8 mV a cycle,
  docs/failures/chain-injection-ss-hot.md) with its 200 ps dead zone holds the phase error near
  120 to 180 ps and carries an N = 6 case to the chain's end in the cycle model. The parts whose
  ring is scaled to land on the window's lower edge at −40 °C, or its upper edge at 125 °C, fail the
  same way at every ratio at tt and ss_hot (design review R11).
- Fix: not in the model. The ring's drift at fixed code must come under the room of a landing
  (R3's 10 %), and the chain's drift and dead zone under R16's targets; the model's rows follow the
  recorded figures when they do.
- Run that showed it: the model rows of the blocks bench on the recorded figures of tt, ss_hot and
  ff_cold (`make figures`, then `signoff sim build/figures/sielto.toml blocks --corner tt`).
- On the circuits of the CI run of commit 274bc04: 12 / 8 / 16 of 128 cases flag LOL
  at tt / ss_hot / ff_cold, and the largest phase error is 33 / 58 / 28 ps. The ring's drift at
  fixed code is now under 10 % at tt (5.1 to 8.9 %) but 11.4 % (code 0) at ss_hot and 14 to 22 %
  at ff_cold, where the fold of the quieter ring bias kept the drift it had (the jitter note's
  fourth attempt: without the fold ff_cold rose to 27 %). Open with R3.
