# Logic: STATUS.LOCK read a term of the watchdog's clock

- Symptom: with BUS_ADDR at STATUS, BUS_RDATA[0] fell at a CLK_WD edge while CLK_CTRL was stopped
  (cocotb test `status_changes_on_clk_ctrl`, `python3 benches/logic.py` on a copy of commit
  5d7ed11, Icarus and Verilator); the flow found the same path as a CLK_WD to BUS_RDATA crossing
  (docs/failures/flow-status-lock-crossing.md).
- Cause: `sielto_regs` read the LOCK port, `lock & ~reflost_wd`, whose REFLOST term is the
  watchdog's own register.
- Fix: STATUS.LOCK reads `detector_lock & lock_valid & ~reflost_s`, the synchronised REFLOST; the
  LOCK port keeps the watchdog's term, since it must clear while CLK_CTRL is stopped
  (`rtl/sielto_logic.sv`, commit e194a02). The flow's 15 ns bound from CLK_WD to BUS_RDATA now
  has no path to constrain.
- Run that showed the fix: `signoff sim signoff/sielto.toml logic --corner tt` on commit 496a67b:
  STATUS changed 5 times on Icarus and 4 on Verilator through lock, a REF stop and its return,
  each at a CLK_CTRL rising edge.
