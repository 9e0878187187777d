# Loop: at ss_hot the error is still settling when the judged window opens

- Symptom: the loop at ss_hot with the parity-steered chain and the defined start (integration
  commit 58675f1, `signoff sim signoff/sielto.toml loop --corner ss_hot`, 1167 s) settles at cell
  17.09 against the predicted 16.97 (gap 0.12 cell), with a static phase error of +30.0 ps and a
  spur of -39.9 dBc, but prints `locked = 0`: the largest error over the last 500 ns is 150.4 ps
  against 150 ps.
- Cause: the error falls from the preset's 2 ns to about 300 ps in 200 ns, then the chain's first
  handover (cell 16 to 17, at 240 ns) sets the position back by about 0.15 cell, and the error
  decays again from there, slowly at ss_hot's Gi, to the 150 ps line near 500 ns and to its
  static value near 600 ns. The run lasted 1 us after the release, so the window of the last
  500 ns opened while the error was still on its way down. The error falls monotonically: no
  limit cycle, no excursion after 600 ns (the run's plot, lock transient).
- Fix: the loop bench runs 2 us after the release, inside 3 us for the loop transient,
  so that a loop that locks within 1.5 us is judged on its settled state; the row's definition
  (within +-150 ps and under one cell of movement over the last 500 ns) is unchanged, and the
  lock time is printed as before. The handover's set-back in the loop (0.15 cell, against 0.007
  to 0.016 cell in the chain bench's offset deck) stays open under R22.
- Run that showed it: the CI run of commit 274bc04 (`.ci/run` on a clean clone), where the loop
  locks at every corner with the 2 us run; on those circuits (the PFD's slip flop and the quieter
  ring bias merged too) ss_hot locks in 194 ns and its largest error over the last 500 ns is
  13.1 ps, and the handover's set-back is still seen near 600 ns (its plot, docs/img/lock_ss_hot.png).
