# Flow: the slow view missed the cold ss corner (R33)

- Symptom: the flow repaired setup at ss 1.60 V 100 °C and reported 0.311 ns there, while the
  same routed layout timed with ss 1.60 V −40 °C kept only 0.042 ns on the same `reflost` to
  HOLD path (`flow/slack.tcl` by hand on the layout of the bench run of commit a0c6865). Setup
  was read at the slow view alone and hold at the fast view alone.
- Cause: sky130_fd_sc_hd shows temperature inversion at 1.60 V, so its cold ss view is the slow
  one (inv_1 rise 0.295 ns against 0.247 ns at 100 °C). The flow's SLOW_LIB_FILES held the hot
  view, and the bench had no timing run at the other three.
- Fix: SLOW_LIB_FILES is the ss −40 °C 1.60 V view, so repair works against the slower one, and
  bench `flow` times setup and hold at five views (tt 1.80 V 25 °C, ss 1.60 V 100 and −40 °C,
  ff 1.95 V −40 and 100 °C), one timing run a view, and reports the worst of each.
- Run that showed the fix: `make -C flow all` on the tree of commit fd9df0b and the bench's
  checks on its result: 0.254 ns of setup slack at ss −40 °C and 0.505 ns at ss 100 °C, both on
  `reflost` to LOCK, with every view timed. On the logic's final RTL (commit 805a91d) the cold
  view shows a new miss (docs/failures/flow-lock-port-cold-ss.md).
