# Sielto: the logic's OpenROAD flow

The logic (`rtl/`, top `sielto_logic`) goes through the kit's stock OpenROAD flow (ORFS in
`$FLOW_HOME`, platform sky130hd) from synthesis to the final GDS, driven by `flow/Makefile` with
the project's `flow/config.mk` and `flow/constraint.sdc`; no ORFS file is copied. Bench `flow`
(`python3 benches/flow.py`, `make flow`) runs the whole flow in its own folder and then judges the
routed layout with the kit's own checks, one tool at a time. It prints the five figures of the
rows flow_setup, flow_hold, flow_drc, flow_lvs and flow_antenna, and the logic's area and power for
the datasheet. A step that cannot run, or a log that does not hold its figure, ends the bench
with a non-zero exit; no figure stands for a check that did not run.

## Flow settings

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs setup at one corner and hold at another only with both loaded |
| SLOW_LIB_FILES | sky130_fd_sc_hd ss, 1.60 V, 100 °C | the kit's hottest ss view; its nearest supply below the 1.71 V floor |
| FAST_LIB_FILES | sky130_fd_sc_hd ff, 1.95 V, −40 °C | the kit's coldest ff view; its nearest supply above the 1.89 V ceiling |
| Synthesis | Yosys with read_slang | the project's SystemVerilog as the logic bench reads it |
| SYNTH_MEMORY_MAX_BITS | 65536 | the trim tables are case ROMs that map to gates |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.55 | a square core with room for the tree and repair |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns each | repair ends with margin over sign-off's single-corner view |
| BUFFER_PORTS_ARGS | buf_4 | ORFS's default port buffer is a delay cell |
| NUM_CORES, TMPDIR | 2, /tmp | fixed; nothing is seeded by time |

The kit has no sky130_fd_sc_hd Liberty at 125 °C or at 1.71 and 1.89 V: the slow view is 110 mV
below the supply floor, which is more pessimistic than the specification's worst case in voltage and
less in temperature (100 °C against 125 °C).

## Constraints

`flow/constraint.sdc` sets the clocks from the architecture and budgets every port by where its
signal comes from or goes to. Cells and nets are derated by 5 % early and late.

| Ports | Clock | Budget | Reason |
|---|---|---|---|
| CLK_CTRL | 40 ns | | REF / 4 |
| CLK_WD | 5 ns | | FB / 4 at 800 MHz |
| BUS_ADDR, BUS_WDATA, BUS_WE | CLK_CTRL | input 20 ns max, 1 ns min | the host's flops on CLK_CTRL |
| BUS_RDATA | CLK_CTRL | output 10 ns | read data, combinational from BUS_ADDR |
| INIT, PRE, BAND, CPT, RCT, RATIO, FUP, LOL, FAIL | CLK_CTRL | output 20 ns | levels to the analog side and flags, settled in half a cycle |
| HOLD, LOCK, REFLOST | CLK_WD | output 2 ns | the watchdog acts within one CLK_WD cycle |
| A<23:0>, RST_N | none | 5 ns max delay, no hold | asynchronous, into two-flop synchronisers |
| CLK_CTRL to CLK_WD and back | | 5 ns max delay, no hold | the Johnson count and REFLOST, synchronised |
| CLK_WD to BUS_RDATA | | 15 ns max delay (5 ns after the output delay) | STATUS.LOCK holds REFLOST's unsynchronised term |

Clock uncertainty is 0.1 ns for setup and 0.05 ns for hold; inputs are driven by a buf_2 (the
clocks by a kit flop, as in refdiv4) and every output carries 20 fF.

## How each figure is made

| Figure | Tool and input |
|---|---|
| setup_slack_ns | OpenROAD's timer on `6_final.odb` with the slow Liberty alone, the committed SDC, propagated clocks and the flow's OpenRCX SPEF |
| hold_slack_ns | the same with the fast Liberty alone |
| drc_violations | KLayout, the kit's `sky130A_mr.drc` deck on `6_final.gds` with front end, back end and grid checks; the count of items in its report |
| lvs_errors | Magic (kit magicrc) extracts `6_final.gds`; Netgen compares it with the flow's powered netlist written from `6_final.odb`, on the kit's cell netlists and `sky130A_setup.tcl`; mismatched devices, nets, pins and properties |
| antenna_violations | OpenROAD's `check_antennas` on `6_final.odb` |
| area_um2, cell_area_um2 | the die, and the core cells without fill and taps |
| power_mw | OpenROAD at tt (1.80 V, 25 °C) on the same layout and SPEF: clocks at their SDC frequencies (CLK_WD at 200 MHz), every other net toggling on a tenth of the CLK_CTRL cycles |

ORFS's own `make lvs` fails as installed, so LVS goes through Magic and Netgen. The powered
netlist renames the internal nets `lock` and `rst_n` to `lock_int` and `rst_n_int`: Netgen reads
the kit's cell netlists without case, and they would join the ports LOCK and RST_N
(docs/failures/flow-lvs-case-merged-nets.md). One SPEF, from the platform's nominal extraction
rules, serves both corners.

## Results

