# Logic: the chain drains before the watchdog holds it (open)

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
- Open, for the analog side: the PFD must stop DN by itself when FB has had no REF edge for about
  one reference period (e.g. DN held longer than T resets the PFD or raises HOLD locally), so that
  the chain loses under one cell; until then holdover keeps the code only across the outage's
  start, not during it. The test stays in as a listed miss.
