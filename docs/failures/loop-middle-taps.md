# Loop: CI's loop ran at taps the product never sets

- Symptom: both runs of CI's loop bench, and the whole loop of `make loop`, ran at CPT = RCT = 8.
  At ratio 8 the logic picks CPT 5, RCT 8 at tt and CPT 1, RCT 7 at ff_cold. Behind the real bias
  Gp at tt is 0.650 at CPT 8 against 0.505 at CPT 5 (Kp/f 0.2136 /V from the loop bench, Icp/Cp
  0.608 and 0.473 V/ns from the gains bench, T_hold 5 ns), so the lock rows read a loop about 30 %
  stiffer in its proportional path than the product's. At ff_cold the middle taps gave the
  period-2 limit cycle of design review R43 in the transistor run (largest spur −19.2 dBc at
  50 MHz, 79 ps of wander, commit 775a65d).
- Cause: the bench kept the fixed middle tap from before the trim table existed. The step bench
  already took its taps from the table at ratio 4, and the architecture's Verification section
  asks the same of the loop at ratio 8.
- Fix: commit 3c8af25. The bench runs the sequencer's calibration (held-UP dt from cell 2 at
  CAL_RCT, and at CAL_RCT_SLOW when the chain runs out) beside the curves' decks, checks that
  the logic's band search ends in the bench's code, and reads CPT and RCT from the committed tap
  table for ratio 8 at the position the logic reads. `LOOP_TAPS=middle` (`make loop-middle`)
  keeps the old setting.
- Runs that showed it: `SIELTO_JOBS=2 signoff sim signoff/sielto.toml loop --corner CORNER` on
  commits 3c8af25 (tt) and f2cf1e1 (ff_cold, ss_hot), beside `make loop-middle` on d472e73 (tt)
  and the middle-tap runs of commit 775a65d (ss_hot, ff_cold). Middle taps against the product's:

| Figure | tt, middle | tt, product | ff_cold, middle | ff_cold, product |
|---|---|---|---|---|
| CPT, RCT | 8, 8 | 5, 8 | 8, 8 | 1, 7 |
| Settling run: lock time, static phase | 74.9 ns, −39.3 ps | 94.9 ns, −42.4 ps | 75.0 ns, −23.7 ps | 115.0 ns, −21.2 ps |
| reference spur | −41.6 dBc | −44.9 dBc | −32.6 dBc | −38.4 dBc |
| Transistor run: static phase | −51.9 ps | −53.9 ps | −50.4 ps | −44.0 ps |
| largest spur, offset | −41.7 dBc, 50 MHz | −48.5 dBc, 100 MHz | −19.2 dBc, 50 MHz | −33.7 dBc, 50 MHz |
| wander, peak-to-peak | 10.9 ps | 0.8 ps | 79.2 ps | 20.5 ps |