Run: `signoff sim signoff/sielto.toml flow --out build/flowsim` on commit 3fe733d, alone on
2 cores: 1014 s for the bench (ORFS 936 s, of which detailed routing about 14 minutes; KLayout's
DRC 46 s; Magic 19 s; Netgen 3 s; each timing, antenna and power session 2 to 3 s). `make flow`
on commit 00d3acf, with another job on the machine, gave the same figures to the last digit in
1225 s (ORFS 1113 s), and so did the same `signoff sim` on commit a0c6865 in 1220 s (ORFS
1123 s).

| Row | Figure | Limit | Result | Where |
|---|---|---|---|---|
| flow_setup | setup_slack_ns | ≥ 0 ns | 0.311 ns, met | watchdog `reflost` to HOLD, CLK_WD (2.59 ns of 2.90) |
| flow_hold | hold_slack_ns | ≥ 0 ns | 0.104 ns, met | removal of the watchdog's counters from its reset synchroniser |
| flow_drc | drc_violations | ≤ 0 | 0, met | 236 rule categories of the deck, none with an item |
| flow_lvs | lvs_errors | ≤ 0 | 0, met | "Circuits match uniquely", 2,953 cells and 3,124 nets each side |
| flow_antenna | antenna_violations | ≤ 0 | 0, met | 0 nets, 0 pins |

The timer found no unconstrained endpoint (`check_setup`). At the slow corner the register bus
keeps 6.9 ns (BUS_ADDR to BUS_RDATA) and the STATUS.LOCK crossing 2.55 ns of its 5 ns.

For the datasheet:

| Figure | Value |
|---|---|
| Die | 246.0 × 246.0 µm, 60,533 µm² (area_um2) |
| Cells | 2,953 without fill and taps, 281 of them registers; 24,520 µm² (cell_area_um2) |
| Power at tt | 1.13 mW (power_mw): registers 0.46, clock trees 0.48, other logic 0.19 mW |

The power figure holds the clocks at their SDC frequencies, CLK_WD at 200 MHz as at 800 MHz out,
and every other net toggling on a tenth of the CLK_CTRL cycles (2.5 transitions per µs). In this
OpenSTA `set_power_activity -activity` counts against the fastest clock even when it is told
CLK_CTRL (inputs at 0.1 gave 4.11 mW on the layout of the first flow run, as at CLK_WD), so the
bench sets the density itself; ORFS's own
finish report, with its default activities, says 3.30 mW. Both stay an estimate, not a
simulation of the sequencer's real activity, which sits still once the loop tracks.

![The logic's final layout](img/logic_layout.png)

`docs/img/logic_layout.png` is the final GDS of the `make flow` run of commit 00d3acf, drawn by
`tools/layout_png.py` and reduced to 420 pixels and 16 colours as the bench now does.

## Misses and open points

- STATUS.LOCK reads the LOCK port, which carries the watchdog's unsynchronised `reflost`; the
  SDC bounds the path, but the host samples a bit that can change at any time
  (docs/failures/flow-status-lock-crossing.md). The fix belongs to the RTL.
- Internal nets that differ from ports only in case (`lock`, `rst_n`) are renamed for Netgen in
  the flow's LVS netlist (docs/failures/flow-lvs-case-merged-nets.md).
- The slow view is at 100 °C, not 125 °C: the kit has no hotter hd Liberty. Its 1.60 V covers
  the supply floor with 110 mV to spare. The cold ss view at the same 1.60 V is slower still
  (temperature inversion): the same session on the layout of the a0c6865 run, by hand with
  `flow/slack.tcl`, gives 0.042 ns of setup slack with ss at −40 °C and 1.60 V, 0.774 ns at
  −40 °C and 1.76 V, on the same reflost to HOLD path; hold gives 0.121 ns with ff at 100 °C and
  1.95 V and 0.117 ns at −40 °C and 1.76 V. The flow repairs at the hot view only.
- One SPEF from the platform's nominal OpenRCX rules serves both corners; sign-off's own timing
  (minimum and maximum RC) has not been run on this block, since the logic has no configuration
  of kind block. The worst setup slack, 0.311 ns on a 5 ns clock, is thin against a slower RC.
- Port budgets count from the ideal clock edge: the clock trees' 0.7 ns of latency at the slow
  corner falls inside them.
- The 2 ns budget of HOLD, LOCK and REFLOST after CLK_WD and the 20 ns of the codes are the
  project's choice: the specification sets no port timing.
- Not run: a gate-level simulation or an equivalence check of the final netlist against the RTL,
  and ORFS's IR-drop figures (reported by the flow, not judged).
- The bench is not yet in `signoff/sielto.toml`: it joins the configuration (with `minutes = 45`,
  twice its time alone) once a whole CI run carries it; until then the five rows stay pending
  with the figures above. Its time in CI, with every bench at once, is not measured.
- These figures were made before the trim table was regenerated for the drawn PFD and pump (the
  table is part of the synthesised logic); not rerun since.
- Detailed routing is most of the bench's time: its first three passes take about 2 minutes each on met1 shorts. A global-route
  adjustment of 0.5 on met1 cut the first pass from 2,943 to 1,868 violations but not its time,
  so it was stopped there and not adopted (`make -C flow all` with a FASTROUTE_TCL of its own,
  on commit a0c6865).
