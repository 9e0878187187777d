# Flow: port buffers were delay cells, and HOLD missed its CLK_WD budget

- Symptom: −0.45 ns setup slack at the slow corner on the path from the watchdog's `reflost`
  register to the HOLD port, budget 2.9 ns within a 5 ns CLK_WD cycle; the output buffer alone
  took 0.52 ns (`make -C flow all` on the working tree over commit 532287b).
- Cause: ORFS's `buffer_ports` picked `sky130_fd_sc_hd__clkdlybuf4s15_1`, a delay buffer, for
  all 38 inputs and 52 outputs, and with MATCH_CELL_FOOTPRINT the resizer cannot swap it for a
  plain buffer later. The path also ran through a buf_2 with a fanout of 11.
- Fix: `BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4` in `flow/config.mk`.
- Run that showed the fix: bench `flow` on commit 3fe733d (`signoff sim signoff/sielto.toml
  flow --out build/flowsim`): the same path is the design's worst at +0.311 ns, and setup holds
  everywhere at the slow corner.
