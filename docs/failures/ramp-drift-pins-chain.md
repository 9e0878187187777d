# Ramp: the tt part at N = 4 runs out of chain when heated from −40 °C

- Symptom: the model's ramp rows raise LOL in 4 of the tt cases and 2 of the ss_hot cases
  (ramp_lol_flags 4 / 2 / 0 at tt / ss_hot / ff_cold), and the largest phase error while tracking
  is 35 / 124 / 11 ps (blocks bench's model rows on the figures of `make figures`).
- Cause: at N = 4 the tt part lands at cell 7.3 of code 0 at −40 °C; heated to 125 °C, code 0 runs
  16.5 % faster (VCO drift at fixed code, design review R3, unmet: docs/failures/
  vco-drift-at-flat-current.md), so its rest position falls to 0.2 and the lock detector reads the
  chain's end. At ss_hot the chain's own drift at zero error (8.8 mV a cycle,
  docs/failures/chain-injection-ss-hot.md) with its 200 ps dead zone holds the phase error near
  120 ps and carries an N = 6 case at −40 °C to the chain's end in the cycle model.
- Fix: not in the model. The ring's drift at fixed code must come under the room of a landing
  (R3's 10 %), and the chain's drift and dead zone under R16's targets; the model's rows follow the
  recorded figures when they do.
- Run that showed it: the model rows of the blocks bench on the recorded figures of tt, ss_hot and
  ff_cold (`make figures`, then `signoff sim build/figures/sielto.toml blocks --corner tt`).
