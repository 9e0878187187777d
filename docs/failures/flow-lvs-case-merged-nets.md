# Flow: LVS merged nets whose names differ only in case

- Symptom: Netgen found 2,958 devices on both sides but 3,129 nets in the layout and 3,127 in
  the netlist; the mismatched nets were LOCK and RST_N, each joined in the netlist to a register
  output and its loads (Magic and Netgen on the flow run over commit 532287b, build/flow).
- Cause: the kit's cell netlist is read case-insensitively, so Netgen reads the Verilog netlist
  the same way, and `sielto_logic` has an internal `lock` beside the port LOCK and an internal
  `rst_n` beside the port RST_N. The layout is right; the comparison joined four nets into two.
- Fix: `flow/netlist.tcl` renames an internal net whose name equals a port's but for case
  (`lock_int`, `rst_n_int`) before it writes the powered netlist for LVS; the connectivity is the
  flow's. Names that differ in case alone should leave the RTL (the logic's owner).
- Run that showed the fix: the same layout against the renamed netlist: "Circuits match
  uniquely", 0 errors; then bench `flow` on commit 3fe733d, lvs_errors = 0.
