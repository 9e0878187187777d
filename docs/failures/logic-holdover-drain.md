# Logic: the chain drains before the watchdog holds it (fixed in the PFD)

- Symptom: REF stops while locked at 800 MHz (tt, N = 8, position 13.2 on the blocks bench's
  curves); HOLD rises 14 CLK_CTRL periods (560 ns) later, by when the chain has drained to cell 0:
  the ring holds 545 MHz instead of 800 MHz (cocotb test `holdover_keeps_code`, Icarus and
  Verilator, `signoff sim signoff/sielto.toml logic --corner tt` of commit 233355a with the model
  branch's curves and trim package of commit cdc1760).
- Cause: without REF edges the PFD's DN flop stays set by every FB edge, so the chain drains at
  the held rate, one cell per dt ≈ 17 ns. The watchdog sees REF only through CLK_CTRL (REF / 4),
  sampled on CLK_WD (FB / 4): two synchroniser flops and the architecture's 8 silent CLK_WD cycles
  take 10 to 15 CLK_WD periods, and the periods grow as the ring slows. Any count of silent
  cycles that stays clear of false alarms (CLK_WD runs up to 3.3 × CLK_CTRL while unlocked) loses
  more than 10 cells: the logic alone cannot hold the code.
- Fix in the logic: on REF's return the sequencer presets the chain to the code it held locked
  before the stop (a position 8 cycles old, read before the drained chain reaches the
  synchroniser), then tracks; it no longer reruns the band search (`ref_stop_and_return` passes).
- Attempts (Icarus, `tests/runner.py` with the holdover, REF-stop and N = 4 tests, same curves
  and package, the silent count changed in a copy never committed):
  | Silent CLK_WD cycles | HOLD after | Cells lost | Other tests |
  |---|---|---|---|
  | 8 (the architecture's) | 14 CLK_CTRL periods | 13.2 (to cell 0) | pass |
  | 3 | 6 | 13.2 (to cell 0) | pass |
  | 1 | — | — | false REFLOST: nothing locks at N = 4 (CLK_WD faster than CLK_CTRL) |
  The count stays at 8: fewer cycles do not save the code and approach false alarms.
- Fix in the PFD: a slip flop, clocked by FB's rising edge with D = QD (delayed by two
  inverters), sets when DN's flop is still set at an FB edge, which in lock means that no REF edge
  came since the last FB edge; SLIP stops DN at the output gate until REF's reset or HOLD clears
  QD. It acts only while the logic's LOCK is high, so acquisition and band search keep the cycle
  slips of today. DN now stays high for one FB period from the first FB edge with no REF:
  | Corner | DN high after the first FB edge with no REF, LOCK high | LOCK low (until REF returns) |
  |---|---|---|
  | tt | 10.16 ns | 40.19 ns |
  | ss_hot | 10.21 ns | 40.23 ns |
  | ff_cold | 10.12 ns | 40.15 ns |
  (`SIELTO_GROUPS=pump signoff sim signoff/sielto.toml blocks --corner C`, deck `pfd_refstop`,
  commit d044268). The stand-in chain (tests/standin.py) drains one FB period at the ring's
  frequency with REF off and LOCK high, and the logic bench feeds it the logic's LOCK:
  `holdover_keeps_code` loses 0.54 cell (tt, RCT 9, HOLD 11 CLK_CTRL cycles after the stop; read
  by a print in a copy never committed, Icarus), and
  `python3 benches/logic.py` on commit 7d3e466 gives 0 failures of 73 tests (Icarus and
  Verilator). The drain is T_FB / dt: 0.58 cell at RCT 8 and 0.98 at RCT 0 (the fastest tap) at
  tt, so the test's one-cell bound holds with little room at the fastest tap.
- Attempt in the PFD (commit d1304e1, same pump group): the slip flop's added inverters on QU and
  QD lengthened the reset overlap t_reset_ps from 176.0 to 179.4 ps at tt (214.5 to 219.1 at
  ss_hot, 136.1 to 137.9 at ff_cold); the latch Q pull-downs at 1.7 um gave 173.9 ps at tt, at
  1.6 um 176.5 / 214.6 / 136.2 ps (kept, commit d044268).
- Not simulated: the whole transistor loop with a REF stop and LOCK high (the loop decks tie LOCK
  low); the fix rests on the pfd deck and the logic bench.
