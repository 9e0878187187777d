# Flow: LOCK and HOLD miss their CLK_WD budget at the cold ss view

- Symptom: −0.186 ns of setup slack at ss 1.60 V −40 °C from the watchdog's `reflost` register to
  the LOCK port, and −0.139 ns to HOLD; every other view meets (0.103 ns at ss 100 °C). The flow's
  own repair ended at −0.19 ns (bench `flow`, `signoff sim signoff/sielto.toml flow` on commit
  805a91d, the logic's final RTL). Before that merge the same path kept 0.254 ns (commit fd9df0b).
- Cause: LOCK became `detector_lock & lock_valid & ~reflost_wd`, which synthesis maps to a
  nor4b_2 that takes 0.78 ns with a 0.55 ns slew at the cold ss view. HOLD went through an or2_2,
  0.86 ns falling at that view. With 0.88 ns of clock latency and 0.93 ns of clock to Q from a
  dfrtp_1, the LOCK path needs 3.09 ns of the 2.9 ns left by the 2 ns output delay and 0.1 ns of
  uncertainty. Repair did not upsize the gate or the register.
- Fix: one inverting gate after the watchdog's register on each port, the CLK_CTRL terms combined
  ahead of it. `lock_ctrl_n`, the lock detector's and the sequencer's terms, is a kept net, so
  synthesis cannot fold it into the port gate: LOCK is a nor2 of `lock_ctrl_n` and `reflost`.
  HOLD is a nand2b of the sequencer's HOLD register and `ref_ok`, a second watchdog register set
  and cleared with `reflost` (its inverse), so that no or2 sits in the port path. The port budget
  in the SDC is unchanged. The logic bench (`python3 benches/logic.py` on commits fb96f89 and
  545a79b) passes all 87 tests on Icarus and Verilator; with tests/faults/band_wrong_way.patch
  applied to a copy of either commit, 26 fail.
- Runs that showed it: `signoff sim signoff/sielto.toml flow --corner tt` on commits 9c8640b and
  b8d6398: reflost to LOCK 0.496 and 0.485 ns, ref_ok to HOLD 0.305 and 0.310 ns at ss −40 °C.
  The worst setup path is now from the sequencer's state register through `lock_ctrl_n` (an
  or3_1, 0.99 ns) to LOCK under the 5 ns CLK_CTRL-to-CLK_WD bound: 0.108 and 0.130 ns, and
  0.054 ns on the final run of c112d4b (there reflost to LOCK 0.542 ns, ref_ok to HOLD
  0.279 ns). The tables are in the flow note's Results.
- Note: the set flop that holds `ref_ok` (dfstp_1) takes 1.35 ns from clock to Q at the cold ss
  view against 0.93 ns for a dfrtp_1, which is why HOLD keeps less margin than LOCK.
