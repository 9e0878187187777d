# Flow: LOCK and HOLD miss their CLK_WD budget at the cold ss view

- Symptom: −0.186 ns of setup slack at ss 1.60 V −40 °C from the watchdog's `reflost` register to
  the LOCK port, and −0.139 ns to HOLD; every other view meets (0.103 ns at ss 100 °C). The flow's
  own repair ended at −0.19 ns (bench `flow`, `signoff sim signoff/sielto.toml flow` on commit
  805a91d, the logic's final RTL). Before that merge the same path kept 0.254 ns (commit fd9df0b).
- Cause: LOCK became `detector_lock & lock_valid & ~reflost_wd`, which synthesis maps to a
  nor4b_2 that takes 0.78 ns with a 0.55 ns slew at the cold ss view. With 0.88 ns of clock
  latency and 0.93 ns of clock to Q from a dfrtp_1, the path needs 3.09 ns of the 2.9 ns left by
  the 2 ns output delay and 0.1 ns of uncertainty. Repair did not upsize the gate or the register.
- Fix (not run yet): drive LOCK and HOLD from the watchdog's register through one gate, with the
  CLK_CTRL terms combined ahead of it, or give the flow room to size that path (a larger
  SETUP_SLACK_MARGIN, or a dfrtp_4 for `reflost`). The port budget stays as it is.
- Run that showed it: the one above; its table is in the flow note (docs/flow.md).
