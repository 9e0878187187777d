# Loop: the settling run at ss_hot does not lock

- Symptom: the settling run at ss_hot (`SIELTO_JOBS=1 signoff sim signoff/sielto.toml loop
  --corner ss_hot`, commit c8e56af) prints `locked = 0`: its error sits at −100 to −110 ps with
  single cycles of −140 to −166 ps every 8 to 16 cycles, largest 166 ps over the last 500 ns,
  static phase −107.6 ps, and its largest spur is −29.4 dBc at 12.5 MHz. The whole transistor loop
  at ss_hot locked with −61.6 ps and 62.0 ps at most (CI run of 7123c6c).
- Cause: the static phase of the loop follows the edges of FB into the PFD and the pump, and the
  stand-in's kit inverter does not give the divider flop's edges. At tt the divider's FB rises in
  587 ps and falls in 349 ps (transistor run); inv_2 gave 384 and 132 ps, and the settling run
  read +2.8 ps against the transistor run's −51.9 ps (working tree of commit 6e096f4). inv_1 at
  ss_hot gives 943 and 398 ps, and the error moved about 45 ps the other way, into the range where
  the drawn PFD gives false pulses (R43). At ff_cold inv_1 reads −41.7 ps against −38.7 ps in the
  whole loop.
- Fix: FB comes from the divider's own output flop (tspc_dff, with flop 1's input and the
  start-up gate as its load) behind outbuf_f. The fitted phase clocks it at a quarter of the
  ring's rate, with the divider's count as a B source on the flop's input, so FB's edges are the
  flop's at every corner. A first try ran the whole divider and outbuf_f at 800 MHz: ss_hot
  locked (−55.7 ps against the transistor run's −53.2 ps), but its settling deck took 1686 s of
  CPU at ss_hot and about 2000 s at tt, as much as the whole loop. Clocked at 200 MHz (commit
  0052802, after loop-settle-clock-polarity.md and loop-settle-op-ff-cold.md) every corner
  locks: −39.2 / −54.8 / −24.7 ps against the transistor run's −51.9 / −53.2 / −50.4 ps, FB's
  edges within 30 ps of the transistor run's, and the settling deck takes 929 to 1168 s of CPU.
  That deck lacks refdiv4, dropped by mistake in the same rewrite (loop-settle-refdiv-dropped.md).
- Runs that showed it: the ss_hot settling deck of that run, analysed with the bench's `analyse`;
  the fix, `LOOP_RUN=two signoff sim signoff/sielto.toml loop --corner CORNER` on the working
  tree of commit be07e27 with the first try, and on commit 0052802 at the three corners
  (`docs/loop.md`, Results).
